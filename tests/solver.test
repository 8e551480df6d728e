source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch solver]
set kapwr sky130_fd_sc_hd__lpflow_clkinvkapwr_2

# The job's own deck run again with one option taken out, judged by the
# job's own rules up to the cut sums.
proc rerun_without {job option name} {
    lassign [galeak::characterise saved $job] description switched
    set text [read_text [file join $job leakage.sp]]
    if {![regexp " $option=\\S+" $text found]} {
        error "[file join $job leakage.sp] sets no $option"
    }
    write_text [file join $job $name.sp] [string map [list $found ""] $text]
    run_ngspice [file join $job $name.sp] -o [file join $job $name.log]
    set log [file join $job $name.log]
    set groups [galeak::characterise::groups $description [galeak::states enumerate $description] $switched]
    set results [galeak::log check [galeak::log parse [read_text $log] $log] \
        [galeak::characterise::expected $description $groups] 1.28 $log]
    galeak::characterise::summed $description $switched $results $log
    return passes
}

set kapwr_rows [run_job $folder $kapwr [dict create corner ss_n40C_1v28]]

test solver-1.1 {clkinvkapwr_2 !A at ss_n40C_1v28: the job's deck with vntol 1e-12 passes the terminal-against-cut rule} -body {
    set row [row_of $kapwr_rows !A]
    list [read_text [file join $folder $kapwr outcome.txt]] [format %.5e [dict get $row I_KAPWR]]
} -result [list "measured\n" 2.00028e-14]

test solver-1.2 {the same deck with the vntol option removed is refused by the terminal-against-cut rule} -body {
    rerun_without [file join $folder $kapwr] vntol default_vntol
} -returnCodes error -errorCode {GALEAK LOG AGREE} \
    -match glob -result {*state !A: KAPWR draws 1.83848e-14 A summed over its device terminals and 2.00028e-14 A through its cut*}

test solver-1.3 {the rerun of the unchanged deck passes, so only the option decides} -body {
    rerun_without [file join $folder $kapwr] numdgt same_options
} -result passes

test solver-2.1 {decapkapwr_3 at tt is refused by the resolution rule with its largest current named} -body {
    run_job $folder sky130_fd_sc_hd__lpflow_decapkapwr_3
} -returnCodes error -errorCode {GALEAK JOB REFUSED sky130_fd_sc_hd__lpflow_decapkapwr_3 tt_025C_1v80} \
    -match glob -result {*state (no input): the largest source current is 3.47e-17 A, under the 1e-16 A that the solver resolves}

test solver-2.2 {the refused decap's outcome gives the rule and its figure} -body {
    lindex [galeak::characterise outcome [file join $folder sky130_fd_sc_hd__lpflow_decapkapwr_3]] 0
} -result refused

cleanupTests
