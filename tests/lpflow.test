source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch lpflow]

# outcome files
proc outcome_of {name text {table 0}} {
    set job [file join $::folder outcomes $name]
    file mkdir $job
    if {$text ne ""} { write_text [file join $job outcome.txt] $text }
    if {$table} { write_text [file join $job states.csv] "state,I_VPWR\nA,1e-12\n" }
    galeak::characterise outcome $job
}

test lpflow-1.1 {a measured outcome with its table, and a refused one with its reason} -body {
    list [outcome_of measured "measured\n" 1] [outcome_of refused "refused\nstate A: source currents sum to 2e-14 A\n"]
} -result {{measured {}} {refused {state A: source currents sum to 2e-14 A}}}

test lpflow-1.2 {a job with no outcome fails} -body {
    outcome_of none ""
} -returnCodes error -errorCode {GALEAK JOB OUTCOME *} -match glob -result {*has no outcome.txt (its job failed or did not run)}

test lpflow-1.3 {a refused outcome without a reason fails} -body {
    outcome_of bare "refused\n"
} -returnCodes error -errorCode {GALEAK JOB OUTCOME *} -match glob -result {*is neither "measured" nor "refused" with a reason}

test lpflow-1.4 {a garbled outcome fails} -body {
    outcome_of garbled "mesured\n" 1
} -returnCodes error -errorCode {GALEAK JOB OUTCOME *} -match glob -result {*is neither "measured" nor "refused" with a reason}

test lpflow-1.5 {a measured outcome without its table fails} -body {
    outcome_of no_table "measured\n"
} -returnCodes error -errorCode {GALEAK JOB OUTCOME *} -match glob -result {*says measured, but * has no states.csv}

# pending rows against outcomes
proc pending_of {text} {
    set path [file join $::folder pending_[incr ::pending_count]]
    write_text $path $text
    galeak::writer pending $path
}
set pending_count 0

test lpflow-2.1 {pending rows for every corner and for one corner are read with their reasons} -body {
    pending_of "plan:x  other row\ngaleak:liberty:cell_a/*/present  no state resolves\ngaleak:liberty:cell_b/ss_n40C_1v44/present  sum rule at ss\n"
} -result {{cell_a * {no state resolves}} {cell_b ss_n40C_1v44 {sum rule at ss}}}

test lpflow-2.2 {a present row without a reason fails} -body {
    pending_of "galeak:liberty:cell_a/*/present\n"
} -returnCodes error -errorCode {GALEAK WRITER PENDING *} -match glob -result {*row for cell_a at * gives no reason}

test lpflow-2.3 {a missing pending list fails} -body {
    galeak::writer pending [file join $folder no_such_pending]
} -returnCodes error -errorCode {GALEAK WRITER PENDING *} -match glob -result {pending list "*no_such_pending" is missing or unreadable}

set rows {{cell_a * {no state resolves}} {cell_b ss_n40C_1v44 {sum rule at ss}}}

test lpflow-2.4 {refused cells listed for every corner or for their corner pass, measured cells with no row pass} -body {
    list [galeak::writer left_out ss_n40C_1v44 {cell_a {refused r} cell_b {refused r} cell_c {measured {}}} $rows] \
        [galeak::writer left_out tt_025C_1v80 {cell_a {refused r} cell_b {measured {}}} $rows]
} -result {{} {}}

test lpflow-2.5 {a refused cell listed only at another corner, or not at all, is a problem} -body {
    galeak::writer left_out tt_025C_1v80 {cell_b {refused {sum rule}} cell_c {refused {level rule}}} $rows
} -result {{cell_b is left out at tt_025C_1v80 but stands in no pending row galeak:liberty:cell_b/tt_025C_1v80/present (its job: sum rule)} {cell_c is left out at tt_025C_1v80 but stands in no pending row galeak:liberty:cell_c/tt_025C_1v80/present (its job: level rule)}}

