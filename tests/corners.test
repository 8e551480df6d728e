source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch corners]
set corner_names {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44}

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

test corners-1.1 {isobufsrc_1: both ratios of the report equal the ratios of the state tables' means} -body {
    set output [file join $folder corners.md]
    run_galeak $env(PDK_ROOT) corners {*}$corner_names -output $output
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    regexp -line {^\| lpflow_isobufsrc_1 \|.* \| (\S+) \| (\S+) \|$} [read_text $output] - hot cold
    set tt [hand_mean tt_025C_1v80 $cell]
    list [expr {$hot eq [format %.1f [expr {[hand_mean ff_100C_1v95 $cell] / $tt}]]}] \
        [expr {$cold eq [format %.1f [expr {$tt / [hand_mean ss_n40C_1v44 $cell]}]]}] [expr {$hot > 1 && $cold > 1}]
} -result {1 1 1}

test corners-2.1 {a ratio is the first over the second} -body {
    list [galeak::corners ratio 6e-12 2e-12] [galeak::corners ratio 2e-12 6e-12]
} -result {3.0 0.3333333333333333}

test corners-2.2 {a zero or negative denominator fails} -body {
    list [catch {galeak::corners ratio 1e-12 0} one] $one [catch {galeak::corners ratio 1e-12 -1e-15} two] $two
} -result {1 {no ratio of 1e-12 to 0 W} 1 {no ratio of 1e-12 to -1e-15 W}}

test corners-2.3 {a garbled value fails} -body {
    galeak::corners ratio abc 1e-12
} -returnCodes error -result {"abc" is not a number}

test corners-3.1 {a state among the extremes at every corner stays the same, whatever the order} -body {
    list [galeak::corners same {{A B} {B} {C B}}] [galeak::corners same {{C B} {B} {A B}}] \
        [galeak::corners same {{A} {B} {A}}] [galeak::corners same {{A}}]
} -result {B B {} A}

test corners-3.2 {no corners fail} -body {
    galeak::corners same {}
} -returnCodes error -result {no corners to compare}

test corners-4.1 {the order of cells by average, given in either order} -body {
    list [galeak::corners order {a 1e-12 b 3e-12 c 2e-12}] [galeak::corners order {c 2e-12 b 3e-12 a 1e-12}]
} -result {{b c a} {b c a}}

test corners-5.1 {a report without a cold corner fails} -body {
    galeak::corners report {tt tt_025C_1v80 ff ff_100C_1v95} {} {} "make report"
} -returnCodes error -result {no ss corner among tt_025C_1v80, ff_100C_1v95}

test corners-5.2 {two corners of one process fail and write nothing} -body {
    set output [file join $folder twice.md]
    list {*}[run_galeak $env(PDK_ROOT) corners tt_025C_1v80 tt_025C_1v80 ss_n40C_1v44 -output $output] [file exists $output]
} -result {1 {galeak: two tt corners: tt_025C_1v80 and tt_025C_1v80} 0}

test corners-5.3 {an unknown corner fails} -body {
    run_galeak $env(PDK_ROOT) corners tt_025C_1v80 nocorner ss_n40C_1v44 -output [file join $folder unknown.md]
} -match glob -result {1 {galeak: unknown corner "nocorner" (no file */corners/nocorner.tcl)}}

test corners-5.4 {a corner without its written library fails and names the file} -body {
    run_galeak $env(PDK_ROOT) corners {*}$corner_names -build [file join $folder empty] -output [file join $folder none.md]
} -match glob -result {1 {galeak: *empty/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80_galeak.lib*}}

test corners-5.5 {a garbled cell_leakage_power fails} -body {
    set library [galeak::liberty parse {library (x) { leakage_power_unit : "1nW"; voltage_map (VPWR, 1.8);
        cell (c) { cell_leakage_power : abc; pg_pin (VPWR) { voltage_name : VPWR; }
        leakage_power () { when : "A"; related_pg_pin : VPWR; value : 1.0; } } }}]
    galeak::corners cell $library c
} -returnCodes error -result {c: cell_leakage_power "abc" is not a number}

# a cell written at two corners and one written nowhere
proc value_of {average} {
    dict create average $average totals [dict create A $average !A [expr {$average / 2}]] voltage 1.8
}

test corners-6.1 {a cell missing at one corner is marked there, has no ratio that needs it, and stays out of the order} -body {
    set values [dict create tt_025C_1v80 [dict create cell_a [value_of 2e-12] cell_b [value_of 4e-12]] \
        ff_100C_1v95 [dict create cell_a [value_of 2e-10] cell_b [value_of 4e-10]] \
        ss_n40C_1v44 [dict create cell_a [value_of 1e-13]]]
    set text [galeak::corners report {tt tt_025C_1v80 ff ff_100C_1v95 ss ss_n40C_1v44} {cell_a cell_b cell_c} $values "make report"]
    list [regexp -line {^\| cell_b \| 4 \| 400 \| left out \| 100.0 \| \|$} $text] \
        [regexp -line {^- ss_n40C_1v44: cell_a$} $text] \
        [regexp {No library holds cell_c, so these cells appear nowhere below.} $text] \
        [regexp -line {^\| cell_b \| worst \| `A` 4 \| `A` 400 \| left out \| yes, `A` \|$} $text] \
        [regexp -line {^\| cell_c } $text]
} -result {1 1 1 1 0}

cleanupTests
