source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch corners]

# the mean of a state table's P_total column, read without galeak's reader
proc hand_mean {corner cell} {
    set lines [split [string trim [read_text [file join $::project_root build $corner $cell states.csv]]] "\n"]
    set column [lsearch [split [lindex $lines 0] ,] P_total]
    set sum 0.0
    foreach line [lrange $lines 1 end] {
        set sum [expr {$sum + [lindex [split $line ,] $column]}]
    }
    expr {$sum / ([llength $lines] - 1)}
}

proc case_path {name} {
    file join $::cases_folder $name
}

test corners-1.1 {isobufsrc_1 at ff_n40C_1v56: the printed average equals the mean of its state table by hand} -body {
    set output [file join $folder hand.md]
    set run [run_galeak $env(PDK_ROOT) corners tt_025C_1v80 ff_n40C_1v56 -output $output]
    if {[lindex $run 0]} {
        return $run
    }
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    set states [llength [lrange [split [string trim [read_text [file join $project_root build ff_n40C_1v56 $cell states.csv]]] "\n"] 1 end]]
    regexp -line {^\| lpflow_isobufsrc_1 \| (\S+) \| (\S+) \|$} [read_text $output] - typical printed
    list [lindex $run 0] [expr {$states > 2}] [expr {$printed eq [format %.4g [expr {[hand_mean ff_n40C_1v56 $cell] * 1e12}]]}] \
        [expr {$typical eq [format %.4g [expr {[hand_mean tt_025C_1v80 $cell] * 1e12}]]}]
} -result {0 1 1 1}

test corners-2.1 {worst and best of unequal totals, rows given rising and falling} -body {
    lmap name {corners_rising.csv corners_falling.csv} {
        set found [galeak::corners extremes [case_path $name] cell 1.8]
        list [dict get $found worst] [dict get $found best]
    }
} -result {{!A&!B A&B} {!A&!B A&B}}

test corners-2.2 {ties within the replay bound, and states just outside it, at 5 % and at the floor} -body {
    set found [galeak::corners extremes [case_path corners_ties.csv] cell 1.8]
    list [dict get $found worst] [dict get $found best] [dict get $found totals W3]
} -result {{W1 W2} {B1 B2} 9.49e-12}

test corners-2.3 {a missing state table fails and names the path} -body {
    galeak::corners extremes [case_path corners_none.csv] cell 1.8
} -returnCodes error -match glob -result {cell has no state table */tests/cases/corners_none.csv (its job failed or did not run)}

test corners-2.4 {a garbled P_total fails and names the path} -body {
    galeak::corners extremes [case_path corners_garbled.csv] cell 1.8
} -returnCodes error -match glob -result {*/tests/cases/corners_garbled.csv: P_total of !A is "abc", not a finite number}

test corners-2.5 {a table without a P_total column fails and names the path} -body {
    galeak::corners extremes [case_path corners_no_total.csv] cell 1.8
} -returnCodes error -match glob -result {*/tests/cases/corners_no_total.csv has no P_total column}

test corners-2.6 {a state listed twice fails} -body {
    galeak::corners table [case_path corners_twice.csv] cell
} -returnCodes error -match glob -result {*/tests/cases/corners_twice.csv: state "A" is listed twice}

test corners-3.1 {an extreme differs only where no state is tied at both corners, in either order} -body {
    list [galeak::corners differs {A B} {C B}] [galeak::corners differs {C B} {A B}] \
        [galeak::corners differs {A} {B}] [galeak::corners differs {B} {A}] [galeak::corners differs {} {A}]
} -result {0 0 1 1 1}

test corners-4.1 {the order of cells by average, given in either order} -body {
    list [galeak::corners order {a 1e-12 b 3e-12 c 2e-12}] [galeak::corners order {c 2e-12 b 3e-12 a 1e-12}]
} -result {{b c a} {b c a}}

test corners-5.1 {corners need the reference, at least one corner and none twice} -body {
    lmap names {{ff_100C_1v95 ss_n40C_1v44} {} {tt_025C_1v80 ff_100C_1v95 tt_025C_1v80} {tt_025C_1v80}} {
        list [catch {galeak::corners names $names} message] $message
    }
} -result {{1 {tt_025C_1v80 is the reference corner and must be among the corners, not only ff_100C_1v95, ss_n40C_1v44}} {1 {no corners to compare}} {1 {corner tt_025C_1v80 is given twice}} {0 tt_025C_1v80}}

