#!/usr/bin/env bash
# Wall time and peak memory of each job and of the whole make -j, in a
# folder of its own. A benchmark, not a test: it checks no bound.
set -euo pipefail
cells=${1:-cells/lpflow.txt}
shift || true
corners=("${@:-tt_025C_1v80}")
build=build/benchmark
jobs=$(nproc)
rm -rf "$build"
printf '| corner | job | wall (s) | peak memory (MB) |\n|---|---|---|---|\n'
for corner in "${corners[@]}"; do
    while read -r cell; do
        [ -n "$cell" ] || continue
        /usr/bin/time -f '%e %M' -o "$build.time" bin/galeak characterise "$corner" "$cell" -build "$build" >/dev/null
        read -r wall kilobytes < "$build.time"
        printf '| %s | %s | %s | %d |\n' "$corner" "$cell" "$wall" $((kilobytes / 1024))
    done < "$cells"
done
count=$(grep -c . "$cells")
for corner in "${corners[@]}"; do
    rm -rf "$build"
    /usr/bin/time -f '%e %M' -o "$build.time" make -s -j"$jobs" lib CORNER="$corner" CELLS="$cells" BUILD="$build" >/dev/null
    read -r wall kilobytes < "$build.time"
    printf '| %s | make -j%s lib, %d jobs | %s | %d |\n' "$corner" "$jobs" "$count" "$wall" $((kilobytes / 1024))
done
rm -rf "$build"
# CORNERS on the command line sets the corners of the whole make
/usr/bin/time -f '%e %M' -o "$build.time" make -s -j"$jobs" lib CORNERS="${corners[*]}" CELLS="$cells" BUILD="$build" >/dev/null
read -r wall kilobytes < "$build.time"
printf '| %s | make -j%s lib, %d jobs | %s | %d |\n' "${corners[*]}" "$jobs" $((count * ${#corners[@]})) "$wall" $((kilobytes / 1024))
rm -rf "$build" "$build.time"
