source [file join [file dirname [file normalize [info script]]] common.tcl]

# the expected states of the committed isobufsrc_1 log
proc isobufsrc_expected {} {
    set currents {i(v_a_0) i(v_sleep_0) i(v_vgnd_0) i(v_vnb_0) i(v_vpb_0) i(v_vpwr_0)}
    set result {}
    foreach step {0 1 2 3} when {!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP} level {0 0 1 0} {
        lappend result [dict create instance 0 step $step when $when currents $currents outputs [list v(x_0) $level]]
    }
    return $result
}

proc check_case {name expected} {
    set path [file join $::cases_folder $name]
    return [galeak::log check [galeak::log parse [read_text $path] $path] $expected 1.8 $path]
}

proc one_state {step when level} {
    return [list [dict create instance 0 step $step when $when \
        currents {i(v_vpwr_0) i(v_vgnd_0)} outputs [list v(y_0) $level]]]
}

proc sum_state {step} {
    return [list [dict create instance 0 step $step when A \
        currents {i(v_a_0) i(v_vpwr_0) i(v_vgnd_0)} outputs {v(y_0) 0}]]
}

test log-1.1 {a converged log passes and gives every state} -body {
    set results [check_case converged.log [isobufsrc_expected]]
    list [llength $results] [dict get [lindex $results 2] currents i(v_vpwr_0)] [dict get [lindex $results 2] levels v(x_0)]
} -result {4 -2.48753274923e-13 1.799999997947e+00}

