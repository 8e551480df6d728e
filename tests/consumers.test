source [file join [file dirname [file normalize [info script]]] common.tcl]

set library [file join $project_root build lib tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80_galeak.lib]
set tables [file join $project_root build tt_025C_1v80]
set folder [scratch consumers]

proc require_library {} {
    if {![file readable $::library]} {
        error "no written library at $::library; run make first"
    }
}

proc map_design {library} {
    galeak::consumers map_design $library [file join $::cases_folder isolation.v] isolation [file join $::folder isolation.v]
}

test consumers-1.1 {Yosys maps the small design onto the lpflow cells with ABC's classic mapper} -body {
    require_library
    set mapped [map_design $library]
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s+(\S+) \S+ \($} [read_text $mapped]] {
        dict incr cells $cell
    }
    lsort [dict keys $cells]
} -result {sky130_fd_sc_hd__lpflow_clkbufkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_inputiso1n_1 sky130_fd_sc_hd__lpflow_isobufsrc_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1}

test consumers-1.2 {a mapping error fails} -body {
    require_library
    map_design [file join $cases_folder garbled.lib]
} -returnCodes error -match glob -result {*ERROR*}

test consumers-1.3 {the level shifter and the kapwr buffer that the design names are kept under their names} -body {
    require_library
    set text [read_text [map_design $library]]
    lmap name {shifter keeper} {
        lindex [regexp -inline -line "^\\s+(\\S+) $name \\($" $text] 1
    }
} -result {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_1}

test consumers-1.4 {a design that names a cell the library lacks fails to map} -body {
    require_library
    map_design [file join $cases_folder small.lib]
} -returnCodes error -match glob -result {yosys exited with status 1: ERROR: Module `\\sky130_fd_sc_hd__lpflow_*' referenced in module `\\isolation' in cell `\\*' is not part of the design. (log *)}

# OpenSTA's leakage of one instance at the given input activities
proc sta_leakage {verilog top activities {library ""}} {
    if {$library eq ""} { set library $::library }
    set script [file join $::folder $top.tcl]
    set lines [list "read_liberty $library" "read_verilog $verilog" "link_design $top" "create_clock -name clock -period 10"]
    foreach {port duty} $activities {
        lappend lines "set_power_activity -input_ports $port -activity 0 -duty $duty"
    }
    lappend lines "report_power -digits 8" exit
    write_text $script [join $lines "\n"]\n
    set output [exec sta -no_splash -exit $script 2>@1]
    if {![regexp -line {^Total\s+\S+\s+\S+\s+(\S+)\s+\S+} $output - leakage]} {
        error "report_power printed no total: $output"
    }
    return $leakage
}

test consumers-2.1 {OpenSTA gives the transparent latch the mean of its two transparent states} -body {
    require_library
    set rows [galeak::writer read_table [file join $tables sky130_fd_sc_hd__lpflow_inputisolatch_1 states.csv] latch]
    set hand [expr {0.5 * [dict get [row_of $rows D&SLEEP_B] P_total] + 0.5 * [dict get [row_of $rows !D&SLEEP_B] P_total]}]
    set reported [sta_leakage [file join $cases_folder latch.v] latch_top {data 0.5 sleep_b 1}]
    expr {[relative $hand $reported] < 1e-4 ? "agree" : "OpenSTA $reported W, by hand $hand W"}
} -result agree

proc consumer_options {args} {
    dict merge [dict create build [file join $::project_root build] kit sky130_fd_sc_hd \
        cells [file join $::project_root cells lpflow.txt] library $::library] [dict create {*}$args]
}

# one run of the mapping, OpenSTA and the hand sums for the tests below
proc measured {} {
    if {![info exists ::measured]} {
        require_library
        set ::measured [galeak::consumers measure $::project_root tt_025C_1v80 \
            [consumer_options folder [file join $::folder run]]]
    }
    return $::measured
}

proc results_of {cell} {
    lmap result [dict get [measured] instances] {
        expr {[dict get $result cell] eq "sky130_fd_sc_hd__$cell" ? $result : [continue]}
    }
}