test corners-5.2 {a corner given twice fails and writes nothing} -body {
    set output [file join $folder twice.md]
    list {*}[run_galeak $env(PDK_ROOT) corners tt_025C_1v80 ss_n40C_1v44 tt_025C_1v80 -output $output] [file exists $output]
} -result {1 {galeak: corner tt_025C_1v80 is given twice} 0}

test corners-5.3 {an unknown corner fails} -body {
    run_galeak $env(PDK_ROOT) corners tt_025C_1v80 nocorner ss_n40C_1v44 -output [file join $folder unknown.md]
} -match glob -result {1 {galeak: unknown corner "nocorner" (no file */corners/nocorner.tcl)}}

test corners-5.4 {a corner without its written library fails and names the file} -body {
    run_galeak $env(PDK_ROOT) corners tt_025C_1v80 ff_n40C_1v56 -build [file join $folder empty] -output [file join $folder none.md]
} -match glob -result {1 {galeak: *empty/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80_galeak.lib*}}

test corners-5.5 {a garbled cell_leakage_power fails} -body {
    set library [galeak::liberty parse {library (x) { leakage_power_unit : "1nW"; voltage_map (VPWR, 1.8);
        cell (c) { cell_leakage_power : abc; pg_pin (VPWR) { voltage_name : VPWR; }
        leakage_power () { when : "A"; related_pg_pin : VPWR; value : 1.0; } } }}]
    galeak::corners cell $library c
} -returnCodes error -result {c: cell_leakage_power "abc" is not a number}

test corners-5.6 {corners without the reference fail, and no corner at all prints the usage} -body {
    list [run_galeak $env(PDK_ROOT) corners ff_100C_1v95 -output [file join $folder alone.md]] \
        [lindex [run_galeak $env(PDK_ROOT) corners -cells cells/first.txt] 0]
} -result {{1 {galeak: tt_025C_1v80 is the reference corner and must be among the corners, not only ff_100C_1v95}} 2}

# a build at tt whose library holds cell_a only, with cell_b's outcome
proc left_build {outcome} {
    set build [file join $::folder left]
    file delete -force $build
    file mkdir [file join $build lib tt_025C_1v80]
    file copy [case_path corners_left.lib] [file join $build lib tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80_galeak.lib]
    foreach cell {cell_a cell_b} {
        file mkdir [file join $build tt_025C_1v80 $cell]
        file copy [case_path corners_rising.csv] [file join $build tt_025C_1v80 $cell states.csv]
        file copy [case_path corners_sums.csv] [file join $build tt_025C_1v80 $cell sums.csv]
        write_text [file join $build tt_025C_1v80 $cell outcome.txt] "measured\n"
    }
    write_text [file join $build tt_025C_1v80 cell_b outcome.txt] $outcome
    write_text [file join $build cells.txt] "cell_a\ncell_b\n"
    return $build
}

test corners-5.7 {a library that leaves out a cell whose job says measured fails and names both} -setup {
    set build [left_build "measured\n"]
} -body {
    set output [file join $folder left.md]
    list {*}[run_galeak $env(PDK_ROOT) corners tt_025C_1v80 -cells [file join $build cells.txt] -build $build \
        -output $output] [file exists $output]
} -match glob -result {1 {galeak: */left/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80_galeak.lib leaves out cell_b, whose job at tt_025C_1v80 is measured} 0}

test corners-5.8 {the same library with cell_b refused passes the libraries and stops at the missing replay report} -setup {
    set build [left_build "refused\nstate A: made-up rule\n"]
} -body {
    run_galeak $env(PDK_ROOT) corners tt_025C_1v80 -cells [file join $build cells.txt] -build $build \
        -output [file join $folder left.md]
} -match glob -result {1 {galeak: replay report */left/reports/tt_025C_1v80/replay.md is missing or unreadable}}

test corners-6.1 {a replay report gives its count of entries passed, its largest spread and its worst error} -body {
    galeak::corners replay [case_path corners_replay.md] tt_025C_1v80
} -result {passed 2 entries 2 spread 5.56e-16 spread_at {cell_a VPWR `A`} worst 0.005 worst_at {cell_a VPWR `A`}}

