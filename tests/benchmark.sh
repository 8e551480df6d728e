#!/usr/bin/env bash
# Wall time and peak memory of each job and of the whole make -j, in a
# folder of its own. A benchmark, not a test: it checks no bound.
set -euo pipefail
corner=${1:-tt_025C_1v80}
cells=${2:-cells/first.txt}
build=build/benchmark
jobs=$(nproc)
rm -rf "$build"
printf '| job | wall (s) | peak memory (MB) |\n|---|---|---|\n'
while read -r cell; do
    [ -n "$cell" ] || continue
    /usr/bin/time -f '%e %M' -o "$build.time" bin/galeak characterise "$corner" "$cell" -build "$build" >/dev/null
    read -r wall kilobytes < "$build.time"
    printf '| %s | %s | %d |\n' "$cell" "$wall" $((kilobytes / 1024))
done < "$cells"
rm -rf "$build"
/usr/bin/time -f '%e %M' -o "$build.time" make -s -j"$jobs" lib CORNER="$corner" CELLS="$cells" BUILD="$build" >/dev/null
read -r wall kilobytes < "$build.time"
printf '| make -j%s lib (%s) | %s | %d |\n' "$jobs" "$corner" "$wall" $((kilobytes / 1024))
rm -f "$build.time"