test consumers-3.1 {the hand sum of lpflow_isobufsrc_1 agrees with OpenSTA, whose rule changes nothing there} -body {
    set results [results_of lpflow_isobufsrc_1]
    if {[llength $results] == 0} { error "the mapped design has no lpflow_isobufsrc_1" }
    lsort -unique [lmap result $results {
        set reported [dict get $result opensta]
        set hand [dict get $result hand]
        expr {[relative $hand $reported] < 1e-4 ? "agree" : "[dict get $result name]: OpenSTA $reported W, by hand $hand W"}
    }]
} -result agree

test consumers-3.2 {the hand sum weighs each state by the duty of its inputs} -body {
    set rows [galeak::writer read_table [file join $tables sky130_fd_sc_hd__lpflow_clkinvkapwr_4 states.csv] clkinvkapwr]
    set expected [expr {0.3 * [dict get [row_of $rows A] P_total] + 0.7 * [dict get [row_of $rows !A] P_total]}]
    set hand [galeak::consumers hand $rows {A 0.3} clkinvkapwr]
    expr {[relative $expected $hand] < 1e-12 ? "equal" : "expected $expected W, got $hand W"}
} -result equal

test consumers-3.3 {OpenSTA's rule on the library's groups gives what OpenSTA printed for lpflow_clkinvkapwr_1} -body {
    set result [lindex [results_of lpflow_clkinvkapwr_1] 0]
    set rule [dict get $result rule]
    list [dict get $rule dropped] [lmap entry [dict get $rule uncovered] {dict get $entry when}] \
        [expr {[relative [dict get $rule value] [dict get $result opensta]] < 1e-6}] \
        [expr {[relative [dict get $result hand] [dict get $result opensta]] < 1e-4}]
} -result {KAPWR !A 1 0}

test consumers-3.4 {a missing state table fails} -body {
    set empty [file join $folder empty]
    file mkdir $empty
    require_library
    galeak::consumers measure $project_root tt_025C_1v80 \
        [consumer_options build $empty folder [file join $folder missing]]
} -returnCodes error -match glob -result {*has no state table*}

test consumers-3.5 {a state that names more than the cell's inputs fails} -body {
    set rows [galeak::writer read_table [file join $tables sky130_fd_sc_hd__lpflow_inputisolatch_1 states.csv] latch]
    galeak::consumers hand $rows {D 0.6 SLEEP_B 0.7} latch
} -returnCodes error -match glob -result {*names Q, which is not an input pin*}

test consumers-3.6 {a cell input driven by another cell fails} -body {
    require_library
    galeak::consumers drivers [galeak::consumers netlist [read_text [file join $cases_folder buffered.v]]] \
        [galeak::liberty read $library]
} -returnCodes error -result {input A of instance second is driven by inner, not by an input port}

test consumers-3.7 {report_power's Total line and instance table are read} -body {
    set power [galeak::consumers parse_power [read_text [file join $cases_folder report_power.txt]]]
    list [dict get $power total] [dict size [dict get $power instances]] [dict get $power instances _2_]
} -result {3.69574302e-11 7 1.15093924e-11}

test consumers-3.8 {a garbled report_power line fails} -body {
    set text [string map {"3.79397729e-12 3.79397729e-12 _4_" "3.79397729e-12 _4_"} [read_text [file join $cases_folder report_power.txt]]]
    galeak::consumers parse_power $text
} -returnCodes error -result {report_power -instances line " 0.00000000e+00 0.00000000e+00 3.79397729e-12 _4_" is not four numbers and an instance}

test consumers-3.9 {report_power without a Total line fails} -body {
    set text [regsub -line {^Total.*$} [read_text [file join $cases_folder report_power.txt]] {}]
    galeak::consumers parse_power $text
} -returnCodes error -result {report_power printed no Total line}

test consumers-3.13 {an instance table with its header and dashes and no row fails} -body {
    set original [read_text [file join $cases_folder report_power.txt]]
    set row {^ \S+ \S+ \S+ \S+ _\d+_$}
    set text [regsub -all -line "$row\n?" $original {}]
    list [regexp -all -line $row $original] [regexp -all -line $row $text] \
        [regexp -line {^\s*Internal\s+Switching\s+Leakage\s+Total\s*\n[^\n]*\n-+$} $text] \
        [catch {galeak::consumers parse_power $text} message] $message
} -result {7 0 1 1 {report_power printed no instance table}}