test lpflow-2.6 {a measured cell that still stands in a row of its corner is a problem} -body {
    galeak::writer left_out ss_n40C_1v44 {cell_a {measured {}} cell_b {measured {}}} $rows
} -result {{cell_a is measured at ss_n40C_1v44 but still stands in the pending row galeak:liberty:cell_a/*/present} {cell_b is measured at ss_n40C_1v44 but still stands in the pending row galeak:liberty:cell_b/ss_n40C_1v44/present}}

# design review finding 27: a decap's one state
test lpflow-3.1 {decapkapwr_3 at tt: its one state is run and written as 0 under resolution} -body {
    set build [file join $folder decap]
    set cell sky130_fd_sc_hd__lpflow_decapkapwr_3
    set rows [run_job $build $cell]
    set job [file join $build $cell]
    list [galeak::characterise outcome $job] [llength $rows] [dict get [lindex $rows 0] state] \
        [dict get [lindex $rows 0] note] [dict get [lindex $rows 0] P_total]
} -result {{measured {}} 1 {} {under resolution} 0}

test lpflow-3.2 {the decap's log holds its one state, every current under 1e-16 A} -body {
    set log [read_text [file join $folder decap sky130_fd_sc_hd__lpflow_decapkapwr_3 leakage.log]]
    set blocks [galeak::log parse $log decap]
    set largest 0.0
    dict for {name value} [dict get $blocks {0 0} values] {
        if {[string match i(* $name]} { set largest [expr {max($largest, abs($value))}] }
    }
    list [dict keys $blocks] [dict get $blocks {0 0} when] [expr {$largest > 0 && $largest < 1e-16}]
} -result {{{0 0}} {} 1}

test lpflow-3.3 {the pending list names no decap and no other lpflow cell under galeak or galeak_corners} -body {
    lmap configuration {galeak galeak_corners} {
        galeak::writer pending [file join $project_root signoff pending] $configuration
    }
} -result {{} {}}

# a job that fails for a reason other than a measurement rule leaves no outcome
test lpflow-3.4 {a job whose netlist is missing fails, and an old outcome does not survive it} -body {
    set build [file join $folder no_netlist]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    set job [file join $build $cell]
    write_text [file join $job outcome.txt] "measured\n"
    set failed [catch {run_job $build $cell [dict create netlist [file join $build missing.spice]]} message details]
    list $failed [lindex [dict get $details -errorcode] 2] [file exists [file join $job outcome.txt]]
} -result {1 FAILED 0}

test lpflow-3.5 {a job folder without its switch-level states fails when read back} -body {
    set job [file join $folder saved_half]
    write_text [file join $job cell.tcl] "cell inverter\n"
    galeak::characterise saved $job
} -returnCodes error -errorCode {GALEAK JOB SAVED *} -match glob -result {*switch.tcl is missing (its job failed or did not run)}

test lpflow-3.6 {the decap's saved description and one state read back as the job wrote them} -body {
    lassign [galeak::characterise saved [file join $folder decap sky130_fd_sc_hd__lpflow_decapkapwr_3]] description switched
    list [dict get $description cell] [llength $switched] [dict get [lindex $switched 0] when]
} -result {sky130_fd_sc_hd__lpflow_decapkapwr_3 1 {}}

# kinds and designed paths, at switch level only
proc kind_of {cell} {
    set description [describe_kit_cell $cell]
    set switched [galeak::characterise switch_states $description [galeak::states enumerate $description]]
    list [galeak::findings kind $description $switched] [galeak::findings designed $description $switched]
}

test lpflow-4.1 {the four kinds of the lpflow family} -body {
    lmap cell {lpflow_isobufsrc_1 lpflow_lsbuf_lh_isowell_tap_1 lpflow_bleeder_1 lpflow_decapkapwr_3} {
        lindex [kind_of $cell] 0
    }
} -result {{isolation and kapwr logic} {level shifter} {designed path} {no logic}}

test lpflow-4.2 {the bleeder joins VPWR to VGND with SHORT high only, and a level shifter joins nothing} -body {
    list [lindex [kind_of lpflow_bleeder_1] 1] [lindex [kind_of lpflow_lsbuf_lh_isowell_tap_1] 1]
} -result {{{SHORT {{VPWR VGND}}}} {}}

# the report's sections on kinds, cells left out, designed paths and repairs
proc family_report {} {
    set state [dict create when SHORT tree {} pins {VPWR 9.4e-5} total 9.4e-5]
    set quiet [dict create when !SHORT tree {} pins {VPWR 4e-14} total 4e-14]
    set item [dict create cell sky130_fd_sc_hd__lpflow_bleeder_1 kind {designed path} voltages {VPWR 1.8} \
        states [list $state $quiet] zeros {} designed {{SHORT {{VPWR VGND}}}} stack {chains {} results {}}]
    set left [list [dict create cell sky130_fd_sc_hd__lpflow_decapkapwr_3 kind {no logic} \
        reason {state (no input): source currents sum to 3.47e-17 A} shipped 3.24e-12]]
    set repairs [list [dict create cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 net a_424_82# port VGND devices {X0 X3}]]
    galeak::findings report tt_025C_1v80 [list $item] $left $repairs "make report"
}

test lpflow-4.3 {the findings report lists the cell under its kind, the decap left out with the kit's value, the designed path and the repair} -body {
    set text [family_report]
    list [regexp {### Designed path\n\n\| cell \| states \| worst \| best \|\n\|---\|---\|---\|---\|\n\| lpflow_bleeder_1 \| 2 \| `SHORT` 9.4e\+07 \| `!SHORT` 0.04 \|} $text] \
        [regexp {\| lpflow_decapkapwr_3 \| no logic \| state \(no input\): source currents sum to 3.47e-17 A \| 3.24 \|} $text] \
        [regexp {no leakage path that galeak can resolve} $text] \
        [regexp {\| lpflow_bleeder_1 \| `SHORT` \| VPWR to VGND \| 9.4e\+07 \|} $text] \
        [regexp {\| lpflow_lsbuf_lh_isowell_4 \| `a_424_82#` \| VGND \| X0, X3 \|} $text]
} -result {1 1 1 1 1}

test lpflow-4.4 {with no cell left out the report says every cell is written} -body {
    set state [dict create when A tree {} pins {VPWR 1e-12} total 1e-12]
    set item [dict create cell sky130_fd_sc_hd__inverter kind {isolation and kapwr logic} voltages {VPWR 1.8} \
        states [list $state] zeros {} designed {} stack {chains {} results {}}]
    set text [galeak::findings report tt_025C_1v80 [list $item] {} {} "make report"]
    list [regexp {## Cells left out\n\nEvery cell is written.} $text] [regexp {## Designed paths} $text] [regexp {## Repaired netlists} $text]
} -result {1 0 0}

cleanupTests
