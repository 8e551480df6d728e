source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch simulation]
set corner_names {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44}
set tables {}
foreach corner $corner_names {
    foreach cell $first_cells {
        dict set tables $corner $cell [run_job [file join $folder $corner] $cell [dict create corner $corner]]
    }
}
set model_file [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# The second deck: the same devices written flat, loaded through .lib. Its
# pin currents are the terminal sums of its own devices' operating points,
# the figure that the job holds its cut sums to.
proc flat_kapwr {} {
    set deck [string map [list @model_file@ $::model_file] [read_text [file join $::cases_folder clkinvkapwr_4_flat.sp]]]
    set path [file join $::folder flat.sp]
    write_text $path $deck
    set output [run_ngspice $path]
    set devices {}
    set measured {}
    foreach {name drain gate source} {
        xp0 kapwr a y xp1 y a kapwr xp5 kapwr a y xp7 y a kapwr xp8 y a kapwr xp9 kapwr a y
        xn2 vgnd a y xn3 y a vgnd xn4 vgnd a y xn6 y a vgnd
    } {
        set model [expr {[string index $name 1] eq "p" ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__nfet_01v8"}]
        set bulk [expr {[string index $name 1] eq "p" ? "vpb" : "vnb"}]
        lappend devices [dict create name $name model $model drain $drain gate $gate source $source bulk $bulk]
        foreach quantity [galeak::terminals quantities] {
            if {![regexp -line "^@m\\.$name\\.m$model\\\[$quantity\\\] = (\\S+)$" $output - value]} {
                error "flat deck printed no $quantity of $name"
            }
            dict set measured $name $quantity $value
        }
    }
    set currents [galeak::terminals pins $devices $measured {kapwr vpwr vpb}]
    return [dict create P_KAPWR [expr {1.8 * [dict get $currents kapwr]}] \
        P_VPWR [expr {1.8 * ([dict get $currents vpwr] + [dict get $currents vpb])}]]
}
set flat [flat_kapwr]

test simulation-1.1 {clkinvkapwr_4 !A: the KAPWR power equals a flat deck of the same devices within 1 %} -body {
    set row [row_of [dict get $tables tt_025C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_4] !A]
    expr {[relative [dict get $row P_KAPWR] [dict get $flat P_KAPWR]] < 0.01}
} -result 1

test simulation-1.2 {clkinvkapwr_4 !A: the VPWR power equals a flat deck of the same devices within 1 %} -body {
    set row [row_of [dict get $tables tt_025C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_4] !A]
    list [format %.4g [dict get $row P_VPWR]] [format %.4g [dict get $flat P_VPWR]] \
        [expr {[relative [dict get $row P_VPWR] [dict get $flat P_VPWR]] < 0.01}]
} -match glob -result {* * 1}

# the state of largest total per cell
proc largest {rows} {
    set best [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row P_total] > [dict get $best P_total]} { set best $row }
    }
    return $best
}

# The largest relative move of a power written above the floor. A power
# whose current is under the writer's floor is written as 0 and is not held.
proc moved {corner cell settings} {
    set base [largest [dict get $::tables $corner $cell]]
    set rows [run_job [file join $::folder $corner [join $settings _]] $cell \
        [dict create corner $corner settings $settings]]
    set row [row_of $rows [dict get $base state]]
    set vdd [dict get [galeak::kit corner [file join $::project_root corners] $corner] vdd]
    set worst 0.0
    dict for {name value} $base {
        if {[string match P_* $name] && abs($value) / $vdd >= $::galeak::writer::floor} {
            set worst [expr {max($worst, [relative $value [dict get $row $name]])}]
        }
    }
    return $worst
}

set number 0
foreach corner $corner_names {
    foreach cell $first_cells {
        foreach settings {{gmin 1e-19} {abstol 1e-17} {reltol 1e-7} {vntol 1e-13}} {
            incr number
            test simulation-2.$number "$cell at $corner: [lindex $settings 0] tenfold tighter moves each power under 0.1 %" -body {
                set worst [moved $corner $cell $settings]
                expr {$worst < 0.001 ? "under" : "moved [format %.3g%% [expr {100 * $worst}]]"}
            } -result under
        }
    }
}

set number 0
foreach corner $corner_names {
    incr number
    test simulation-3.$number "no job log at $corner has a fallback line" -body {
        set found {}
        foreach cell $first_cells {
            set path [file join $folder $corner $cell leakage.log]
            if {[catch {galeak::log converged [read_text $path] $path} message options]} {
                set code [dict get $options -errorcode]
                if {[lrange $code 0 2] ne {GALEAK LOG FALLBACK}} {
                    throw $code $message
                }
                lappend found "$cell: [lindex $code 3]"
            }
        }
        set found
    } -result {}
}

set number 0
foreach corner $corner_names {
    set process [dict get [galeak::kit corner [file join $project_root corners] $corner] process]
    foreach cell $first_cells {
        incr number
        test simulation-4.$number "$cell at $corner: every state's currents through .lib equal those through the section's includes" -body {
            set rows [run_job [file join $folder lib $corner] $cell [dict create corner $corner \
                models [dict create file $model_file lines [list ".lib $model_file $process"]]]]
            set worst 0.0
            foreach row $rows {
                set base [row_of [dict get $tables $corner $cell] [dict get $row state]]
                dict for {name value} $row {
                    if {[string match I_* $name] && abs($value) >= 1e-16} {
                        set worst [expr {max($worst, [relative $value [dict get $base $name]])}]
                    }
                }
            }
            expr {$worst < 1e-6 ? "equal" : "differ by [format %.3g $worst]"}
        } -result equal
    }
}

set number 0
foreach corner $corner_names {
    incr number
    set vdd [dict get [galeak::kit corner [file join $project_root corners] $corner] vdd]
    test simulation-5.$number "the latch's six states show their stored values at the output at $corner" -body {
        set result {}
        foreach row [dict get $tables $corner sky130_fd_sc_hd__lpflow_inputisolatch_1] {
            set when [dict get $row state]
            set stored [expr {[string match *&Q $when] || $when eq "D&SLEEP_B"}]
            lappend result $when [expr {abs([dict get $row V_Q] - $vdd * $stored) < 0.01}]
        }
        set result
    } -result {!D&!SLEEP_B&!Q 1 !D&!SLEEP_B&Q 1 !D&SLEEP_B 1 D&!SLEEP_B&!Q 1 D&!SLEEP_B&Q 1 D&SLEEP_B 1}
}

# The case holds that the BSIM4 model check of isobufsrc_8 at ff writes
# bsim4v5.out into the job's folder. The kit's spinit sets ng_nomodcheck,
# so ngspice writes none, and the case stands in signoff/pending.
test simulation-6.1 {a job run from another working directory leaves nothing there outside its build folder} -body {
    set folder [scratch elsewhere]
    set caller [pwd]
    cd $folder
    set result [run_galeak $env(PDK_ROOT) characterise ff_100C_1v95 sky130_fd_sc_hd__lpflow_isobufsrc_8 -build build]
    cd $caller
    set found [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $folder * .*] {^\.\.?$}]
    set job [file join $folder build ff_100C_1v95 sky130_fd_sc_hd__lpflow_isobufsrc_8]
    list [lindex $result 0] [lsort $found] [file exists [file join $job states.csv]] [file exists [file join $job bsim4v5.out]]
} -result {0 build 1 1}

cleanupTests