test consumers-3.10 {a missing tool fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $folder nothing]
    array unset ::auto_execs
    set status [catch {galeak::consumers measure $project_root tt_025C_1v80 \
        [consumer_options folder [file join $folder tool]]} message]
    set env(PATH) $saved
    array unset ::auto_execs
    list $status $message
} -result {1 {yosys is not on PATH}}

test consumers-3.11 {the report lists the KAPWR cell's difference and does not fail on it} -body {
    require_library
    set text [galeak::consumers run $project_root tt_025C_1v80 [consumer_options folder [file join $folder report]]]
    set row [lsearch -inline [split $text \n] {| * | lpflow_clkinvkapwr_1 |*}]
    list [string match {# OpenSTA leakage at tt_025C_1v80*} $text] [string match {*It matches OpenSTA. |} $row]
} -result {1 1}

# the duty of the port that drives an instance's input pin
proc duty_of {result pin} {
    regexp {^[^\[]+} [dict get $result drivers $pin] port
    dict get [measured] duties $port
}

test consumers-4.1 {the level shifter's hand sum holds its LOWLVPWR power and agrees with OpenSTA, which sums both primary_power pins} -body {
    set result [lindex [results_of lpflow_lsbuf_lh_isowell_tap_1] 0]
    set rows [galeak::writer read_table [file join $tables sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 states.csv] shifter]
    set duty [duty_of $result A]
    set both 0.0
    set high 0.0
    foreach row $rows {
        set probability [expr {[dict get $row state] eq "A" ? $duty : 1.0 - $duty}]
        set both [expr {$both + $probability * ([dict get $row P_VPWR] + [dict get $row P_LOWLVPWR])}]
        set high [expr {$high + $probability * [dict get $row P_VPWR]}]
    }
    list [dict get $result rule primary] [dict get $result rule dropped] \
        [expr {[relative [dict get $result hand] $both] < 1e-12}] \
        [expr {[relative [dict get $result hand] $high] > 1e-4}] \
        [expr {[relative [dict get $result opensta] [dict get $result hand]] < 1e-4}] \
        [expr {[relative [dict get $result rule value] [dict get $result opensta]] < 1e-6}]
} -result {{LOWLVPWR VPWR} {} 1 1 1 1}

test consumers-4.2 {OpenSTA drops the kapwr buffer's KAPWR groups, and the report lists the difference} -body {
    set result [lindex [results_of lpflow_clkbufkapwr_1] 0]
    set rows [galeak::writer read_table [file join $tables sky130_fd_sc_hd__lpflow_clkbufkapwr_1 states.csv] keeper]
    set duty [duty_of $result A]
    set kapwr 0.0
    foreach row $rows {
        set probability [expr {[dict get $row state] eq "A" ? $duty : 1.0 - $duty}]
        set kapwr [expr {$kapwr + $probability * [dict get $row P_KAPWR]}]
    }
    set missing [expr {[dict get $result hand] - [dict get $result opensta]}]
    list [dict get $result rule dropped] [expr {$kapwr > 0}] [expr {[relative $missing $kapwr] < 1e-3}] \
        [expr {[relative [dict get $result rule value] [dict get $result opensta]] < 1e-6}]
} -result {KAPWR 1 1 1}

# the written library with one group of a cell changed
proc edited_library {cell pattern replacement name} {
    set text [read_text $::library]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0 || ![regsub -start $start $pattern $text $replacement text]} {
        error "no $pattern in $cell"
    }
    set path [file join $::folder $name]
    write_text $path $text
    return $path
}

test consumers-4.3 {OpenSTA charges cell_leakage_power to each primary_power pin for what that pin leaves uncovered, as the rule does} -body {
    require_library
    set cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
    lmap pin {LOWLVPWR VPWR} {
        set path [edited_library $cell "(\"$pin\";\\s+when : \"!A\";\\s+value : )\[^;\]+;" {\10;} zero_$pin.lib]
        set reported [sta_leakage [file join $cases_folder shifted.v] shifted {data 0.6} $path]
        set parsed [galeak::liberty read $path]
        set rule [galeak::consumers opensta_rule $parsed [galeak::liberty find_group $parsed cell $cell] {A 0.6}]
        set charged [expr {[dict get $rule cell_leakage] * 0.4}]
        list [lmap entry [dict get $rule uncovered] {dict get $entry pin}] \
            [expr {[relative [dict get $rule value] $reported] < 1e-6}] \
            [expr {[relative [expr {[dict get $rule value] - $charged}] $reported] > 0.1}]
    }
} -result {{LOWLVPWR 1 1} {VPWR 1 1}}

test consumers-4.4 {a cell with no group at a primary_power pin is charged cell_leakage_power, as OpenSTA does} -body {
    require_library
    set cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1
    set path [file join $folder kapwr_only.lib]
    write_text $path [string map {{related_pg_pin : "VPWR";} {related_pg_pin : "KAPWR";}} [read_text $library]]
    set reported [sta_leakage [file join $cases_folder kept.v] kept {clock 0.4} $path]
    set parsed [galeak::liberty read $path]
    set rule [galeak::consumers opensta_rule $parsed [galeak::liberty find_group $parsed cell $cell] {A 0.4}]
    list [dict get $rule dropped] [expr {[dict get $rule value] == [dict get $rule cell_leakage]}] \
        [expr {[relative [dict get $rule value] $reported] < 1e-6}]
} -result {KAPWR 1 1}

test consumers-4.5 {OpenSTA reads all 34 cells of the written library with no warning} -body {
    require_library
    set script [file join $folder whole.tcl]
    write_text $script "read_liberty $library\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n"
    set output [galeak::consumers quiet [exec sta -no_splash -exit $script 2>@1] $script]
    list [string trim $output] [llength [galeak::liberty groups [galeak::liberty read $library] cell]]
} -result {{cells 34} 34}

test consumers-4.6 {a library on which OpenSTA warns fails the run} -body {
    require_library
    set path [edited_library sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 {when : "!A";} {when : "!B";} unknown_port.lib]
    galeak::consumers measure $project_root tt_025C_1v80 [consumer_options library $path folder [file join $folder warned]]
} -returnCodes error -match glob -result {OpenSTA printed 1 warning in */power.log, the first: Warning 1130: *unknown_port.lib line *, when references unknown port B.}

test consumers-4.7 {a log with one warning fails and a log with none passes unchanged} -body {
    set clean "Total 0 0 1e-12 1e-12 100.0%\n"
    list [galeak::consumers quiet $clean power.log] \
        [catch {galeak::consumers quiet "Warning 1130: x.lib line 9, when references unknown port B.\n$clean" power.log} message] $message
} -result [list "Total 0 0 1e-12 1e-12 100.0%\n" 1 {OpenSTA printed 1 warning in power.log, the first: Warning 1130: x.lib line 9, when references unknown port B.}]

test consumers-4.8 {a warning that is not at the start of a line is not taken for one} -body {
    galeak::consumers quiet "read_liberty no Warning here\n" power.log
} -result "read_liberty no Warning here\n"

# a result of measure with three instances of unequal hand values, none
# equal to its OpenSTA value, so the columns cannot be mistaken
proc small_measured {} {
    set instances {}
    foreach name {_1_ _2_ _3_} hand {2.5e-12 7.25e-12 11e-12} opensta {2.6e-12 7.3e-12 11.2e-12} {
        lappend instances [dict create name $name cell sky130_fd_sc_hd__lpflow_isobufsrc_1 \
            drivers {A data SLEEP sleep} opensta $opensta hand $hand \
            rule [dict create dropped {} uncovered {} primary VPWR value $opensta without $opensta]]
    }
    dict create library $::library design [file join $::cases_folder isolation.v] top isolation \
        netlist [file join $::folder small isolation.v] tables $::tables duties {data 0.6 sleep 0.2} \
        period 10 total 21.1e-12 instances $instances yosys {} sta {}
}

# the cell lines of a report, keyed by cell name without the kit prefix
proc cell_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^- (\S+), } $line - cell]} {
            dict set result $cell $line
        }
    }
    return $result
}

