source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch repair]
set cell_case [file join $cases_folder repair_cell.sp]
set good_list [file join $cases_folder repairs_good.txt]
set garbled_list [file join $cases_folder repairs_garbled.txt]
set no_repairs [file join $cases_folder repairs_none.txt]
set missing_list [file join $cases_folder repairs_missing.txt]
set kit_spice [dict get [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80] spice]
set isowell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
set twin sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
set nine {X0 X3 X8 X10 X13 X15 X17 X18 X21}

# the error code and message of a command that should fail
proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return [list passed $message]
    }
    list [dict get $options -errorcode] $message
}

# the codes that more than one of the failures share
proc shared_codes {failures} {
    set codes [lmap failure $failures {lindex $failure 0}]
    lsort -unique [lmap code $codes {
        expr {[llength [lsearch -all -exact $codes $code]] > 1 ? $code : [continue]}
    }]
}

# each device of a netlist text as its name and four nets, read back by
# the kit's reader or the replay's
proc kit_nets {text cell} {
    set path [file join $::folder kit_$cell.sp]
    write_text $path $text
    lmap device [dict get [galeak::kit subcircuit $path $cell] devices] {
        dict values [dict filter $device key name drain gate source bulk]
    }
}

proc replay_nets {text cell} {
    set path [file join $::folder replay_$cell.sp]
    write_text $path $text
    lmap device [galeak::replay devices $path $cell] {
        dict values [dict filter $device key name drain gate source bulk]
    }
}

set repaired_cell {{X0 Y A VPWR VPB} {X1 Y A VGND VNB} {X2 VGND A Y VNB}}

