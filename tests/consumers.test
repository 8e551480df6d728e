source [file join [file dirname [file normalize [info script]]] common.tcl]

set library [file join $project_root build lib tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80_galeak.lib]
set tables [file join $project_root build tt_025C_1v80]
set folder [scratch consumers]

proc require_library {} {
    if {![file readable $::library]} {
        error "no written library at $::library; run make first"
    }
}

proc map_design {library commands} {
    set ::env(TMPDIR) /tmp
    exec yosys -q -p "read_verilog [file join $::cases_folder isolation.v]; synth -top isolation -flatten; abc -liberty $library -script +strash;map;topo; $commands" 2>@1
}

test consumers-1.1 {Yosys maps the small design onto the lpflow cells with ABC's classic mapper} -body {
    require_library
    set mapped [file join $folder isolation.v]
    map_design $library "opt_clean; write_verilog -noattr $mapped"
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s+(\S+) \S+ \($} [read_text $mapped]] {
        dict incr cells $cell
    }
    lsort [dict keys $cells]
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_4 sky130_fd_sc_hd__lpflow_inputiso1n_1 sky130_fd_sc_hd__lpflow_isobufsrc_1}

test consumers-1.2 {a mapping error fails} -body {
    require_library
    map_design [file join $cases_folder garbled.lib] stat
} -returnCodes error -match glob -result {*ERROR*}

# OpenSTA's leakage of one instance at the given input activities
proc sta_leakage {verilog top activities} {
    set script [file join $::folder $top.tcl]
    set lines [list "read_liberty $::library" "read_verilog $verilog" "link_design $top" "create_clock -name clock -period 10"]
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

cleanupTests