test consumers-3.14 {the cell sentence says every group is at the primary_power pin only where the rule drops and leaves uncovered none} -body {
    set measured [small_measured]
    set instances [dict get $measured instances]
    set dropped [dict create dropped KAPWR uncovered {} primary VPWR value 2.6e-12 without 2.6e-12]
    set uncovered [dict create dropped {} primary VPWR value 7.3e-12 without 7.0e-12 cell_leakage 1e-12 \
        uncovered [list [dict create when !A pin VPWR value -1e-15 probability 0.4]]]
    lset instances 0 [dict replace [lindex $instances 0] cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1 rule $dropped]
    lset instances 1 [dict replace [lindex $instances 1] cell sky130_fd_sc_hd__lpflow_inputiso0p_1 rule $uncovered]
    dict set measured instances $instances
    set lines [cell_lines [galeak::consumers report $project_root tt_025C_1v80 sky130_fd_sc_hd $measured {make report}]]
    lmap cell {lpflow_clkbufkapwr_1 lpflow_inputiso0p_1 lpflow_isobufsrc_1} {
        set line [dict get $lines $cell]
        list [string match {* Every group is at VPWR, *} $line] [string match {* The rule drops the groups at KAPWR, *} $line] \
            [string match {* `!A` at VPWR holds *} $line]
    }
} -result {{0 1 0} {0 0 1} {1 0 0}}