test corners-6.2 {a replay report with its spread garbled, missing or of another corner fails and names the file} -body {
    list [catch {galeak::corners replay [case_path corners_replay_garbled.md] tt_025C_1v80} one] $one \
        [catch {galeak::corners replay [case_path corners_replay_missing.md] tt_025C_1v80} two] $two \
        [catch {galeak::corners replay [case_path corners_replay.md] ff_100C_1v95} three] $three \
        [catch {galeak::corners replay [case_path corners_none.md] tt_025C_1v80} four] $four
} -match glob -result {1 {*/corners_replay_garbled.md: largest spread "5.5.6e-16" is not a number} 1 {*/corners_replay_missing.md has no single line of the largest spread at tt_025C_1v80} 1 {*/corners_replay.md has no single line of the largest spread at ff_100C_1v95} 1 {replay report */corners_none.md is missing or unreadable}}

test corners-6.3 {a shipped comparison gives its median absolute error} -body {
    galeak::corners shipped [case_path corners_shipped.md] tt_025C_1v80
} -result {median 37.5 entries 2 under 0 more 0 reason {}}

test corners-6.4 {a shipped comparison with its median garbled or missing fails and names the file} -body {
    list [catch {galeak::corners shipped [case_path corners_shipped_garbled.md] tt_025C_1v80} one] $one \
        [catch {galeak::corners shipped [case_path corners_shipped_missing.md] tt_025C_1v80} two] $two
} -match glob -result {1 {*/corners_shipped_garbled.md: median absolute error "37,5" is not a number} 1 {*/corners_shipped_missing.md has no single line of the median absolute error at tt_025C_1v80}}

test corners-6.5 {a shipped comparison with no median gives its reason} -body {
    galeak::corners shipped [case_path corners_shipped_none.md] tt_025C_1v80
} -result {median {} entries 0 under 0 more 0 reason {no compared cell has a shipped `leakage_power` entry}}

test corners-6.6 {a comparison with no median at another corner, or with a median and none, fails} -body {
    list [catch {galeak::corners shipped [case_path corners_shipped_none.md] ss_n40C_1v44} one] $one \
        [catch {galeak::corners shipped [case_path corners_shipped_both.md] tt_025C_1v80} two] $two
} -match glob -result {1 {*/corners_shipped_none.md has no single line of the median absolute error at ss_n40C_1v44} 1 {*/corners_shipped_both.md has no single line of the median absolute error at tt_025C_1v80}}

# Comparison reports written by the comparison module from its cases of
# states under resolution, each bound 1.8e-15 W
proc resolution_report {name cells} {
    set kit [galeak::liberty read [case_path compare_resolution_shipped.lib]]
    set library [galeak::liberty read [case_path compare_resolution_measured.lib]]
    set items [lmap {cell under} $cells {galeak::compare cell $kit $cell $library $under 1.8e-15}]
    set path [file join $::folder $name.md]
    write_text $path [galeak::compare report tt_025C_1v80 kit.lib $items "make report"]
    return $path
}

test corners-6.7 {a shipped comparison with entries under resolution gives their count, with a finite median or a bound} -body {
    # gate: past 1799 and +50 %; gate_zero: 0 and 0; decap: past 1799.
    # Sorted 0 0 0.5 and two bounds give 50 %; gate_zero and decap give
    # 0 0 and one bound, 0 %; 0.5 and two bounds give more than 179900 %.
    list [galeak::corners shipped [resolution_report finite {gate A gate_zero A decap {{}}}] tt_025C_1v80] \
        [galeak::corners shipped [resolution_report single {gate_zero A decap {{}}}] tt_025C_1v80] \
        [galeak::corners shipped [resolution_report bound {gate A decap {{}}}] tt_025C_1v80]
} -result {{median 50.0 entries 3 under 2 more 0 reason {}} {median 0.0 entries 2 under 1 more 0 reason {}} {median 179900.0 entries 1 under 2 more 1 reason {}}}

test corners-6.8 {a shipped comparison with its count under resolution or its bound garbled fails and names the file} -body {
    set count [file join $folder count_garbled.md]
    write_text $count [string map {{2 entries under resolution} {two entries under resolution}} [read_text [resolution_report count {gate A decap {{}}}]]]
    set bound [file join $folder bound_garbled.md]
    write_text $bound [string map {{more than 179900.0 %} {more than 1799OO.0 %}} [read_text [resolution_report bound {gate A decap {{}}}]]]
    list [catch {galeak::corners shipped $count tt_025C_1v80} one] $one [catch {galeak::corners shipped $bound tt_025C_1v80} two] $two
} -match glob -result {1 {*/count_garbled.md: count of entries "two" is not a whole number} 1 {*/bound_garbled.md: median absolute error "1799OO.0" is not a number}}