test repair-1.1 {the kit's repair list gives each cell its joins, past a blank line} -body {
    galeak::kit repairs $good_list
} -result {repair_cell {{n_floating VGND}} sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 {{a_424_82# VGND}}}

test repair-1.2 {the kit's repair of the made-up inverter joins n_floating to VGND at both devices and leaves the pull-up} -body {
    kit_nets [galeak::kit repaired $cell_case repair_cell {{n_floating VGND}}] repair_cell
} -result $repaired_cell

test repair-1.3 {the kit's repair of a net that one device reaches joins it there} -body {
    kit_nets [galeak::kit repaired $cell_case repair_other {{n_floating VGND}}] repair_other
} -result {{X0 Y A VGND VNB}}

set kit_failures [list \
    [failure galeak::kit repairs $garbled_list] \
    [failure galeak::kit repairs $missing_list] \
    [failure galeak::kit repaired $cell_case repair_cell {{n_commented VGND}}] \
    [failure galeak::kit repaired $cell_case repair_cell {{n_floating VGG}}]]

test repair-1.4 {a garbled line of the kit's repair list fails, naming the line} -body {
    lindex $kit_failures 0 1
} -match glob -result {*repairs_garbled.txt:2: expected a cell, a net and a port, found "repair_cell n_floating"}

test repair-1.5 {a missing repair list fails in the kit's reader} -body {
    lindex $kit_failures 1 1
} -match glob -result {repair list "*repairs_missing.txt" is missing or unreadable}

test repair-1.6 {the kit's repair of a net that only a comment names fails} -body {
    lindex $kit_failures 2 1
} -match glob -result {repair_cell: no device of its subcircuit in *repair_cell.sp reaches net n_commented}

test repair-1.7 {the kit's repair to a port that the subcircuit lacks fails} -body {
    lindex $kit_failures 3 1
} -match glob -result {repair_cell: VGG is not a port of its subcircuit in *repair_cell.sp}

test repair-1.8 {the four failures of the kit's repair code each have an error code of their own} -body {
    shared_codes $kit_failures
} -result {}

test repair-1.9 {a comment line and a net joined twice fail in the kit's reader} -body {
    set commented [file join $folder commented_repairs.txt]
    write_text $commented "# cell net port\n"
    set twice [file join $folder twice_repairs.txt]
    write_text $twice "repair_cell n_floating VGND\nrepair_cell n_floating VPWR\n"
    list [failure galeak::kit repairs $commented] [failure galeak::kit repairs $twice]
} -match glob -result {{{GALEAK KIT REPAIR LINE *} {*commented_repairs.txt:1: expected a cell, a net and a port, found "# cell net port"}} {{GALEAK KIT REPAIR LINE *} {*twice_repairs.txt:2: net n_floating of repair_cell is joined twice}}}

test repair-1.10 {the kit's repair of a net that is a port fails} -body {
    failure galeak::kit repaired $cell_case repair_cell {{VNB VGND}}
} -match glob -result {{GALEAK KIT REPAIR NET repair_cell} {repair_cell: VNB is a port of its subcircuit in *repair_cell.sp, not a floating net}}

test repair-2.1 {the replay's repair list gives each cell its joins, past a blank line} -body {
    galeak::replay repairs $good_list
} -result {repair_cell {{n_floating VGND}} sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 {{a_424_82# VGND}}}

test repair-2.2 {the replay's repair of the made-up inverter joins n_floating to VGND at both devices and leaves the pull-up} -body {
    set repair [galeak::replay repaired $cell_case repair_cell {{n_floating VGND}}]
    list [replay_nets [dict get $repair text] repair_cell] [galeak::replay port_order [file join $folder replay_repair_cell.sp] repair_cell] \
        [dict get $repair joins]
} -result [list $repaired_cell {A VGND VNB VPB VPWR Y} {{n_floating VGND {X1 X2}}}]

test repair-2.3 {the replay's repair of a net that one device reaches joins it there} -body {
    set repair [galeak::replay repaired $cell_case repair_other {{n_floating VGND}}]
    list [replay_nets [dict get $repair text] repair_other] [dict get $repair joins]
} -result {{{X0 Y A VGND VNB}} {{n_floating VGND X0}}}

set replay_failures [list \
    [failure galeak::replay repairs $garbled_list] \
    [failure galeak::replay repairs $missing_list] \
    [failure galeak::replay repaired $cell_case repair_cell {{n_commented VGND}}] \
    [failure galeak::replay repaired $cell_case repair_cell {{n_floating VGG}}]]

test repair-2.4 {a garbled line of the replay's repair list fails with its own code, naming the line} -body {
    lindex $replay_failures 0
} -match glob -result {{GALEAK REPLAY REPAIRS LINE * 2} {*repairs_garbled.txt:2: "repair_cell n_floating" is not a cell, a net and a port}}

test repair-2.5 {a missing repair list fails in the replay's reader with its own code} -body {
    lindex $replay_failures 1
} -match glob -result {{GALEAK REPLAY REPAIRS MISSING *repairs_missing.txt} {repair list "*repairs_missing.txt" is missing or unreadable}}

test repair-2.6 {the replay's repair of a net that only a comment names fails with its own code} -body {
    lindex $replay_failures 2
} -match glob -result {{GALEAK REPLAY REPAIR NET repair_cell n_commented} {*repair_cell.sp: repair_cell: no device reaches net n_commented}}

test repair-2.7 {the replay's repair to a port that the subcircuit lacks fails with its own code} -body {
    lindex $replay_failures 3
} -match glob -result {{GALEAK REPLAY REPAIR PORT repair_cell VGG} {*repair_cell.sp: repair_cell has no port VGG to join n_floating to}}

test repair-2.8 {the four failures of the replay's repair code each have an error code of their own} -body {
    shared_codes [lmap failure $replay_failures {list [lrange [lindex $failure 0] 0 3] [lindex $failure 1]}]
} -result {}

test repair-2.9 {lines of four words, of two, a comment, a net joined to itself and a net joined twice fail} -body {
    set index 0
    lmap text {
        "repair_cell n_floating VGND VNB\n"
        "repair_cell\tn_floating\n"
        "# repair_cell n_floating\n"
        "repair_cell VGND VGND\n"
        "repair_cell n_floating VGND\nrepair_cell n_floating VNB\n"
    } {
        set path [file join $folder garbled[incr index].txt]
        write_text $path $text
        lassign [failure galeak::replay repairs $path] code message
        list [lrange $code 0 3] [lindex $code end] [regsub {^.*/} $message {}]
    }
} -result {{{GALEAK REPLAY REPAIRS LINE} 1 {garbled1.txt:1: "repair_cell n_floating VGND VNB" is not a cell, a net and a port}} {{GALEAK REPLAY REPAIRS LINE} 1 {garbled2.txt:1: "repair_cell	n_floating" is not a cell, a net and a port}} {{GALEAK REPLAY REPAIRS LINE} 1 {garbled3.txt:1: "# repair_cell n_floating" is not a cell, a net and a port}} {{GALEAK REPLAY REPAIRS LINE} 1 {garbled4.txt:1: "repair_cell VGND VGND" joins VGND to itself or a second time}} {{GALEAK REPLAY REPAIRS LINE} 2 {garbled5.txt:2: "repair_cell n_floating VNB" joins n_floating to itself or a second time}}}

test repair-2.10 {the replay's repair of a port as if it were an internal net fails, and so does a missing subcircuit} -body {
    list [failure galeak::replay repaired $cell_case repair_cell {{VNB VGND}}] \
        [lindex [failure galeak::replay repaired $cell_case repair_none {{n_floating VGND}}] 0]
} -match glob -result {{{GALEAK REPLAY REPAIR NET repair_cell VNB} {*repair_cell.sp: repair_cell: VNB is a port, not an internal net}} {GALEAK REPLAY NETLIST repair_none}}

test repair-2.11 {an empty repair list repairs nothing} -body {
    galeak::replay repairs $no_repairs
} -result {}

test repair-2.12 {the report's sentence names each repaired cell, the net, its devices and the port} -body {
    list [galeak::replay repaired_sentence {}] \
        [galeak::replay repaired_sentence [dict create sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 {{a_424_82# VGND {X0 X3 X8}}}]] \
        [galeak::replay repaired_sentence [dict create first {{n1 VGND X1} {n2 VPWR {X2 X3}}} second {{n3 VGND X4}}]]
} -result {{No cell was replayed from a repaired netlist.} {The replay used a repaired copy of the kit's subcircuit for lpflow_lsbuf_lh_isowell_4, with net `a_424_82#` of devices X0, X3 and X8 joined to VGND.} {The replay used a repaired copy of the kit's subcircuit for first, with net `n1` of device X1 joined to VGND and net `n2` of devices X2 and X3 joined to VPWR and for second, with net `n3` of device X4 joined to VGND.}}

test repair-3.1 {the kit's and the replay's repair of isowell_4 give the same ports and devices, with a_424_82# on no device} -body {
    set kit [kit_nets [galeak::kit repaired $kit_spice $isowell {{a_424_82# VGND}}] $isowell]
    set repair [galeak::replay repaired $kit_spice $isowell {{a_424_82# VGND}}]
    set replay [replay_nets [dict get $repair text] $isowell]
    list [expr {$kit eq $replay}] [llength $replay] [string match *a_424_82#* $replay] [dict get $repair joins] \
        [galeak::replay port_order [file join $folder replay_$isowell.sp] $isowell]
} -result [list 1 22 0 [list [list a_424_82# VGND $nine]] {A LOWLVPWR VGND VNB VPB VPWR X}]

test repair-3.2 {the kit's netlist of isowell_4 has a_424_82# on the nine devices and on no port} -body {
    set subcircuit [galeak::kit subcircuit $kit_spice $isowell]
    list [lmap device [dict get $subcircuit devices] {
        expr {"a_424_82#" in [dict values [dict filter $device key drain gate source bulk]] ? [dict get $device name] : [continue]}
    }] [expr {"a_424_82#" in [dict get $subcircuit ports]}]
} -result [list $nine 0]

# Every state and power where the two tables differ by more than the
# replay bound at the pin voltage, with both powers in W. The tables must
# hold the same states.
proc twin_misses {rows twins voltage} {
    if {[lsort [lmap row $rows {dict get $row state}]] ne [lsort [lmap row $twins {dict get $row state}]]} {
        error "the tables hold different states"
    }
    set misses {}
    foreach row $rows {
        set twin [row_of $twins [dict get $row state]]
        foreach column {P_LOWLVPWR P_VPWR} {
            set value [dict get $row $column]
            set other [dict get $twin $column]
            if {![galeak::bound agree $value $other $voltage]} {
                lappend misses [list [dict get $row state] $column [format %.4g $value] [format %.4g $other]]
            }
        }
    }
    return $misses
}

proc twin_row {state lowlvpwr vpwr} {
    dict create state $state P_LOWLVPWR $lowlvpwr P_VPWR $vpwr
}

test repair-4.1 {the twin comparison: just past 5 % misses and just inside agrees, in both orders} -body {
    set rows [list [twin_row A 100e-12 1e-12] [twin_row !A 1e-12 100e-12]]
    lmap twins [list [list [twin_row A 105.2e-12 1e-12] [twin_row !A 1e-12 95.1e-12]] \
        [list [twin_row A 105.3e-12 1e-12] [twin_row !A 1e-12 94.9e-12]]] {
        list [twin_misses $rows $twins 1.8] [twin_misses $twins $rows 1.8]
    }
} -result {{{} {}} {{{A P_LOWLVPWR 1e-10 1.053e-10} {!A P_VPWR 1e-10 9.49e-11}} {{A P_LOWLVPWR 1.053e-10 1e-10} {!A P_VPWR 9.49e-11 1e-10}}}}

test repair-4.2 {the twin comparison: under the 5 % level, just past 1e-15 A times V misses and just inside agrees} -body {
    set rows [list [twin_row A 0 0]]
    list [twin_misses $rows [list [twin_row A 1.79e-15 -1.79e-15]] 1.8] [twin_misses $rows [list [twin_row A 1.81e-15 -1.81e-15]] 1.8]
} -result {{} {{A P_LOWLVPWR 0 1.81e-15} {A P_VPWR 0 -1.81e-15}}}

test repair-4.3 {the twin comparison fails on a missing state, a missing power and a garbled value} -body {
    set rows [list [twin_row A 1e-12 1e-12] [twin_row !A 1e-12 1e-12]]
    list [catch {twin_misses $rows [lrange $rows 0 0] 1.8} first] $first \
        [catch {twin_misses $rows [list [dict remove [twin_row A 1e-12 1e-12] P_VPWR] [twin_row !A 1e-12 1e-12]] 1.8} second] \
        [catch {twin_misses $rows [list [twin_row A 1e-12 nan] [twin_row !A 1e-12 1e-12]] 1.8} third] $third
} -result {1 {the tables hold different states} 1 1 {"nan" is not a number}}

# The job of a cell at a corner in the scratch folder, laid out as the
# build folder is so that the liberty command reads it; run once.
proc job_rows {corner cell {options {}} {under {}}} {
    set key [list $corner $cell $under]
    if {![info exists ::jobs($key)]} {
        set ::jobs($key) [run_job [file join $::folder {*}$under] $cell \
            [dict merge [dict create corner $corner folder [file join $::folder {*}$under $corner $cell]] $options]]
    }
    return $::jobs($key)
}

proc corner_voltage {corner} {
    dict get [galeak::kit corner [file join $::project_root corners] $corner] vdd
}

foreach corner {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44} number {1 2 3} {
    test repair-5.$number "isowell_4, repaired, equals isowell_tap_4 in every state's LOWLVPWR and VPWR power within the replay bound at $corner" -body {
        twin_misses [job_rows $corner $isowell] [job_rows $corner $twin] [corner_voltage $corner]
    } -result {}
}

test repair-5.4 {at ss the kit's unrepaired isowell_4 passes the job's rules but misses its twin at !A VPWR by more than 1000 times} -body {
    set corner ss_n40C_1v44
    set rows [job_rows $corner $isowell [dict create netlist $kit_spice] unrepaired]
    set twins [job_rows $corner $twin]
    set misses [twin_misses $rows $twins [corner_voltage $corner]]
    list [file exists [file join $folder unrepaired $corner $isowell netlist.sp]] \
        [expr {{!A P_VPWR} in [lmap miss $misses {lrange $miss 0 1}]}] \
        [expr {[dict get [row_of $rows !A] I_VPWR] > 1000 * [dict get [row_of $twins !A] I_VPWR]}]
} -result {0 1 1}

test repair-5.5 {at ss the kit's unrepaired isowell_4 shows X within 10 % of VDD at !A, misses its twin in three entries, and at A draws over 1000 times its twin's VPWR power} -body {
    set corner ss_n40C_1v44
    set rows [job_rows $corner $isowell [dict create netlist $kit_spice] unrepaired]
    set twins [job_rows $corner $twin]
    list [expr {[dict get [row_of $rows !A] V_X] < 0.1 * [corner_voltage $corner]}] \
        [lmap miss [twin_misses $rows $twins [corner_voltage $corner]] {lrange $miss 0 1}] \
        [expr {[dict get [row_of $rows A] P_VPWR] > 1000 * [dict get [row_of $twins A] P_VPWR]}]
} -result {1 {{!A P_VPWR} {A P_LOWLVPWR} {A P_VPWR}} 1}

set library [file join $folder lib tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80_galeak.lib]

# the replay of the one-cell library of isowell_4 at tt, run once per
# repair list
proc replay_of {name list} {
    if {![info exists ::replays($name)]} {
        job_rows tt_025C_1v80 $::isowell
        if {![file readable $::library]} {
            lassign [run_galeak $::env(PDK_ROOT) liberty tt_025C_1v80 -cells [file join $::cases_folder repair_cells.txt] \
                -build $::folder -output $::library] status line
            if {$status != 0} { error "the liberty command failed: $line" }
        }
        set ::replays($name) [galeak::replay run $::project_root $::library [dict create kit sky130_fd_sc_hd \
            build [file join $::folder $name] output [file join $::folder $name.md] repairs $list]]
    }
    return $::replays($name)
}

test repair-6.1 {the replay of isowell_4 at tt from the repaired netlist passes every entry} -body {
    set result [replay_of repaired [file join $project_root cells repairs.txt]]
    list [dict get $result misses] [dict get $result summary]
} -result {{} {4 of 4 entries pass, 0 cells did not run}}

test repair-6.2 {the replay writes the repaired subcircuit into its own folder, includes its body copy in place of the kit's file and says so} -body {
    set result [replay_of repaired [file join $project_root cells repairs.txt]]
    set cell_folder [file join $folder repaired replay tt_025C_1v80 $isowell]
    set deck [read_text [file join $cell_folder replay.sp]]
    set netlist [read_text [file join $cell_folder netlist.sp]]
    list [string match "* $isowell from $kit_spice, repaired by galeak replay from *cells/repairs.txt\n.subckt $isowell *" $netlist] \
        [regexp -line "^\\.include [file join $cell_folder bodies.sp]\$" $deck] [string first $kit_spice $deck] \
        [string match "* $isowell from [file join $cell_folder netlist.sp], *" [read_text [file join $cell_folder bodies.sp]]] \
        [regexp -line "^The replay used a repaired copy of the kit's subcircuit for lpflow_lsbuf_lh_isowell_4, with net `a_424_82#` of devices X0, X3, X8, X10, X13, X15, X17, X18 and X21 joined to VGND\\.\$" [dict get $result text]]
} -result {1 1 -1 1 1}

test repair-6.3 {the replay of the same library from the kit's unrepaired netlist does not pass} -body {
    set result [replay_of unrepaired $no_repairs]
    list [expr {[llength [dict get $result misses]] > 0}] [file exists [file join $folder unrepaired replay tt_025C_1v80 $isowell netlist.sp]] \
        [regexp {No cell was replayed from a repaired netlist\.} [dict get $result text]]
} -result {1 0 1}

# the replay of the case library under a repair list
proc case_replay {list} {
    galeak::replay run $::project_root [file join $::cases_folder replay.lib] [dict create kit sky130_fd_sc_hd \
        build [file join $::folder case] output [file join $::folder case.md] repairs $list]
}

test repair-6.4 {a replay whose repair list is missing or garbled fails before any cell} -body {
    list [lrange [lindex [failure case_replay $missing_list] 0] 0 3] [lrange [lindex [failure case_replay $garbled_list] 0] 0 3]
} -result {{GALEAK REPLAY REPAIRS MISSING} {GALEAK REPLAY REPAIRS LINE}}

test repair-6.5 {a repair of a net that no device of the cell reaches, or to a port it lacks, fails that cell's replay} -body {
    lmap {name line} {net {sky130_fd_sc_hd__lpflow_isobufsrc_1 a_424_82# VGND} port {sky130_fd_sc_hd__lpflow_isobufsrc_1 a_265_297# VGG}} {
        set path [file join $folder $name.txt]
        write_text $path "$line\n"
        set result [case_replay $path]
        list [dict get $result summary] [regsub {: /\S+: } [lindex [dict get $result misses] 0] {: }]
    }
} -result {{{0 of 0 entries pass, 1 cells did not run} {failed sky130_fd_sc_hd__lpflow_isobufsrc_1: sky130_fd_sc_hd__lpflow_isobufsrc_1: no device reaches net a_424_82#}} {{0 of 0 entries pass, 1 cells did not run} {failed sky130_fd_sc_hd__lpflow_isobufsrc_1: sky130_fd_sc_hd__lpflow_isobufsrc_1 has no port VGG to join a_265_297# to}}}

cleanupTests