# The report writes four significant digits.
test consumers-3.12 {the hand column of the all row is the sum of the instances' hand values} -body {
    set measured [small_measured]
    set sum 0.0
    foreach result [dict get $measured instances] {
        set sum [expr {$sum + [dict get $result hand]}]
    }
    set text [galeak::consumers report $project_root tt_025C_1v80 sky130_fd_sc_hd $measured {make report}]
    set row [lsearch -inline [split $text \n] {| all |*}]
    set total [expr {[string trim [lindex [split $row |] 5]] * 1e-12}]
    expr {[relative $sum $total] < 1e-3 ? "agree" : "all row $total W, by hand $sum W"}
} -result agree


set gates_library [file join $project_root build lib tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80_galeak_gates.lib]

proc require_gates_library {} {
    if {![file readable $::gates_library]} {
        error "no written gates library at $::gates_library; run make first"
    }
}

# a case mapped onto a library into its own folder under the scratch folder
proc mapped_case {name library} {
    file mkdir [file join $::folder $name]
    galeak::consumers map_design $library [file join $::cases_folder $name.v] $name [file join $::folder $name $name.v]
}

test consumers-5.1 {Yosys maps the gates design onto the six cells of the gates library} -body {
    require_gates_library
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s+(\S+) \S+ \($} [read_text [mapped_case gates $gates_library]]] {
        dict incr cells $cell
    }
    lsort [dict keys $cells]
} -result {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nor4_1}

test consumers-5.2 {the mapped gates design is proved equal to its source, one $equiv cell for each output} -body {
    require_gates_library
    galeak::consumers prove $gates_library [file join $cases_folder gates.v] gates [mapped_case gates $gates_library]
} -result 6

test consumers-5.3 {a design that needs an inverter, which ABC maps onto the gates library as a wire, fails the proof} -body {
    require_gates_library
    set mapped [mapped_case inverter $gates_library]
    set status [catch {galeak::consumers prove $gates_library [file join $cases_folder inverter.v] inverter $mapped} message options]
    list $status [dict get $options -errorcode] [string match {design inverter: the mapped netlist is not proved equal to its source, Yosys found 1 unproven $equiv cells (log */inverter/equiv.log)} $message] \
        [regexp -line {^\s*assign z = a;$} [read_text $mapped]]
} -result {1 {GALEAK CONSUMERS EQUIVALENCE} 1 1}

test consumers-5.4 {the isolation netlist with an isolation buffer's two inputs swapped fails the proof} -body {
    require_library
    set mapped [mapped_case isolation $library]
    set text [read_text $mapped]
    if {![regsub {(lpflow_isobufsrc_1 \S+ \(\s+\.A\()([^()]+)(\),\s+\.SLEEP\()([^()]+)\)} $text {\1\4\3\2)} text]} {
        error "no isolation buffer with A before SLEEP in $mapped"
    }
    write_text $mapped $text
    galeak::consumers prove $library [file join $cases_folder isolation.v] isolation $mapped
} -returnCodes error -match glob -result {design isolation: the mapped netlist is not proved equal to its source, Yosys found 1 unproven $equiv cells (log */isolation/equiv.log)}