# made-up figures of one corner: averages, extremes and totals per cell,
# refusals, replay and shipped summaries
proc corner_of {written {left {}}} {
    set cells {}
    foreach {cell average worst best} $written {
        dict set cells $cell [dict create average $average voltage 1.8 worst $worst best $best \
            totals [dict create A [expr {$average * 1.5}] !A [expr {$average / 2}] B $average]]
    }
    dict create written $cells left $left \
        replay {passed 4 entries 4 spread 1e-15 spread_at {cell_a VPWR `A`} worst 0.01 worst_at {cell_a VPWR `A`}} \
        shipped {median 12.5 entries 4 under 0 more 0} \
        sums {share 0.003 share_at {cell_a !A} sum 5e-16 sum_at {cell_a A} under 1 states 6}
}

test corners-7.1 {the report marks a cell left out, lists a corner only where an extreme differs, and gives refusals, replay and median} -body {
    set values [dict create \
        tt_025C_1v80 [corner_of {cell_a 2e-12 A !A cell_b 4e-12 A !A} {cell_c {state A: source currents sum to 1e-15 A}}] \
        ff_100C_1v95 [corner_of {cell_a 2e-10 {B A} !A cell_b 4e-10 B !A} {cell_c {state A: rule one}}] \
        ss_n40C_1v44 [corner_of {cell_a 1e-13 A {B !A}} {cell_b {state !A: rule two} cell_c {state A: rule three}}]]
    set text [galeak::corners report {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44} {cell_a cell_b cell_c} $values "make corners"]
    list [regexp -line {^\| cell_b \| 4 \| 400 \| left out \|$} $text] \
        [regexp {No library holds cell_c, so these cells stand only among the cells left out.} $text] \
        [regexp -line {^\| cell_a \| worst \| ff_100C_1v95 } $text] \
        [regexp -line {^\| cell_b \| worst \| ff_100C_1v95 \| `B` 400 \|$} $text] \
        [regexp -line {^\| cell_a \| best \| ss_n40C_1v44 } $text] \
        [regexp -line {^\| cell_b \| best \| tt_025C_1v80 \| `!A` 2 \|$} $text] \
        [regexp -line {^\| cell_b \| ss_n40C_1v44 \| state !A: rule two \|$} $text] \
        [regexp -line {^\| ff_100C_1v95 \| 4 of 4 \| 1e-15 \| cell_a VPWR `A` \| 0.01 \|$} $text] \
        [regexp -line {^\| ss_n40C_1v44 \| 12.5 \| 4 \|$} $text] \
        [regexp -line {^\| cell_c \| (worst|best|left)} $text]
} -result {1 1 0 1 0 1 1 1 1 0}

test corners-7.2 {a corner with no median stands in the shipped table and is named with its reason} -body {
    set lacking [dict replace [corner_of {cell_a 1e-13 A !A}] shipped {median {} entries 0 under 0 more 0 reason {no cell is compared}}]
    set values [dict create tt_025C_1v80 [corner_of {cell_a 2e-12 A !A}] ss_n40C_1v44 $lacking]
    set text [galeak::corners report {tt_025C_1v80 ss_n40C_1v44} {cell_a} $values "make corners"]
    list [regexp -line {^\| tt_025C_1v80 \| 12.5 \| 4 \|$} $text] \
        [regexp -line {^\| ss_n40C_1v44 \| none \| 0 \|$} $text] \
        [regexp -line {^At ss_n40C_1v44 no cell is compared, so that corner has no median\.$} $text] \
        [regexp -line {^At tt_025C_1v80 } $text]
} -result {1 1 1 0}

test corners-7.3 {a median that is a bound and the entries under resolution stand in the shipped table} -body {
    set bounded [dict replace [corner_of {cell_a 1e-13 A !A}] shipped {median 179900.0 entries 1 under 2 more 1 reason {}}]
    set values [dict create tt_025C_1v80 [corner_of {cell_a 2e-12 A !A}] ss_n40C_1v44 $bounded]
    set text [galeak::corners report {tt_025C_1v80 ss_n40C_1v44} {cell_a} $values "make corners"]
    set plain [galeak::corners report {tt_025C_1v80} {cell_a} [dict create tt_025C_1v80 [corner_of {cell_a 2e-12 A !A}]] "make corners"]
    list [regexp -line {^\| tt_025C_1v80 \| 12.5 \| 4 \|$} $text] \
        [regexp -line {^\| ss_n40C_1v44 \| more than 179900\.0 \| 1 and 2 under resolution \|$} $text] \
        [regexp {The entries under resolution, counted apart in the entries column,} $text] \
        [regexp {The entries under resolution, counted apart} $plain]
} -result {1 1 1 0}

