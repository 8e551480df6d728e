source [file join [file dirname [file normalize [info script]]] common.tcl]

# The numerics tests of simulation.test, for the nine hdll cells at the
# three corners: tenfold tighter tolerances, the fallback lines and the
# models through .lib.
set folder [scratch numerics]
set kit sky130_fd_sc_hdll
set corner_names {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44}
set hdll_cells [galeak::kit cells [file join $project_root cells hdll.txt]]
set model_file [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set tables {}
foreach corner $corner_names {
    foreach cell $hdll_cells {
        dict set tables $corner $cell [run_job [file join $folder $corner] $cell [dict create corner $corner kit $kit]]
    }
}

# the largest relative move of a power written above the floor, over all states
proc moved {corner cell settings} {
    set rows [run_job [file join $::folder $corner tight] $cell \
        [dict create corner $corner kit $::kit settings $settings]]
    set vdd [dict get [galeak::kit corner [file join $::project_root corners] $corner] vdd]
    set worst 0.0
    foreach base [dict get $::tables $corner $cell] {
        set row [row_of $rows [dict get $base state]]
        dict for {name value} $base {
            if {[string match P_* $name] && abs($value) / $vdd >= $::galeak::writer::floor} {
                set worst [expr {max($worst, [relative $value [dict get $row $name]])}]
            }
        }
    }
    return $worst
}

set number 0
foreach corner $corner_names {
    foreach cell $hdll_cells {
        incr number
        test numerics-1.$number "$cell at $corner: gmin, abstol, reltol and vntol each tenfold tighter move each power under 0.1 %" -body {
            set worst [moved $corner $cell {gmin 1e-19 abstol 1e-17 reltol 1e-7 vntol 1e-13}]
            expr {$worst < 0.001 ? "under" : "moved [format %.3g%% [expr {100 * $worst}]]"}
        } -result under
    }
}

set number 0
foreach corner $corner_names {
    incr number
    test numerics-2.$number "no hdll job log at $corner has a fallback that no completed method follows" -body {
        set found {}
        foreach cell $hdll_cells {
            set path [file join $folder $corner $cell leakage.log]
            if {[catch {galeak::log converged [read_text $path] $path} message options]} {
                lappend found "$cell: $message"
            }
        }
        set found
    } -result {}
}

# The model load does not depend on the cell, and a load through .lib takes
# seconds, so one cell with m above 1 stands for the nine here.
set number 0
foreach corner $corner_names {
    set process [dict get [galeak::kit corner [file join $project_root corners] $corner] process]
    foreach cell {sky130_fd_sc_hdll__isobufsrc_16} {
        incr number
        test numerics-3.$number "$cell at $corner: every current through .lib equals that through the section's includes" -body {
            set rows [run_job [file join $folder lib $corner] $cell [dict create corner $corner kit $kit \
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

cleanupTests