test log-1.2 {a log that fell back to a transient op fails} -body {
    check_case transient_op.log [isobufsrc_expected]
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -match glob -result {*ngspice fell back*}

test log-1.3 {a log with only a transient op line fails} -body {
    set text [string map {"Warning: Dynamic gmin stepping failed" "" "Warning: True gmin stepping failed" "" "Warning: source stepping failed" ""} [read_text [file join $cases_folder transient_op.log]]]
    galeak::log parse $text transient_op.log
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {Transient op}} -match glob -result {*Transient op started*}

test log-1.4 {a log with a too small time step fails} -body {
    check_case timestep.log [isobufsrc_expected]
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {Timestep too small}} -match glob -result {*timestep.log:*}

# The hdll isobufsrc_16 job at tt with gmin, abstol and reltol each ten
# times under the job's defaults. Its first op logs a dynamic gmin failure
# at line 11 and a true gmin completion at line 13; its state lines are at
# 16, 103, 188 and 273, and its ops begin at 7, 96, 183 and 268.
proc stepping_lines {} {
    return [split [read_text [file join $::cases_folder stepping_completed.log]] "\n"]
}

# the real log with its line 13 moved to just after line after, or cut
proc stepping_moved {after} {
    set lines [stepping_lines]
    set completion [lindex $lines 12]
    if {$completion ne "Note: True gmin stepping completed"} {
        error "line 13 of stepping_completed.log is \"$completion\""
    }
    if {$after ne ""} {
        set lines [linsert $lines $after $completion]
    }
    return [join [lreplace $lines 12 12] "\n"]
}

test log-1.5 {a stepping failure that a later method completes in its op passes and gives every state} -body {
    set results [check_case stepping_completed.log [isobufsrc_expected]]
    list [llength $results] [dict get [lindex $results 0] currents i(v_vpwr_0)] [dict get [lindex $results 2] levels v(x_0)]
} -result {4 -3.45362627385e-13 1.799999999092e+00}

# The tenfold jobs of the nine hdll cells and their hd twins at the three
# corners gave no log with a stepping failure that neither a completion
# nor a transient op follows, so this one is the real log with its
# completion line cut.
test log-1.6 {a stepping failure that no method completes fails} -body {
    galeak::log parse [stepping_moved {}] stepping_completed.log
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -result {stepping_completed.log:11: ngspice fell back ("Warning: Dynamic gmin stepping failed") and no stepping method completed before line 15 ("galeak state 0 0 !A&!SLEEP")}

# the next five cases move the real log's completion line
test log-1.7 {a completion on the line before the state's results excuses the failure} -body {
    dict size [galeak::log parse [stepping_moved 15] stepping_completed.log]
} -result 4

test log-1.8 {a completion on the line after the state's results begin does not} -body {
    galeak::log parse [stepping_moved 16] stepping_completed.log
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -match glob -result {*:11: * before line 15 ("galeak state 0 0 !A&!SLEEP")}

test log-1.9 {a completion in the next state's op does not excuse a failure in an earlier one} -body {
    galeak::log parse [stepping_moved 99] stepping_completed.log
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -match glob -result {*:11: * before line 15 ("galeak state 0 0 !A&!SLEEP")}

# without state lines the next op's first line ends the failed op
proc stateless {text} {
    join [lsearch -all -inline -not -glob [split $text "\n"] {galeak state *}] "\n"
}

test log-1.10 {a completion on the line before the next op begins excuses the failure} -body {
    galeak::log converged [stateless [stepping_moved 95]] stateless.log
} -result {}

test log-1.11 {a completion on the line after the next op begins does not} -body {
    galeak::log converged [stateless [stepping_moved 96]] stateless.log
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -result {stateless.log:11: ngspice fell back ("Warning: Dynamic gmin stepping failed") and no stepping method completed before line 94 ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000")}

test log-1.12 {a log cut after a stepping failure fails} -body {
    galeak::log parse [join [lrange [stepping_lines] 0 10] "\n"] stepping_completed.log
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -match glob -result {*:11: * before the end of the log}

test log-1.13 {a garbled completion line does not excuse a failure} -body {
    set text [string map {"True gmin stepping completed" "True gmin stepping complete"} [read_text [file join $cases_folder stepping_completed.log]]]
    galeak::log parse $text stepping_completed.log
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -match glob -result {*:11: * before line 16 *}

test log-1.14 {a log cut after the completion fails on its first state's values} -body {
    set path [file join $cases_folder stepping_completed.log]
    set text [join [lrange [stepping_lines] 0 15] "\n"]
    galeak::log check [galeak::log parse $text $path] [isobufsrc_expected] 1.8 $path
} -returnCodes error -errorCode {GALEAK LOG MISSING i(v_a_0)} -match glob -result {*state !A&!SLEEP: no value for i(v_a_0)}

test log-2.1 {a missing value fails and names it} -body {
    check_case missing_value.log [isobufsrc_expected]
} -returnCodes error -errorCode {GALEAK LOG MISSING v(x_0)} -match glob -result {*state A&!SLEEP: no value for v(x_0)}

test log-2.2 {a nan value fails} -body {
    check_case nan_value.log [isobufsrc_expected]
} -returnCodes error -errorCode {GALEAK LOG VALUE i(v_vpwr_0)} -match glob -result {*"nan", not a finite number}

test log-2.3 {a state missing from the log fails} -body {
    set expected [isobufsrc_expected]
    lappend expected [dict create instance 0 step 4 when A currents {} outputs {}]
    check_case converged.log $expected
} -returnCodes error -errorCode {GALEAK LOG MISSING A} -result "[file join $cases_folder converged.log]: no results for state A"

test log-2.4 {a state whose when differs from the deck's fails} -body {
    set expected [isobufsrc_expected]
    check_case converged.log [lreplace $expected 0 0 [dict replace [lindex $expected 0] when A&SLEEP]]
} -returnCodes error -errorCode {GALEAK LOG MISSING A&SLEEP} -match glob -result {*expected A&SLEEP}

test log-3.1 {a current sum of 9e-15 A passes} -body {
    set result [lindex [check_case sum_limits.log [sum_state 0]] 0]
    format %.3g [dict get $result sum]
} -result 9e-15

test log-3.2 {a current sum of 1.1e-14 A fails} -body {
    check_case sum_limits.log [sum_state 1]
} -returnCodes error -errorCode {GALEAK LOG SUM A} -match glob -result {*sum to 1.1e-14 A, more than 1e-14 A}

test log-3.3 {a sum of 0.9 % of the largest current passes} -body {
    set result [lindex [check_case sum_limits.log [sum_state 2]] 0]
    format %.3g [dict get $result sum]
} -result 9e-16

test log-3.4 {a sum of 1.1 % of the largest current fails} -body {
    check_case sum_limits.log [sum_state 3]
} -returnCodes error -errorCode {GALEAK LOG SUM A} -match glob -result {*more than 1.0 % of the largest*}

test log-3.5 {a negative sum past the absolute limit fails} -body {
    check_case sum_limits.log [sum_state 4]
} -returnCodes error -errorCode {GALEAK LOG SUM A} -match glob -result {*sum to -1.1e-14 A, more than 1e-14 A}

test log-3.6 {a negative sum past the relative limit fails} -body {
    check_case sum_limits.log [sum_state 5]
} -returnCodes error -errorCode {GALEAK LOG SUM A} -match glob -result {*sum to -1.1e-15 A, more than 1.0 % of the largest*}

test log-3.7 {a log with one current's sign flipped fails} -body {
    check_case sign_flipped.log [isobufsrc_expected]
} -returnCodes error -errorCode {GALEAK LOG SUM A&!SLEEP} -match glob -result {*sum to 4.52e-12 A*}

test log-3.8 {a state whose largest current is 0.99e-16 A is kept under the resolution} -body {
    set result [lindex [check_case resolution_limits.log [sum_state 0]] 0]
    list [dict get $result under] [format %.3g [dict get $result largest]]
} -result {1 9.9e-17}

test log-3.9 {a state whose largest current is 1.01e-16 A and whose currents sum to 0 passes the current-sum rule} -body {
    set result [lindex [check_case resolution_limits.log [sum_state 1]] 0]
    list [dict get $result under] [format %.3g [dict get $result sum]] [dict get $result currents i(v_vpwr_0)]
} -result {0 0 -1.010000000000e-16}

test log-3.10 {a state under the resolution is not judged by the current-sum rule} -body {
    set result [lindex [check_case resolution_limits.log [sum_state 2]] 0]
    list [dict get $result under] [format %.3g [dict get $result sum]]
} -result {1 -9e-17}

test log-3.11 {a state whose largest current is 1.01e-16 A is judged by the current-sum rule and fails it} -body {
    check_case resolution_limits.log [sum_state 3]
} -returnCodes error -errorCode {GALEAK LOG SUM A} -match glob -result {*source currents sum to -9.2e-17 A, more than 1.0 % of the largest, 1.01e-16 A}

test log-3.12 {a garbled current of a state under the resolution fails} -body {
    check_case resolution_limits.log [sum_state 4]
} -returnCodes error -errorCode {GALEAK LOG VALUE i(v_vgnd_0)} -match glob -result {*i(v_vgnd_0) is "nan", not a finite number}

test log-4.1 {an output 9 % of VDD above 0 V passes} -body {
    dict get [lindex [check_case levels.log [one_state 0 A 0]] 0] levels v(y_0)
} -result 0.162

test log-4.2 {an output 11 % of VDD above 0 V fails} -body {
    check_case levels.log [one_state 1 A 0]
} -returnCodes error -errorCode {GALEAK LOG LEVEL A v(y_0)} -match glob -result {*v(y_0) is 0.198 V, more than 10.0 % of VDD from 0 V}

test log-4.3 {an output 9 % of VDD below VDD passes} -body {
    dict get [lindex [check_case levels.log [one_state 2 !A 1]] 0] levels v(y_0)
} -result 1.638

test log-4.4 {an output 11 % of VDD below VDD fails} -body {
    check_case levels.log [one_state 3 !A 1]
} -returnCodes error -errorCode {GALEAK LOG LEVEL !A v(y_0)} -match glob -result {*v(y_0) is 1.602 V, more than 10.0 % of VDD from 1.8 V}

test log-4.5 {an output at the wrong rail fails} -body {
    check_case levels.log [one_state 0 A 1]
} -returnCodes error -errorCode {GALEAK LOG LEVEL A v(y_0)} -match glob -result {*from 1.8 V}

test log-5.1 {a branch current 4.7 % under its current through the cut passes} -body {
    format %.3g [galeak::log agree A VPB 1.0e-12 1.049e-12 test]
} -result 4.9e-14

test log-5.2 {a branch current 5.7 % under its current through the cut fails} -body {
    galeak::log agree A VPB 1.0e-12 1.06e-12 test
} -returnCodes error -errorCode {GALEAK LOG AGREE A VPB} -match glob -result {test: state A: VPB draws 1e-12 A by its source and 1.06e-12 A through its cut, 6e-14 A apart, more than 5.3e-14 A}

test log-5.3 {a branch current 5.7 % over its current through the cut fails} -body {
    galeak::log agree A VPB 1.06e-12 1.0e-12 test
} -returnCodes error -errorCode {GALEAK LOG AGREE A VPB} -match glob -result {*6e-14 A apart, more than 5.3e-14 A}

test log-5.4 {currents 9e-15 A apart pass under the 1e-14 A term} -body {
    format %.3g [galeak::log agree A VPWR 2e-15 1.1e-14 test]
} -result 9e-15

test log-5.5 {currents 1.1e-14 A apart fail in either order} -body {
    list [catch {galeak::log agree A VPWR 0.0 1.1e-14 test}] [catch {galeak::log agree A VPWR 1.1e-14 0.0 test}]
} -result {1 1}

test log-5.6 {a garbled current fails the agreement} -body {
    galeak::log agree A VPWR 1.2.3 1e-12 test
} -returnCodes error -errorCode {GALEAK LOG VALUE VPWR} -match glob -result {*"1.2.3" is not a finite number}

# the device lines of the isobufsrc_1 job at tt
proc device_expected {} {
    set description [describe_kit_cell lpflow_isobufsrc_1]
    set states [galeak::states enumerate $description]
    set groups [galeak::characterise groups $description $states [galeak::characterise switch_states $description $states]]
    set switched [galeak::characterise switch_states $description $states]
    return [list $description $groups [galeak::characterise expected $description $groups] $switched]
}

proc device_check {text} {
    lassign [device_expected] description groups expected
    return [galeak::log check [galeak::log parse $text devices.log] $expected 1.8 devices.log]
}

test log-5.7 {a log with every device line passes and gives each device's quantities} -body {
    set results [device_check [read_text [file join $cases_folder devices.log]]]
    dict get [lindex $results 3] devices X0 igidl
} -result 2.248617355371e-12

test log-5.8 {a log without one device line fails and names it} -body {
    set text [read_text [file join $cases_folder devices.log]]
    regsub {\n@m\.x0\.x3\.msky130_fd_pr__nfet_01v8\[ibs\] = [^\n]*} $text {} text
    device_check $text
} -returnCodes error -errorCode {GALEAK LOG MISSING {@m.x0.x3.msky130_fd_pr__nfet_01v8\[ibs\]}} -match glob -result {*state !A&!SLEEP: no value for @m.x0.x3.msky130_fd_pr__nfet_01v8\[ibs\]}

test log-5.9 {a log with a garbled device value fails} -body {
    set text [read_text [file join $cases_folder devices.log]]
    regsub {(\n@m\.x0\.x0\.msky130_fd_pr__pfet_01v8_hvt\[igidl\] = )[^\n]*} $text {\1-nan} text
    device_check $text
} -returnCodes error -errorCode {GALEAK LOG VALUE {@m.x0.x0.msky130_fd_pr__pfet_01v8_hvt\[igidl\]}} -match glob -result {*"-nan", not a finite number}

test log-5.10 {every state whose branch current misses its cut sum is listed with what it measured} -body {
    lassign [device_expected] description groups expected switched
    set results [galeak::log check [galeak::log parse [read_text [file join $cases_folder devices.log]] devices.log] $expected 1.8 devices.log]
    set changed {}
    foreach result $results {
        if {[dict get $result when] in {!A&SLEEP A&SLEEP}} {
            foreach name [dict keys [dict get $result currents] i(v_vpb_*)] {
                dict set result currents $name [expr {1.2 * [dict get $result currents $name]}]
            }
        }
        lappend changed $result
    }
    galeak::characterise summed $description $switched $changed devices.log
} -returnCodes error -errorCode {GALEAK LOG AGREE} -match regexp -result {^devices.log: state !A&SLEEP: VPB draws 1.815e-12 A by its source and 1.513e-12 A through its cut, [^\n]*\ndevices.log: state A&SLEEP: VPB draws 2.821e-12 A by its source and 2.351e-12 A through its cut, [^\n]*$}

test log-5.11 {the cut sums of the committed log agree with its branch currents and terminal sums} -body {
    lassign [device_expected] description groups expected switched
    set results [galeak::log check [galeak::log parse [read_text [file join $cases_folder devices.log]] devices.log] $expected 1.8 devices.log]
    set checked [galeak::characterise summed $description $switched $results devices.log]
    format %.6g [dict get [lindex $checked 3] drawn VPB]
} -result 2.35065e-12

test log-6.1 {a terminal sum 0.099 % off its cut sum passes under the 0.1 % term, in either order} -body {
    list [format %.3g [galeak::log cut A VPWR 1e-11 1.00099e-11 test]] [format %.3g [galeak::log cut A VPWR 1.00099e-11 1e-11 test]]
} -result {9.9e-15 9.9e-15}

test log-6.2 {a terminal sum 0.102 % under its cut sum fails} -body {
    galeak::log cut A VPWR 1e-11 1.00102e-11 test
} -returnCodes error -errorCode {GALEAK LOG CUT A VPWR} -result {test: state A: VPWR draws 1e-11 A summed over its device terminals and 1.00102e-11 A through its cut, 1.02e-14 A apart, more than 1e-14 A}

test log-6.3 {a terminal sum 0.102 % over its cut sum fails} -body {
    galeak::log cut A VPWR 1.00102e-11 1e-11 test
} -returnCodes error -errorCode {GALEAK LOG CUT A VPWR} -match glob -result {*1.02e-14 A apart, more than 1e-14 A}

test log-6.4 {currents 9e-16 A apart pass under the 1e-15 A term, in either order} -body {
    list [format %.3g [galeak::log cut A VPB 2e-16 1.1e-15 test]] [format %.3g [galeak::log cut A VPB 1.1e-15 2e-16 test]]
} -result {9e-16 9e-16}

test log-6.5 {currents 1.1e-15 A apart fail in either order} -body {
    list [catch {galeak::log cut A VPB 0.0 1.1e-15 test}] [catch {galeak::log cut A VPB 1.1e-15 0.0 test}]
} -result {1 1}

test log-6.6 {a garbled cut sum fails} -body {
    galeak::log cut A VPB 1e-12 1e-12x test
} -returnCodes error -errorCode {GALEAK LOG VALUE VPB} -match glob -result {*"1e-12x" is not a finite number}

test log-6.7 {a missing terminal sum fails} -body {
    galeak::log cut A VPB {} 1e-12 test
} -returnCodes error -errorCode {GALEAK LOG VALUE VPB} -match glob -result {*current "" is not a finite number}

# An on channel's current lies inside its pin's region, so a change to it
# moves the terminal sum and leaves the cut sum as it was.
test log-6.8 {a state whose terminal sum misses its cut sum is listed with both currents} -body {
    lassign [device_expected] description groups expected switched
    set results [galeak::log check [galeak::log parse [read_text [file join $cases_folder devices.log]] devices.log] $expected 1.8 devices.log]
    foreach item $switched {
        if {[dict get $item when] ne "A&SLEEP"} { continue }
        foreach device [dict get $description devices] {
            if {[dict get $device name] in [dict get $item on] && "VGND" in [list [dict get $device drain] [dict get $device source]]} {
                set moved [dict get $device name]
                break
            }
        }
    }
    set changed [lmap result $results {
        if {[dict get $result when] eq "A&SLEEP"} {
            dict set result devices $moved id [expr {[dict get $result devices $moved id] + 1e-14}]
        }
        set result
    }]
    galeak::characterise summed $description $switched $changed devices.log
} -returnCodes error -errorCode {GALEAK LOG AGREE} -match regexp -result {^devices.log: state A&SLEEP: VGND draws -2.36623e-12 A summed over its device terminals and -2.35623e-12 A through its cut, 1e-14 A apart, more than 2.37e-15 A$}

# The committed log with every current of the state A&SLEEP times factor,
# its node voltages and vds kept, through the job's rules. change adds a
# current to one quantity of one device, as {device quantity added}.
proc scaled_state {factor {change {}}} {
    lassign [device_expected] description groups expected switched
    set blocks [galeak::log parse [read_text [file join $::cases_folder devices.log]] devices.log]
    set key {0 3}
    set values [dict get $blocks $key values]
    dict for {name value} $values {
        if {![string match v(* $name] && ![string match {*\[vds\]} $name]} {
            dict set values $name [expr {$factor * $value}]
        }
    }
    if {[llength $change]} {
        lassign $change name quantity added
        foreach device [dict get $description devices] {
            if {[dict get $device name] eq $name} {
                set vector [galeak::terminals vector 0 $device $quantity]
                dict set values $vector [expr {[dict get $values $vector] + $added}]
            }
        }
    }
    dict set blocks $key values $values
    set results [galeak::log check $blocks $expected 1.8 devices.log]
    set checked [galeak::characterise summed $description $switched $results devices.log]
    return [list $description [galeak::states enumerate $description] $groups $checked]
}

test log-7.1 {a state whose sources all lie under 1e-16 A is written as 0 on every pin and marked} -body {
    lassign [scaled_state 1e-5] description states groups checked
    set rows [galeak::characterise tabulate $description $states $groups $checked 1.8]
    set row [lindex $rows [expr {1 + [lsearch -exact [lmap state $states {dict get $state when}] A&SLEEP]}]]
    list [lindex [lindex $rows 0] end] [lrange $row 1 end-2] [lindex $row end] \
        [format %.4g [dict get [lindex $checked 3] cut VPB]]
} -result {note {0 0 0 0 0 0 0} {under resolution} 2.351e-17}

test log-7.2 {the same state at 1e-4 of its currents is judged by the current-sum rule and written} -body {
    lassign [scaled_state 1e-4] description states groups checked
    list [dict get [lindex $checked 3] under] [format %.4g [dict get [lindex $checked 3] drawn VPB]]
} -result {0 2.351e-16}

# X0 is a PMOS on VPB. ibd flows from the bulk into the drain and is
# stamped times -1, so adding to it takes as much from VPB's terminal sum
# and brings it to the cut of the region that holds the drain, VGND's in
# this state, whose cut is checked first.
test log-7.3 {under the resolution, a junction current that takes VGND's cut sum to -1.01e-16 A fails the state} -body {
    set before [dict get [lindex [scaled_state 1e-5] 3 3] terminal VPB]
    scaled_state 1e-5 [list X0 ibd [expr {$before - 1.01e-16}]]
} -returnCodes error -errorCode {GALEAK LOG RESOLUTION A&SLEEP VGND} -match glob -result {*but VGND draws -1.01e-16 A summed over its cut, not under it}

test log-7.4 {the same junction current at 0.99e-16 A passes, with VPB's terminal sum at 0.99e-16 A} -body {
    set before [dict get [lindex [scaled_state 1e-5] 3 3] terminal VPB]
    set checked [lindex [scaled_state 1e-5 [list X0 ibd [expr {$before - 0.99e-16}]]] 3]
    list [dict get [lindex $checked 3] under] [format %.3g [dict get [lindex $checked 3] terminal VPB]] \
        [format %.3g [dict get [lindex $checked 3] cut VGND]]
} -result {1 9.9e-17 -9.91e-17}

test log-7.5 {a terminal or cut sum under the resolution passes at 0.99e-16 A and fails at 1.01e-16 A of either sign} -body {
    set result {}
    foreach current {9.9e-17 -9.9e-17 1.01e-16 -1.01e-16} {
        lappend result [catch {galeak::log resolved A VPB "through its cut" $current test}]
    }
    set result
} -result {0 0 1 1}

test log-7.6 {a garbled terminal sum under the resolution fails} -body {
    galeak::log resolved A VPB "summed over its device terminals" 1e-17x test
} -returnCodes error -errorCode {GALEAK LOG VALUE VPB} -match glob -result {*current "1e-17x" is not a finite number}

cleanupTests