test corners-8.1 {the hdll corners report gives the three corners and says that the ss comparison has no median} -body {
    set output [file join $folder hdll.md]
    set run [run_galeak $env(PDK_ROOT) corners tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44 -cells cells/hdll.txt \
        -kit sky130_fd_sc_hdll -output $output]
    if {[lindex $run 0]} {
        return $run
    }
    set text [read_text $output]
    list [regexp -line {^\| cell \| tt_025C_1v80 \| ff_100C_1v95 \| ss_n40C_1v44 \|$} $text] \
        [llength [regexp -all -inline -line {^\| isobufsrc_16 \| \S+ \| \S+ \| \S+ \|$} $text]] \
        [regexp -line {^\| tt_025C_1v80 \| [0-9.]+ \| 36 \|$} $text] \
        [regexp -line {^\| ss_n40C_1v44 \| none \| 0 \|$} $text] \
        [regexp -line {^At ss_n40C_1v44 no compared cell has a shipped `leakage_power` entry, so that corner has no median\.$} $text]
} -result {1 1 1 1 1}

# corners_sums.csv: A&B sums to 0.2 % of its largest, A&!B to 5e-16 A,
# !A&B to 0.3 %, and !A&!B lies under resolution. In corners_sums_other.csv
# A sums to 0.4 % and !A to 9e-16 A.
test corners-9.1 {the largest share and the largest sum are found apart, in either order of the tables} -body {
    set one [case_path corners_sums.csv]
    set other [case_path corners_sums_other.csv]
    set result {}
    foreach tables [list [list cell_a $one cell_b $other] [list cell_b $other cell_a $one]] {
        set sums [galeak::corners sums $tables]
        lappend result [format %.3g [dict get $sums share]] [dict get $sums share_at] [format %.3g [dict get $sums sum]] \
            [dict get $sums sum_at] [dict get $sums under] [dict get $sums states]
    }
    set result
} -result {0.004 {cell_b A} 9e-16 {cell_b !A} 1 6 0.004 {cell_b A} 9e-16 {cell_b !A} 1 6}

test corners-9.2 {within one table the share and the sum lie at different states, and a state under resolution is not judged} -body {
    set sums [galeak::corners sums [list cell_a [case_path corners_sums.csv]]]
    list [format %.3g [dict get $sums share]] [dict get $sums share_at] [format %.3g [dict get $sums sum]] [dict get $sums sum_at] [dict get $sums under]
} -result {0.003 {cell_a !A&B} 5e-16 {cell_a A&!B} 1}

test corners-9.3 {a missing table of current sums fails} -body {
    galeak::corners sums [list cell_a [case_path no_such_sums.csv]]
} -returnCodes error -errorCode {GALEAK CORNERS SUMS cell_a} -match glob -result {cell_a has no table of current sums *no_such_sums.csv*}

test corners-9.4 {a note other than under resolution fails} -body {
    galeak::corners sums [list cell_a [case_path corners_sums_garbled.csv]]
} -returnCodes error -errorCode {GALEAK CORNERS SUMS cell_a} -match glob -result {*note of state "!A" is "refused", neither empty nor under resolution}

test corners-9.5 {a table with a garbled sum fails} -body {
    set path [file join $folder sums_garbled.csv]
    write_text $path "state,sum,largest,note\nA,1e-16x,1e-13,\n"
    galeak::corners sums [list cell_a $path]
} -returnCodes error -errorCode {GALEAK CORNERS SUMS cell_a} -match glob -result {*sum of A is "1e-16x", not a finite number}

test corners-9.6 {the report gives each corner's current sums} -body {
    set values [dict create tt_025C_1v80 [corner_of {cell_a 2e-12 A !A}] ss_n40C_1v44 [corner_of {cell_a 1e-13 A !A}]]
    set text [galeak::corners report {tt_025C_1v80 ss_n40C_1v44} {cell_a} $values "make corners"]
    regexp -all -inline -line {^\| \S+_\S+ \| 0.3 \| .*$} $text
} -result {{| tt_025C_1v80 | 0.3 | cell_a `!A` | 5e-16 | cell_a `A` | 6 | 1 |} {| ss_n40C_1v44 | 0.3 | cell_a `!A` | 5e-16 | cell_a `A` | 6 | 1 |}}

cleanupTests
