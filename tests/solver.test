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
    -match glob -result {*state !A: KAPWR draws 1.83735e-14 A summed over its device terminals and 2.00028e-14 A through its cut*}

test solver-1.3 {the rerun of the unchanged deck passes, so only the option decides} -body {
    rerun_without [file join $folder $kapwr] numdgt same_options
} -result passes

set decap sky130_fd_sc_hd__lpflow_decapkapwr_3
set decap_rows [run_job $folder $decap]

test solver-2.1 {decapkapwr_3 at tt is measured, its one state written as 0 on every pin and marked under resolution} -body {
    set row [lindex $decap_rows 0]
    list [read_text [file join $folder $decap outcome.txt]] [dict get $row note] \
        [lsort -unique [lmap name [dict keys $row I_*] {dict get $row $name}]] [dict get $row P_total]
} -result [list "measured\n" {under resolution} 0 0]

test solver-2.2 {every source current of the decap's job lies under 1e-16 A} -body {
    set log [file join $folder $decap leakage.log]
    set block [lindex [dict values [galeak::log parse [read_text $log] $log]] 0]
    set over {}
    set count 0
    dict for {name value} [dict get $block values] {
        if {![string match i(* $name]} { continue }
        incr count
        if {abs($value) >= 1e-16} { lappend over $name $value }
    }
    list $count $over
} -result {7 {}}

# The second deck gives each terminal of the two devices a source of its
# own, with no subcircuit and none of galeak's code.
test solver-2.3 {the decap's two devices written flat draw under 1e-16 A at every terminal, as the written 0 says} -body {
    set deck [string map [list @model_file@ [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]] \
        [read_text [file join $cases_folder decapkapwr_3_flat.sp]]]
    write_text [file join $folder decap_flat.sp] $deck
    set output [run_ngspice [file join $folder decap_flat.sp]]
    set count 0
    set over {}
    foreach line [split $output "\n"] {
        if {[regexp {^(i\(\S+\)|@m\S+) = (\S+)$} $line - name value]} {
            incr count
            if {![finite $value] || abs($value) >= 1e-16} { lappend over $name $value }
        }
    }
    list $count $over
} -result {20 {}}

set x16 sky130_fd_sc_hd__lpflow_clkinvkapwr_16
set x16_rows [run_job $folder $x16 [dict create corner ss_n40C_1v44]]

test solver-3.1 {clkinvkapwr_16 at ss_n40C_1v44 is measured with a body source per device} -body {
    list [read_text [file join $folder $x16 outcome.txt]] [format %.6g [dict get [row_of $x16_rows !A] I_KAPWR]] \
        [dict get [row_of $x16_rows !A] note]
} -result [list "measured\n" 1.60025e-13 {}]

# The same state with every body on its pin's one source, as the job ran
# it before the body sources, judged by the job's own rules.
test solver-3.2 {clkinvkapwr_16 !A at ss_n40C_1v44 with one VPB source is refused by the current-sum rule} -body {
    set spice [dict get [galeak::kit paths sky130_fd_sc_hd ss_n40C_1v44] spice]
    set models [galeak::kit model_section [dict get [galeak::kit paths sky130_fd_sc_hd ss_n40C_1v44] models] ss]
    set deck [fill [read_text [file join $cases_folder clkinvkapwr_16_one_body_source.sp]] \
        [list @models@ [join $models "\n"] @netlist@ $spice]]
    set path [file join $folder one_body_source.sp]
    write_text $path $deck
    run_ngspice $path -o [file join $folder one_body_source.log]
    set log [file join $folder one_body_source.log]
    galeak::log converged [read_text $log] $log
    galeak::log check [galeak::log parse [read_text $log] $log] \
        [list [dict create instance 0 step 0 when !A outputs {v(y_0) 1} \
            currents {i(v_a_0) i(v_kapwr_0) i(v_vgnd_0) i(v_vnb_0) i(v_vpb_0) i(v_vpwr_0)}]] 1.44 $log
} -returnCodes error -errorCode {GALEAK LOG SUM !A} -match glob -result {*state !A: source currents sum to -4.19e-15 A, more than 1.0 % of the largest, 1.6e-13 A}

# the largest relative move of a power of clkinvkapwr_16 written above the floor
proc x16_moved {settings} {
    set rows [run_job [file join $::folder tight [join $settings _]] $::x16 [dict create corner ss_n40C_1v44 settings $settings]]
    set worst 0.0
    foreach base $::x16_rows {
        set row [row_of $rows [dict get $base state]]
        dict for {name value} $base {
            if {[string match P_* $name] && abs($value) / 1.44 >= $::galeak::writer::floor} {
                set worst [expr {max($worst, [relative $value [dict get $row $name]])}]
            }
        }
    }
    return $worst
}

set number 2
foreach settings {{gmin 1e-19} {abstol 1e-17} {reltol 1e-7} {vntol 1e-13}} {
    incr number
    test solver-3.$number "clkinvkapwr_16 at ss_n40C_1v44: [lindex $settings 0] tenfold tighter moves each written power under 0.1 %" -body {
        set worst [x16_moved $settings]
        expr {$worst < 0.001 ? "under" : "moved [format %.3g%% [expr {100 * $worst}]]"}
    } -result under
}

# The junction view's deck of the latch's extraction at tt, as make wrote
# it, run again in a folder of its own with or without its itl1 option.
# Its third op moves instance 0 from !D&SLEEP_B to D&!SLEEP_B&!Q.
proc held_q {name keep} {
    set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
    set source [file join $::project_root build tt_025C_1v80 $latch layout]
    set text [read_text [file join $source leakage.sp]]
    if {![regexp { itl1=\S+} $text found]} {
        error "[file join $source leakage.sp] sets no itl1"
    }
    if {!$keep} {
        set text [string map [list $found ""] $text]
    }
    set run [file join $::folder held $name]
    file delete -force $run
    write_text [file join $run leakage.sp] $text
    run_ngspice [file join $run leakage.sp] -o [file join $run leakage.log]
    set log [file join $run leakage.log]
    set blocks [galeak::log parse [read_text $log] $log]
    format %.3g [dict get $blocks {0 2} values v(q_0)]
}

test solver-4.1 {the latch's extraction at tt: the job's deck holds Q low in D&!SLEEP_B&!Q} -body {
    held_q kept 1
} -result 2.11e-09

test solver-4.2 {the same deck with itl1 removed falls to gmin stepping and loses the stored value} -body {
    held_q removed 0
} -result 1.8

test solver-4.3 {the junction view at tt measures that state and fails none} -body {
    set folder [file join $project_root build tt_025C_1v80 sky130_fd_sc_hd__lpflow_inputisolatch_1 layout]
    list [llength [split [string trim [read_text [file join $folder failed.csv]]] "\n"]] \
        [string match "*D&!SLEEP_B&!Q,*" [read_text [file join $folder states.csv]]]
} -result {1 1}

cleanupTests