test consumers-5.5 {a missing mapped netlist fails the proof} -body {
    require_gates_library
    galeak::consumers prove $gates_library [file join $cases_folder gates.v] gates [file join $folder absent gates.v]
} -returnCodes error -match glob -result {design gates: */absent/gates.v is missing, so the mapping is not proved}

test consumers-5.6 {a design whose file is missing fails} -setup {
    set saved $galeak::consumers::designs
    dict set galeak::consumers::designs absent {path tests/cases/absent.v top absent duties {a 0.6} kept {}}
} -body {
    require_gates_library
    galeak::consumers measure $project_root tt_025C_1v80 [consumer_options design absent \
        cells [file join $project_root cells gates.txt] library $gates_library folder [file join $folder absent_design]]
} -cleanup {
    set galeak::consumers::designs $saved
} -returnCodes error -match glob -result {design absent: its file */tests/cases/absent.v is missing}

test consumers-5.7 {an unknown design name fails with the known names} -body {
    galeak::consumers measure $project_root tt_025C_1v80 [consumer_options design gate folder [file join $folder unknown]]
} -returnCodes error -result {unknown design "gate"; the designs are gates, isolation}

test consumers-5.8 {the gates design's report at tt gives every instance in agreement with OpenSTA} -body {
    require_gates_library
    set text [galeak::consumers run $project_root tt_025C_1v80 [consumer_options design gates \
        cells [file join $project_root cells gates.txt] library $gates_library folder [file join $folder gates_report]]]
    set rows [lsearch -all -inline -regexp [split $text \n] {^\| _[0-9]+_ \|}]
    set cells [lsort [lmap row $rows {string trim [lindex [split $row |] 2]}]]
    set remarks [lsort -unique [lmap row $rows {string trim [lindex [split $row |] 8]}]]
    list $cells $remarks [string match {*`make FAMILY=gates report CORNER=tt_025C_1v80 (bin/galeak consumers tt_025C_1v80 -cells cells/gates.txt -design gates)`.*} $text] \
        [string match {*Yosys proves the mapped netlist equal to the source with `equiv_make`, `equiv_simple` and `equiv_status -assert`*} $text]
} -result {{nand2_1 nand3_1 nand4_1 nor2_1 nor3_1 nor4_1} agrees 1 1}

test consumers-5.9 {the consumers run of a design that needs an inverter stops at the proof} -setup {
    set saved $galeak::consumers::designs
    dict set galeak::consumers::designs inverter {path tests/cases/inverter.v top inverter duties {a 0.6} kept {}}
} -body {
    require_gates_library
    galeak::consumers measure $project_root tt_025C_1v80 [consumer_options design inverter \
        cells [file join $project_root cells gates.txt] library $gates_library folder [file join $folder inverter_run]]
} -cleanup {
    set galeak::consumers::designs $saved
} -returnCodes error -match glob -result {design inverter: the mapped netlist is not proved equal to its source, Yosys found 1 unproven $equiv cells (log *)}

test consumers-5.10 {OpenSTA reads the gates library beside the lpflow library of the same corner with no warning} -body {
    require_library
    require_gates_library
    set script [file join $folder both.tcl]
    write_text $script "read_liberty $library\nread_liberty $gates_library\nputs \"libraries \[llength \[get_libs *\]\] cells \[llength \[get_lib_cells */*\]\]\"\n"
    string trim [galeak::consumers quiet [exec sta -no_splash -exit $script 2>@1] $script]
} -result {libraries 2 cells 40}

test consumers-5.11 {two libraries of one name make OpenSTA warn, and the run fails on it} -body {
    require_library
    set copy [file join $folder same_name.lib]
    write_text $copy [read_text $library]
    set script [file join $folder same.tcl]
    write_text $script "read_liberty $library\nread_liberty $copy\n"
    galeak::consumers quiet [exec sta -no_splash -exit $script 2>@1] $script
} -returnCodes error -match glob -result {OpenSTA printed 1 warning in *same.tcl, the first: Warning*}

cleanupTests
