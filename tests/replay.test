source [file join [file dirname [file normalize [info script]]] common.tcl]

set library_path [file join $project_root build lib tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80_galeak.lib]
set case_library [file join $cases_folder replay.lib]
set folder [scratch replay]

proc spec {term} {
    return [list [dict get $term agree] [dict get $term term]]
}

# the specification's term, {agree set-by}, in both orders
proc specification_term {written replayed voltage} {
    list [spec [lindex [galeak::bound terms $written $replayed $voltage] 0]] \
        [spec [lindex [galeak::bound terms $replayed $written $voltage] 0]]
}

test bound-2.1 {above the floor, an error just past 5 % fails and just inside passes, in both orders} -body {
    list [specification_term 100e-12 105.3e-12 1.8] [specification_term 100e-12 105.2e-12 1.8]
} -result {{{0 {5 %}} {0 {5 %}}} {{1 {5 %}} {1 {5 %}}}}

test bound-2.2 {below the 5 % level, an error just past 1 pA times V fails and just inside passes, in both orders} -body {
    list [specification_term 10e-15 [expr {10e-15 + 1.81e-12}] 1.8] \
        [specification_term 10e-15 [expr {10e-15 + 1.79e-12}] 1.8]
} -result {{{0 floor} {0 floor}} {{1 floor} {1 floor}}}

test bound-2.3 {the fixed floor is 1e-15 A times V, just past fails and just inside passes, in both orders} -body {
    lmap pair {{0 1.79e-15} {1.79e-15 0} {0 1.81e-15} {1.81e-15 0}} {
        dict get [lindex [galeak::bound terms {*}$pair 1.8] 1] agree
    }
} -result {1 1 0 0}

test bound-2.4 {an entry inside the 1 pA floor but 100 times off misses on the fixed floor} -body {
    set result [galeak::replay compare_entry 10e-15 1e-12 1.8]
    list [dict get $result pass] [lmap term [dict get $result terms] {dict get $term agree}]
} -result {0 {1 0}}

test bound-2.5 {a garbled value fails} -body {
    galeak::replay compare_entry 1e-12 nan 1.8
} -returnCodes error -result {"nan" is not a number}

test replay-1.1 {Liberty functions: inversion both ways, precedence, a space as and} -body {
    set values {A 1 B 0 C 1 SLEEP 0}
    lmap function {(A&!SLEEP) (!A) A' {A B} {B C} A+B*C {A|B&!C} A^C !(A|B) {(A ^ B) C'}} {
        galeak::replay evaluate $function $values
    }
} -result {1 0 0 0 0 1 1 0 0 0}

test replay-1.2 {a function naming a pin without a value fails} -body {
    galeak::replay evaluate (A&!SLEEP) {A 1}
} -returnCodes error -result {function "(A&!SLEEP)" names "SLEEP", which has no value}

test replay-1.3 {a garbled function fails} -body {
    list [catch {galeak::replay evaluate (A&B {A 1 B 1}} first] $first \
        [catch {galeak::replay evaluate A&&B {A 1 B 1}} second] $second
} -result {1 {function "(A&B" has an unclosed parenthesis} 1 {function "A&&B" has "&" where a pin should be}}

test replay-2.1 {a when string gives each input's level and a named output} -body {
    list [galeak::replay parse_when A&!SLEEP {A SLEEP} X] [galeak::replay parse_when !D&!SLEEP_B&Q {D SLEEP_B} Q]
} -result {{inputs {A 1 SLEEP 0} outputs {}} {inputs {D 0 SLEEP_B 0} outputs {Q 1}}}

test replay-2.2 {a garbled when fails} -body {
    lmap text {A&&SLEEP A|SLEEP (A&SLEEP) {}} {
        catch {galeak::replay parse_when $text {A SLEEP} X} message
        set message
    }
} -result {{when "A&&SLEEP" is not pins joined by &} {when "A|SLEEP" is not pins joined by &} {when "(A&SLEEP)" is not pins joined by &} {when "" is not pins joined by &}}

test replay-2.3 {an unknown pin in a when fails} -body {
    galeak::replay parse_when A&SLEEPY {A SLEEP} X
} -returnCodes error -result {when "A&SLEEPY" names "SLEEPY", which is no pin of the cell}

test replay-2.4 {a when that leaves an input unset or names one twice fails} -body {
    list [catch {galeak::replay parse_when A {A SLEEP} X} first] $first \
        [catch {galeak::replay parse_when A&!A&SLEEP {A SLEEP} X} second] $second
} -result {1 {when "A" leaves input "SLEEP" unset} 1 {when "A&!A&SLEEP" names "A" twice}}

test replay-2.5 {the empty when of a cell with no input is its one state} -body {
    list [galeak::replay parse_when {} {} {}] [galeak::replay parse_when { } {} HI]
} -result {{inputs {} outputs {}} {inputs {} outputs {}}}

# the case library with one substitution, parsed
proc case_library {{map {}}} {
    galeak::liberty parse [string map $map [read_text $::case_library]] replay.lib
}

proc case_cell {{map {}}} {
    set library [case_library $map]
    galeak::replay library_cell $library [lindex [galeak::liberty groups $library cell] 0]
}

test replay-3.1 {leakage_power_unit is read from the header in W} -body {
    lmap unit {1nW 1pW 10uW 1mW 1W} {
        galeak::replay power_unit [case_library [list {"1nW"} "\"$unit\""]]
    }
} -result {1e-9 1e-12 1e-5 0.001 1.0}

test replay-3.2 {a missing or garbled unit fails} -body {
    list [catch {galeak::replay power_unit [case_library {{leakage_power_unit : "1nW";} {}}]} first] $first \
        [catch {galeak::replay power_unit [case_library {{"1nW"} {"1nA"}}]} second] $second
} -result {1 {the library has no leakage_power_unit} 1 {leakage_power_unit "1nA" is not a power in W}}

test replay-3.3 {an unknown related_pg_pin fails, and so does a ground pin} -body {
    list [catch {case_cell {{related_pg_pin : "VPWR";} {related_pg_pin : "VDDX";}}} first] $first \
        [catch {case_cell {{related_pg_pin : "VPWR";} {related_pg_pin : "VGND";}}} second] $second
} -result {1 {sky130_fd_sc_hd__lpflow_isobufsrc_1: related_pg_pin "VDDX" is no power pin of the cell} 1 {sky130_fd_sc_hd__lpflow_isobufsrc_1: related_pg_pin "VGND" is no power pin of the cell}}

test replay-3.4 {pg pin voltages come from the voltage_map} -body {
    set cell [case_cell {{voltage_map ("VPB", 1.8000000000);} {voltage_map ("VPB", 1.7000000000);}}]
    list [dict get $cell supplies VPB voltage] [dict get $cell supplies VPWR voltage] [dict get $cell supplies VPWR bias]
} -result {1.7000000000 1.8000000000 VPB}

test replay-3.5 {a voltage_name the voltage_map does not give fails} -body {
    case_cell {{voltage_map ("VPB", 1.8000000000);} {}}
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_isobufsrc_1: pg_pin VPB has voltage_name "VPB", which the voltage_map does not give}

set decap_library [galeak::liberty read [file join $cases_folder replay_decap.lib]]
set decap [galeak::replay library_cell $decap_library [lindex [galeak::liberty groups $decap_library cell] 0]]

test replay-3.6 {a cell with no input is read with groups that have no when, and its one state has the empty when} -body {
    list [lmap entry [dict get $decap entries] {list [dict get $entry pin] [dict get $entry when]}] \
        [dict get $decap inputs] [galeak::replay states $decap]
} -result {{{KAPWR {}} {VPWR {}}} {} {{} {inputs {} kind combinational stored {} levels {}}}}

test replay-3.7 {an empty or missing when on a cell with inputs fails, naming the cell and the pin} -body {
    lmap map {{{when : "A&SLEEP";} {when : "";}} {{when : "A&SLEEP";} {}}} {
        catch {case_cell $map} message
        set message
    }
} -result {{sky130_fd_sc_hd__lpflow_isobufsrc_1: a leakage_power group of VPWR has an empty or no when, and the cell has inputs} {sky130_fd_sc_hd__lpflow_isobufsrc_1: a leakage_power group of VPWR has an empty or no when, and the cell has inputs}}

# a cell dict for the power rules, as library_cell gives it, with one
# NMOS per pg pin whose drain alone is on the pin
set kapwr_cell [dict create name kapwr inputs A outputs {Y {function (!A) power KAPWR}} latch {} supplies {
    KAPWR {type backup_power voltage 1.8 bias {}}
    VPWR {type primary_power voltage 1.8 bias VPB}
    VPB {type nwell voltage 1.8 bias {}}
    VGND {type primary_ground voltage 0 bias VNB}
    VNB {type pwell voltage 0 bias {}}}]
dict set kapwr_cell devices [lmap pin {KAPWR VPWR VPB VGND VNB} number {1 2 3 4 5} {
    dict create name X$number drain $pin gate A source n$number bulk n$number model sky130_fd_pr__nfet_01v8 type 1
}]

test replay-4.1 {the n-well current is charged to the power pin related to it, not to KAPWR} -body {
    set drawn {KAPWR 3e-13 VPWR 1e-13 VPB 2e-12 VGND -2.4e-12 VNB 0}
    list [format %.4g [galeak::replay entry_power $kapwr_cell VPWR $drawn]] \
        [format %.4g [galeak::replay entry_power $kapwr_cell KAPWR $drawn]]
} -result {3.78e-12 5.4e-13}

# Printed values of one state of the KAPWR cell, with the given changes.
# Each pin's device carries the pin's branch current as its channel
# current unless summed gives another.
proc printed {changes {summed {}}} {
    set values [dict merge {i(v1_a) 0 i(v1_kapwr) -1e-12 i(v1_vpwr) -2e-12 i(v1_vpb) 0 i(v1_vgnd) 3e-12 i(v1_vnb) 0 v(s1_y) 1.8} $changes]
    foreach device [dict get $::kapwr_cell devices] {
        set pin [dict get $device drain]
        set id [expr {-[dict get $values i(v1_[string tolower $pin])]}]
        if {[dict exists $summed $pin]} { set id [dict get $summed $pin] }
        foreach quantity {id vds ibd ibs igidl igisl isub igs igd igb igcs igcd} value [list $id 0.9 0 0 0 0 0 0 0 0 0 0] {
            dict set values [galeak::replay vector 1 $device $quantity] $value
        }
    }
    return $values
}

proc check {changes {level 1} {summed {}}} {
    set state [dict create when !A levels [dict create Y $level]]
    if {[catch {galeak::replay check_results $::kapwr_cell {A KAPWR VGND VNB VPB VPWR Y} 1 $state [printed $changes $summed]} result]} {
        return $result
    }
    return pass
}

test replay-4.2 {the current sum: just past 1e-14 A fails, just inside passes} -body {
    list [check {i(v1_vpwr) -2e-10 i(v1_vgnd) 2.01e-10 i(v1_vpb) -9.9e-15}] \
        [check {i(v1_vpwr) -2e-10 i(v1_vgnd) 2.01e-10 i(v1_vpb) -10.1e-15}]
} -result {pass {kapwr !A: the source currents sum to -1.01e-14 A against a largest of 2.01e-10 A}}

test replay-4.3 {the current sum: just past 1 % of the largest current fails, just inside passes} -body {
    set small {i(v1_kapwr) -1e-13 i(v1_vpwr) -4e-13}
    list [check [dict merge $small {i(v1_vgnd) 5.049e-13}]] [check [dict merge $small {i(v1_vgnd) 5.051e-13}]]
} -result {pass {kapwr !A: the source currents sum to 5.1e-15 A against a largest of 5.05e-13 A}}

test replay-4.4 {an output just past 10 % of VDD from its level fails, just inside passes, at either rail} -body {
    list [check {v(s1_y) 1.621}] [check {v(s1_y) 1.619}] [check {v(s1_y) 0.179} 0] [check {v(s1_y) 0.181} 0]
} -result {pass {kapwr !A: Y is 1.619 V where it should show 1} pass {kapwr !A: Y is 0.181 V where it should show 0}}

test replay-4.5 {a missing or non-finite value fails} -body {
    set values [printed {}]
    dict unset values i(v1_vpb)
    set state [dict create when !A levels {Y 1}]
    list [catch {galeak::replay check_results $kapwr_cell {A KAPWR VGND VNB VPB VPWR Y} 1 $state $values} first] $first \
        [check {v(s1_y) nan}]
} -result {1 {kapwr !A: the log has no value for i(v1_vpb)} {kapwr !A: v(s1_y) is "nan", not a finite number}}

test replay-4.6 {the committed fallback logs fail and the converged log passes} -body {
    lmap name {transient_op.log timestep.log converged.log} {
        expr {[catch {galeak::replay check_log [read_text [file join $cases_folder $name]] $name}] ? "fails" : "passes"}
    }
} -result {fails fails passes}

test replay-4.7 {the raw reader gives every voltage at the last point} -body {
    galeak::replay read_raw [file join $cases_folder write.raw]
} -result {s1_q 1.799000000000000e+00 xs1.a_476_47# 3.000000000000000e-03 m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt#body 1.800000000000000e+00}

test replay-4.8 {a raw file cut short fails} -body {
    set text [read_text [file join $cases_folder write.raw]]
    write_text [file join $folder cut.raw] [string range $text 0 end-24]
    galeak::replay read_raw [file join $folder cut.raw]
} -returnCodes error -match glob -result {*cut.raw holds no whole last point}

# stepping_recovered.log is ngspice 45's log of stepping_recovered.sp, a
# chain of 6000 level 1 inverters, where dynamic gmin stepping failed and
# true gmin stepping completed. stepping_next_analysis.log is its log of
# stepping_next_analysis.sp, whose first operating point fails every DC
# method with the transient op turned off and whose second completes
# dynamic gmin stepping.
proc stepping_log {name {map {}}} {
    set text [string map $map [read_text [file join $::cases_folder $name]]]
    if {[catch {galeak::replay check_log $text $name} message]} {
        return $message
    }
    return passes
}

test replay-4.9 {a failed DC method followed by one that completed in the same operating point passes, whichever completed} -body {
    lmap completion {{True gmin stepping completed} {Dynamic gmin stepping completed} {spice3 gmin stepping completed} {Source stepping completed}} {
        stepping_log stepping_recovered.log [list {True gmin stepping completed} $completion]
    }
} -result {passes passes passes passes}

test replay-4.10 {a completion only in the next analysis fails} -body {
    stepping_log stepping_next_analysis.log
} -result {stepping_next_analysis.log:15: Warning: Dynamic gmin stepping failed, and no DC method completed before the next analysis began at line 47}

# the recovered log with its completion taken out, moved after the
# results, or cut off after the failure
test replay-4.11 {a failed DC method with no completion before the results, or before the log ends, fails} -body {
    set completed "Note: True gmin stepping completed\n"
    set log [read_text [file join $cases_folder stepping_recovered.log]]
    list [stepping_log stepping_recovered.log [list $completed {}]] \
        [stepping_log stepping_recovered.log [list $completed {} "v(out) = 2.500000e+00\n" "v(out) = 2.500000e+00\n$completed"]] \
        [stepping_log stepping_recovered.log [list [string range $log [string first "Note: Starting true" $log] end] {}]]
} -result {{stepping_recovered.log:11: Warning: Dynamic gmin stepping failed, and no DC method completed before its results were printed at line 14} {stepping_recovered.log:11: Warning: Dynamic gmin stepping failed, and no DC method completed before its results were printed at line 14} {stepping_recovered.log:11: Warning: Dynamic gmin stepping failed, and no DC method completed before the log ended}}

test replay-4.12 {a transient op fails even after a completed DC method} -body {
    stepping_log stepping_recovered.log {{Note: True gmin stepping completed} {Note: True gmin stepping completed
Note: Transient op started}}
} -result {stepping_recovered.log:14: Note: Transient op started}

# A state's result under the resolution rule: its flag and the drawn
# VPWR and VGND currents, or the message of the rule it broke. garbled
# replaces printed values after the devices' quantities are set.
proc judged {changes {summed {}} {garbled {}}} {
    set state [dict create when !A levels [dict create Y 1]]
    set values [dict merge [printed $changes $summed] $garbled]
    if {[catch {galeak::replay check_results $::kapwr_cell {A KAPWR VGND VNB VPB VPWR Y} 1 $state $values} result]} {
        return $result
    }
    list [dict get $result under_resolution] [dict get $result drawn VPWR] [dict get $result drawn VGND]
}

# The largest source current on VGND, then on VPWR drawing, with the
# other at 0.5e-16 A and no source to balance them, so that their sum is
# far past 1 % of the largest.
proc unbalanced {largest} {
    list [dict create i(v1_kapwr) 0 i(v1_vpwr) -0.5e-16 i(v1_vgnd) $largest] \
        [dict create i(v1_kapwr) 0 i(v1_vpwr) [expr {-$largest}] i(v1_vgnd) 0.5e-16]
}

test replay-4.13 {a state whose largest source current is just under 1e-16 A is kept under resolution with its terminal sums as measured, the current-sum rule not applied, on either pin} -body {
    lmap changes [unbalanced 0.99e-16] {judged $changes}
} -result {{1 5e-17 -9.9e-17} {1 9.9e-17 -5e-17}}

test replay-4.14 {a state whose largest source current is just over 1e-16 A is judged by the current-sum rule, on either pin} -body {
    list [lmap changes [unbalanced 1.01e-16] {judged $changes}] \
        [lmap changes [unbalanced 1.01e-16] {judged [dict merge $changes [dict create i(v1_vnb) [expr {-[dict get $changes i(v1_vpwr)] - [dict get $changes i(v1_vgnd)]}]]]}]
} -result {{{kapwr !A: the source currents sum to 5.1e-17 A against a largest of 1.01e-16 A} {kapwr !A: the source currents sum to -5.1e-17 A against a largest of 1.01e-16 A}} {{0 5e-17 -1.01e-16} {0 1.01e-16 -5e-17}}}

test replay-4.15 {under resolution, a pin's terminal sum just past 1e-16 A fails, naming the pin and its sum, and just inside passes, of either sign} -body {
    set under [lindex [unbalanced 0.99e-16] 0]
    lmap summed {{VPWR 1.01e-16} {VPWR -1.01e-16} {VGND -1.01e-16} {VPWR 0.99e-16} {VGND -0.99e-16}} {
        judged $under $summed
    }
} -result {{kapwr !A: every source current lies under the 1e-16 A that the solver resolves, but the terminal currents of VPWR sum to 1.01e-16 A} {kapwr !A: every source current lies under the 1e-16 A that the solver resolves, but the terminal currents of VPWR sum to -1.01e-16 A} {kapwr !A: every source current lies under the 1e-16 A that the solver resolves, but the terminal currents of VGND sum to -1.01e-16 A} {1 9.9e-17 -9.9e-17} {1 5e-17 -9.9e-17}}

test replay-4.16 {under resolution, a garbled source current or device quantity fails, and so does an output off its level} -body {
    set under [lindex [unbalanced 0.99e-16] 0]
    list [judged $under {} {i(v1_vnb) nan}] [judged $under {} {i(v1_vpb) small}] \
        [judged $under {} {@m.xs1.x4.msky130_fd_pr__nfet_01v8[ibs] nan}] [judged [dict merge $under {v(s1_y) 1.619}]]
} -result {{kapwr !A: i(v1_vnb) is "nan", not a finite number} {kapwr !A: i(v1_vpb) is "small", not a finite number} {kapwr !A: @m.xs1.x4.msky130_fd_pr__nfet_01v8[ibs] is "nan", not a finite number} {kapwr !A: Y is 1.619 V where it should show 1}}

# the latch of the committed sample library
set sample [galeak::liberty read [file join $project_root samples sky130_fd_sc_hd__tt_025C_1v80_galeak.lib]]
set latch [galeak::replay library_cell $sample [galeak::liberty find_group $sample cell sky130_fd_sc_hd__lpflow_inputisolatch_1]]

test replay-5.1 {held states take the stored value from Q, transparent ones from D} -body {
    set states [galeak::replay states $latch]
    lmap when {D&!SLEEP_B&!Q !D&!SLEEP_B&Q D&SLEEP_B !D&SLEEP_B} {
        list [dict get $states $when kind] [dict get $states $when stored] [dict get $states $when levels]
    }
} -result {{held 0 {Q 0}} {held 1 {Q 1}} {transparent 1 {Q 1}} {transparent 0 {Q 0}}}

test replay-5.2 {a held state is written transparent, closed by SLEEP_B, then D moves} -body {
    galeak::replay transient_phases $latch [dict get [galeak::replay states $latch] D&!SLEEP_B&!Q]
} -result {{D 0 SLEEP_B 1} {D 0 SLEEP_B 0} {D 1 SLEEP_B 0}}

test replay-5.3 {a when naming a stored value its inputs cannot show fails} -body {
    dict set latch entries [list [dict create pin VPWR when D&SLEEP_B&!Q value 1]]
    galeak::replay states $latch
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_inputisolatch_1: when "D&SLEEP_B&!Q" names output levels that its inputs do not give}

test replay-5.4 {a missing model section or subcircuit fails} -body {
    set paths [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80]
    list [catch {galeak::replay model_lines [dict get $paths models] nosection} first] [string match {*has no section "nosection" closed by .endl} $first] \
        [catch {galeak::replay port_order [dict get $paths spice] sky130_fd_sc_hd__nocell} second] [string match {*has no subcircuit sky130_fd_sc_hd__nocell} $second]
} -result {1 1 1 1}

test replay-5.5 {the port order is read from the kit netlist} -body {
    galeak::replay port_order [dict get [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80] spice] sky130_fd_sc_hd__lpflow_isobufsrc_1
} -result {A SLEEP VGND VNB VPB VPWR X}

set devices_case [file join $cases_folder replay_devices.sp]

test replay-5.6 {the device reader joins continuation lines, skips comments and reads an M line} -body {
    list [galeak::replay port_order $devices_case replay_cell] \
        [lmap device [galeak::replay devices $devices_case replay_cell] {
            dict values $device
        }]
} -result {{A SLEEP VGND VNB VPB VPWR X} {{X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt -1} {X1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 1} {M2 VGND SLEEP X VNB sky130_fd_pr__special_nfet_01v8 1}}}

test replay-5.7 {a device line with three nets fails, naming the line} -body {
    galeak::replay devices $devices_case replay_three_nets
} -returnCodes error -match glob -result {*replay_devices.sp: replay_three_nets: "X0 Y A VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u" is not a device with four nets and a model}

test replay-5.8 {a model that is neither an nfet nor a pfet fails, naming the line} -body {
    galeak::replay devices $devices_case replay_resistor
} -returnCodes error -match glob -result {*replay_devices.sp: replay_resistor: "X0 A VGND VNB VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u" has model sky130_fd_pr__res_generic_po, neither an nfet nor a pfet}

test replay-5.9 {a missing subcircuit fails, and so does one without .ends} -body {
    write_text [file join $folder unended.sp] ".subckt replay_unended A Y\nX0 Y A n1 n2 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    list [catch {galeak::replay devices $devices_case replay_nocell} first] [string match {*replay_devices.sp has no subcircuit replay_nocell} $first] \
        [catch {galeak::replay devices [file join $folder unended.sp] replay_unended} second] [string match {*unended.sp: subcircuit replay_unended has no .ends} $second]
} -result {1 1 1 1}

test replay-5.10 {the BSIM4 instance of an X line is the model's MOSFET inside it, of an M line the line itself} -body {
    join [lmap device [galeak::replay devices $devices_case replay_cell] {
        galeak::replay vector 3 $device igidl
    }]
} -result {@m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igidl] @m.xs3.m2[igidl]}

# the replay of the written library, shared by the tests below
proc replayed {} {
    if {![info exists ::replay_result]} {
        if {![file readable $::library_path]} {
            error "no written library at $::library_path; run make first"
        }
        set ::replay_result [galeak::replay run $::project_root $::library_path \
            [dict create kit sky130_fd_sc_hd build $::folder output [file join $::folder replay.md]]]
        write_text [file join $::folder replay.md] [dict get $::replay_result text]
    }
    return $::replay_result
}

proc replayed_row {cell pin when} {
    foreach row [dict get [replayed] rows] {
        if {[dict get $row cell] eq "sky130_fd_sc_hd__$cell" && [dict get $row pin] eq $pin && [dict get $row when] eq $when} {
            return $row
        }
    }
    error "no replayed entry $cell $pin $when"
}

test replay-6.1 {every entry of the written library replays within the bound} -body {
    list [dict get [replayed] misses] [dict get [replayed] summary]
} -result {{} {130 of 130 entries pass, 0 cells did not run}}

test replay-6.2 {the four held latch states replay within 0.1 pA of the characterisation, Q at the stored value} -body {
    set rows [galeak::writer read_table [file join $project_root build tt_025C_1v80 sky130_fd_sc_hd__lpflow_inputisolatch_1 states.csv] latch]
    lmap when {!D&!SLEEP_B&!Q !D&!SLEEP_B&Q D&!SLEEP_B&!Q D&!SLEEP_B&Q} {
        set row [replayed_row lpflow_inputisolatch_1 VPWR $when]
        set spread [expr {abs([dict get $row replayed] - [dict get [row_of $rows $when] P_VPWR]) / 1.8}]
        list [dict get $row kind] [expr {$spread < 1e-13}] [expr {round([dict get $row levels Q] / 1.8)}]
    }
} -result {{held 1 0} {held 1 1} {held 1 0} {held 1 1}}

test replay-6.3 {the entries of design review finding 10 replay within the bound, and would miss without the well current} -body {
    lmap entry {{lpflow_isobufsrc_1 VPWR !A&!SLEEP} {lpflow_clkinvkapwr_4 VPWR A}} {
        set row [replayed_row {*}$entry]
        set own [expr {1.8 * [dict get $row drawn VPWR]}]
        list [dict get $row pass] [dict get [galeak::replay compare_entry [dict get $row written] $own 1.8] pass]
    }
} -result {{1 0} {1 0}}

test replay-6.4 {the report names each entry, the term that set each bound and the worst error} -body {
    set text [read_text [file join $folder replay.md]]
    list [regexp -line {^\| lpflow_clkinvkapwr_4 \| VPWR \| `A` \| 16\.3 \| 16\.3 \| .* \| 1\.8 \| floor \| 0\.8149 \| 5 % \| passes \|$} $text] \
        [regexp {The worst error against the tighter bound} $text] [regexp {largest replay-against-characterisation spread at tt_025C_1v80 is \S+ A} $text] \
        [regexp {pg pin's current is summed from the terminal currents of the devices on it, and the pin's branch current is held to that sum} $text] \
        [regexp -line {^The largest difference between a pin's branch current and the sum of its device currents is \S+ A, at lpflow_\S+ [A-Z]+ `[^`]+`\.$} $text] \
        [regexp -line {^At tt_025C_1v80, 10 entries were replayed from states under resolution\.$} $text]
} -result {1 1 1 1 1 1}

test replay-6.5 {the deck prints every device's twelve quantities in every state, and each entry's power comes from the summed currents} -body {
    set log [read_text [file join $folder replay tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1 replay.log]]
    set printed [llength [regexp -all -inline -line {^@m\.xs[1-4]\.x[0-5]\.msky130_fd_pr__[np]fet_01v8(?:_hvt)?\[[a-z]+\] = \S+$} $log]]
    set agreed 1
    set powered 1
    foreach row [dict get [replayed] rows] {
        dict for {pin branch} [dict get $row branches] {
            set summed [dict get $row drawn $pin]
            if {abs($branch - $summed) > max(0.05 * max(abs($branch), abs($summed)), 1e-14)
                || abs(abs($branch - $summed) - [dict get $row differences $pin]) > 1e-30} {
                set agreed 0
            }
        }
        if {[dict get $row pin] eq "VPWR"} {
            set own [expr {1.8 * ([dict get $row drawn VPWR] + [dict get $row drawn VPB])}]
            if {abs($own - [dict get $row replayed]) > 1e-9 * abs($own)} { set powered 0 }
        }
    }
    list $printed $agreed $powered
} -result {288 1 1}

# bin/galeak replay on a copy of the case library
proc replay_case {name map} {
    set path [file join $::folder $name.lib]
    write_text $path [string map $map [read_text $::case_library]]
    lassign [run_galeak $::env(PDK_ROOT) replay $path -build [file join $::folder $name] -output [file join $::folder $name.md]] status line
    list $status [regsub {^\S+\.md: } $line {}]
}

test replay-7.1 {the case library replays, exit 0} -body {
    replay_case clean {}
} -result {0 {4 of 4 entries pass, 0 cells did not run}}

test replay-7.2 {a garbled when makes the replay of that cell fail, exit 1} -body {
    replay_case garbled {{when : "A&SLEEP";} {when : "A&|SLEEP";}}
} -result {1 {0 of 0 entries pass, 1 cells did not run}}

test replay-7.3 {a library without leakage_power_unit fails, exit 1} -body {
    replay_case unitless {{leakage_power_unit : "1nW";} {}}
} -result {1 {galeak: the library has no leakage_power_unit}}

test replay-7.4 {a value written wrong by 10 % misses, exit 1} -body {
    lindex [replay_case wrong {0.00451329 0.00496462}] 0
} -result 1

test replay-7.5 {a missing library fails, exit 1} -body {
    run_galeak $::env(PDK_ROOT) replay [file join $folder nolibrary.lib]
} -match glob -result {1 {galeak: Liberty file "*nolibrary.lib" is missing or unreadable}}

# a summary row from a written and a replayed value at 1.8 V
proc summary_row {name written replayed} {
    dict merge [galeak::replay compare_entry $written $replayed 1.8] \
        [dict create cell $name pin VPWR when A written $written replayed $replayed voltage 1.8]
}

test replay-8.1 {the worst error and the largest spread are the largest magnitudes, of either sign, in both orders} -body {
    # low: +1e-14 W against 5.05e-14 W, ratio 0.198; high: -3e-14 W against 5e-14 W, ratio 0.6
    set low [summary_row low 1e-12 1.01e-12]
    set high [summary_row high 1e-12 0.97e-12]
    lmap rows [list [list $low $high] [list $high $low] [list [summary_row up 1e-12 1.03e-12] [summary_row down 1e-12 0.99e-12]]] {
        set figures [galeak::replay summary $rows]
        list [dict get $figures worst row cell] [format %.3f [dict get $figures worst ratio]] \
            [dict get $figures spread row cell] [format %.4g [dict get $figures spread current]]
    }
} -result {{high 0.600 high 1.667e-14} {high 0.600 high 1.667e-14} {up 0.583 up 1.667e-14}}

test replay-8.2 {the summary counts passes and bounds set by the 1 pA floor} -body {
    set figures [galeak::replay summary [list [summary_row a 1e-12 1.01e-12] [summary_row b 100e-12 110e-12]]]
    list [dict get $figures passed] [dict get $figures floor]
} -result {1 1}

test replay-8.3 {the error percent against a hand calculation, both senses, and a zero reference} -body {
    # 0.1 pW of 2.1 pW is 4.762 %; -0.45 fW against a written 0 is -100 %
    list [galeak::replay percent 2e-12 2.1e-12] [galeak::replay percent 2.1e-12 2e-12] \
        [galeak::replay percent 0 0] [galeak::replay percent 0 -4.5e-16]
} -result {+4.762 -4.762 0 -100.000}

test replay-8.4 {a garbled value in the error percent fails} -body {
    galeak::replay percent 1e-12 abc
} -returnCodes error -match glob -result {*abc*}

test replay-8.5 {the largest branch-against-sum difference is found over every pin of every row} -body {
    set first [dict merge [summary_row first 1e-12 1e-12] [dict create differences {VPWR 2e-16 VGND 3e-15 VPB 1e-16}]]
    set second [dict merge [summary_row second 1e-12 1e-12] [dict create when !A differences {VPWR 2.9e-15 VPB 3.1e-15}]]
    lmap rows [list [list $first $second] [list $second $first]] {
        set difference [dict get [galeak::replay summary $rows] difference]
        list [dict get $difference row cell] [dict get $difference pin] [dict get $difference row when] [dict get $difference current]
    }
} -result {{second VPB !A 3.1e-15} {second VPB !A 3.1e-15}}

test replay-8.6 {the summary counts the entries replayed from states under resolution} -body {
    set under [dict merge [summary_row under 0 1e-19] {under_resolution 1}]
    set judged [dict merge [summary_row judged 1e-12 1e-12] {under_resolution 0}]
    lmap rows [list [list $under $judged $under] [list $judged $under] [list $judged]] {
        dict get [galeak::replay summary $rows] under
    }
} -result {2 1 0}

# One device's terminal currents from hand-made quantities, each a
# different power of ten so that a wrong sign or terminal shows.
proc terminals {type vds} {
    set device [dict create name X1 drain d gate g source s bulk b model model type $type]
    set values [dict create id 1e5 vds $vds ibd 2e4 ibs 3e3 igidl 400 igisl 50 isub 6 igs 0.7 igd 0.08 igb 0.009 igcs 1e-4 igcd 2e-5]
    dict map {terminal current} [galeak::replay terminal_currents $device $values] {
        format %.10g $current
    }
}

test replay-9.1 {an NMOS with vds at or above 0: the channel runs from drain to source and isub from the drain} -body {
    list [terminals 1 0.4] [terminals 1 0]
} -result {{drain 80405.91998 gate 0.78912 source -102950.7001 bulk 22543.991} {drain 80405.91998 gate 0.78912 source -102950.7001 bulk 22543.991}}

test replay-9.2 {an NMOS with vds below 0: channel, isub, igcs and igcd change sides, the rest stay} -body {
    terminals 1 -0.4
} -result {drain -119600.0801 gate 0.78912 source 97055.29998 bulk 22543.991}

test replay-9.3 {a PMOS with vds at or above 0 in the NMOS frame: every current times -1} -body {
    terminals -1 0.4
} -result {drain -80405.91998 gate -0.78912 source 102950.7001 bulk -22543.991}

test replay-9.4 {a PMOS with vds below 0 in the NMOS frame} -body {
    terminals -1 -0.4
} -result {drain 119600.0801 gate -0.78912 source -97055.29998 bulk -22543.991}

# An off PMOS from VPWR to n1 with its source junction reversed, above an
# NMOS from n1 to VGND. The currents meet at n1.
test replay-9.5 {a pin draws the sum over every device terminal on it, and a terminal on an inner node counts for no pin} -body {
    set cell [dict replace $kapwr_cell devices [list \
        [dict create name X1 drain VPWR gate A source n1 bulk VPB model sky130_fd_pr__pfet_01v8_hvt type -1] \
        [dict create name X2 drain n1 gate A source VGND bulk VNB model sky130_fd_pr__nfet_01v8 type 1]]]
    set values {i(v1_a) 0 i(v1_kapwr) 0 i(v1_vpwr) -1.3e-12 i(v1_vpb) -2e-13 i(v1_vgnd) 1.5e-12 i(v1_vnb) 0 v(s1_y) 1.8}
    foreach device [dict get $cell devices] quantities {
        {id 1.3e-12 vds -0.5 ibd 0 ibs -2e-13 igidl 0 igisl 0 isub 0 igs 0 igd 0 igb 0 igcs 0 igcd 0}
        {id 1.5e-12 vds 1.8 ibd 0 ibs 0 igidl 0 igisl 0 isub 0 igs 0 igd 0 igb 0 igcs 0 igcd 0}
    } {
        dict for {quantity value} $quantities {
            dict set values [galeak::replay vector 1 $device $quantity] $value
        }
    }
    set result [galeak::replay check_results $cell {A KAPWR VGND VNB VPB VPWR Y} 1 [dict create when !A levels {Y 1}] $values]
    lmap pin {KAPWR VPWR VPB VGND VNB} {format %.4g [dict get $result drawn $pin]}
} -result {0 1.3e-12 2e-13 -1.5e-12 0}

test replay-10.1 {a pin's branch current and its sum agree just inside 5 % of the larger, and miss just outside, on either side} -body {
    list [check {} 1 {VPWR 2.105e-12}] [check {} 1 {VPWR 2.106e-12}] [check {} 1 {VPWR 1.901e-12}] [check {} 1 {VPWR 1.899e-12}]
} -result {pass {kapwr !A: VPWR draws 2e-12 A by its source and 2.106e-12 A summed over its devices, 1.06e-13 A apart, more than 1.05e-13 A} pass {kapwr !A: VPWR draws 2e-12 A by its source and 1.899e-12 A summed over its devices, 1.01e-13 A apart, more than 1e-13 A}}

test replay-10.2 {below the 5 % level, a branch current and its sum agree just inside 1e-14 A and miss just outside} -body {
    list [check {} 1 {VPB 0.99e-14}] [check {} 1 {VPB 1.01e-14}] [check {} 1 {VPB -0.99e-14}] [check {} 1 {VPB -1.01e-14}]
} -result {pass {kapwr !A: VPB draws 0 A by its source and 1.01e-14 A summed over its devices, 1.01e-14 A apart, more than 1e-14 A} pass {kapwr !A: VPB draws 0 A by its source and -1.01e-14 A summed over its devices, 1.01e-14 A apart, more than 1e-14 A}}

test replay-10.3 {the result keeps each pin's branch current and its difference from the sum} -body {
    set result [galeak::replay check_results $kapwr_cell {A KAPWR VGND VNB VPB VPWR Y} 1 \
        [dict create when !A levels {Y 1}] [printed {} {VPWR 2.05e-12 VGND -2.98e-12}]]
    lmap key {drawn branches differences} {
        lmap pin {KAPWR VPWR VGND} {format %.4g [dict get $result $key $pin]}
    }
} -result {{1e-12 2.05e-12 -2.98e-12} {1e-12 2e-12 -3e-12} {0 5e-14 2e-14}}

test replay-10.4 {a state whose log lacks one device quantity fails, and so does a non-finite one} -body {
    set values [printed {}]
    dict unset values @m.xs1.x3.msky130_fd_pr__nfet_01v8\[igcd\]
    set state [dict create when !A levels {Y 1}]
    list [catch {galeak::replay check_results $kapwr_cell {A KAPWR VGND VNB VPB VPWR Y} 1 $state $values} first] $first \
        [catch {galeak::replay check_results $kapwr_cell {A KAPWR VGND VNB VPB VPWR Y} 1 $state \
            [dict replace [printed {}] @m.xs1.x2.msky130_fd_pr__nfet_01v8\[ibd\] -inf]} second] $second
} -result {1 {kapwr !A: the log has no value for @m.xs1.x3.msky130_fd_pr__nfet_01v8[igcd]} 1 {kapwr !A: @m.xs1.x2.msky130_fd_pr__nfet_01v8[ibd] is "-inf", not a finite number}}

# A two-input cell written over three phases. Each input is driven at 0
# or VDD only, so no input can take three levels: A starts low and B
# high, and in the reverse order B still steps after the first phase.
set step_cell [dict create name step inputs {A B} outputs {Y {function (A&B) power VPWR}} latch {} supplies {
    VPWR {type primary_power voltage 1.8 bias {}}
    VGND {type primary_ground voltage 0 bias {}}}]

test replay-11.1 {a source over three phases holds its first level from time 0 and steps at each phase, in both orders} -body {
    set phases {{A 0 B 1} {A 1 B 0} {A 1 B 1}}
    lmap order [list $phases [lreverse $phases]] {
        lsearch -all -inline [galeak::replay::Instance $step_cell {A B VGND VPWR Y} 2 $order 1.8] {* pwl(*}
    }
} -result {{{v2_a s2_a 0 pwl(0 0 5e-9 0 5.1e-9 1.8 1e-8 1.8 1.01e-8 1.8)} {v2_b s2_b 0 pwl(0 1.8 5e-9 1.8 5.1e-9 0 1e-8 0 1.01e-8 1.8)}} {{v2_a s2_a 0 pwl(0 1.8 5e-9 1.8 5.1e-9 1.8 1e-8 1.8 1.01e-8 0)} {v2_b s2_b 0 pwl(0 1.8 5e-9 1.8 5.1e-9 0 1e-8 0 1.01e-8 1.8)}}}

test replay-12.1 {a cell that the repair list does not name is replayed from its body copy of the kit's file, and the report says no cell was repaired} -body {
    set cell_folder [file join $folder clean replay tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1]
    set deck [read_text [file join $cell_folder replay.sp]]
    set kit_spice [dict get [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80] spice]
    list [regexp -line "^\\.include [file join $cell_folder bodies.sp]\$" $deck] [string first $kit_spice $deck] \
        [string match "* sky130_fd_sc_hd__lpflow_isobufsrc_1 from $kit_spice, *" [read_text [file join $cell_folder bodies.sp]]] \
        [file exists [file join $cell_folder netlist.sp]] \
        [regexp -line {^No cell was replayed from a repaired netlist\.$} [read_text [file join $folder clean.md]]]
} -result {1 -1 1 0 1}

test replay-12.2 {the written library's lsbuf_lh_isowell_4 replays from its repaired netlist within the bound, and the report says what was joined} -body {
    set rows [lmap row [dict get [replayed] rows] {
        expr {[dict get $row cell] eq "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4" ? [dict get $row pass] : [continue]}
    }]
    list $rows [regexp -line {^The replay used a repaired copy of the kit's subcircuit for lpflow_lsbuf_lh_isowell_4, with net `a_424_82#` of devices X0, X3, X8, X10, X13, X15, X17, X18 and X21 joined to VGND\.$} \
        [read_text [file join $folder replay.md]]]
} -result {{1 1 1 1} 1}

# bin/galeak replay with no -output, on the case library and on a cut of
# the hdll sample library holding isobufsrc_1
test replay-13.1 {with no -output the report goes to the build's report folder of its kit, reports/hdll for hdll} -body {
    set build [file join $folder defaults]
    set text [read_text [file join $project_root samples sky130_fd_sc_hdll__tt_025C_1v80_galeak.lib]]
    regexp {^.*?\n(?=    cell \()} $text header
    regexp {\n    cell \("sky130_fd_sc_hdll__isobufsrc_1"\) \{\n.*?\n    \}\n} $text group
    write_text [file join $build hdll.lib] "$header[string range $group 1 end]\}\n"
    set hdll [run_galeak $env(PDK_ROOT) replay [file join $build hdll.lib] -kit sky130_fd_sc_hdll -build $build]
    set hd [run_galeak $env(PDK_ROOT) replay $case_library -build $build]
    list [string map [list $build BUILD] $hdll] [file exists [file join $build reports hdll tt_025C_1v80 replay.md]] \
        [string map [list $build BUILD] $hd] [file exists [file join $build reports tt_025C_1v80 replay.md]]
} -result {{0 {BUILD/reports/hdll/tt_025C_1v80/replay.md: 4 of 4 entries pass, 0 cells did not run}} 1 {0 {BUILD/reports/tt_025C_1v80/replay.md: 4 of 4 entries pass, 0 cells did not run}} 1}

set body_case [file join $cases_folder replay_internal_body.sp]

# A body copy written to the scratch folder and set against its source:
# the count of logical lines of each, whether the copy's .subckt line
# opens with the source's, the ports it appends, each word that differs
# on a device line as device, place, the source's word and the copy's,
# and the bodies.
proc split_against {path cell supplies} {
    set split [galeak::replay body_split $path $cell $supplies]
    set copy [file join $::folder body_$cell.sp]
    write_text $copy [dict get $split text]
    set before [galeak::replay::Subcircuit $path $cell]
    set after [galeak::replay::Subcircuit $copy $cell]
    set header [regexp -all -inline {\S+} [lindex $before 0]]
    set copied [regexp -all -inline {\S+} [lindex $after 0]]
    set changed {}
    foreach source [lrange $before 1 end] line [lrange $after 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set place 0
        foreach word [regexp -all -inline {\S+} $source] {
            if {$word ne [lindex $words $place]} {
                lappend changed [list [lindex $words 0] $place $word [lindex $words $place]]
            }
            incr place
        }
        if {[llength $words] != $place} {
            lappend changed [list [lindex $words 0] length]
        }
    }
    list [llength $before] [llength $after] [expr {[lrange $copied 0 [llength $header]-1] eq $header}] \
        [lrange $copied [llength $header] end] $changed [dict get $split bodies]
}

test replay-14.1 {the body copy of a kit cell gives its VPB and its VNB body a port each and is otherwise the kit's subcircuit line for line} -body {
    split_against [dict get [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80] spice] sky130_fd_sc_hd__lpflow_decapkapwr_3 [dict get $decap supplies]
} -result {3 3 1 {VPB_body_X0 VNB_body_X1} {{X0 4 VPB VPB_body_X0} {X1 4 VNB VNB_body_X1}} {{VPB_body_X0 VPB X0} {VNB_body_X1 VNB X1}}}

test replay-14.2 {a body on an internal net is left as it is, and the copy is its source line for line} -body {
    split_against $body_case replay_internal_body [dict get $decap supplies]
} -result {2 2 1 {} {} {}}

test replay-14.3 {a body port whose name is already a net fails, on a device terminal or on the .subckt line in another case} -body {
    lmap cell {replay_body_collision replay_body_port_collision} {
        catch {galeak::replay body_split $body_case $cell [dict get $decap supplies]} message options
        list [dict get $options -errorcode] [string map [list $body_case CASE] $message]
    }
} -result {{{GALEAK REPLAY BODY replay_body_collision VPB_body_X0} {CASE: replay_body_collision already has a net VPB_body_X0, the name of the body port of X0}} {{GALEAK REPLAY BODY replay_body_port_collision VNB_body_X1} {CASE: replay_body_port_collision already has a net VNB_body_X1, the name of the body port of X1}}}

test replay-14.4 {the body copy of a missing file or subcircuit, or of a garbled device line, fails} -body {
    list [catch {galeak::replay body_split [file join $folder nofile.sp] replay_internal_body {}} first] [string match {netlist "*nofile.sp" is missing or unreadable} $first] \
        [catch {galeak::replay body_split $body_case replay_nocell {}} second] [string match {*replay_internal_body.sp has no subcircuit replay_nocell} $second] \
        [catch {galeak::replay body_split $devices_case replay_three_nets {VGND {}}} third] [string match {*replay_three_nets: "X0 Y A VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u" is not a device with four nets and a model} $third]
} -result {1 1 1 1 1 1}

test replay-14.5 {each body port has a source at its pin's voltage in a stepped and in a written instance, its node after the cell's ports} -body {
    set cell [dict replace $step_cell bodies {{VPWR_body_X0 VPWR X0} {VGND_body_X1 VGND X1}}]
    list [galeak::replay::Instance $cell {A B VGND VPWR Y} 1 {{A 1 B 1}} 1.8] \
        [lrange [galeak::replay::Instance $cell {A B VGND VPWR Y} 2 {{A 0 B 1} {A 1 B 1}} 1.8] 2 end]
} -result {{{v1_a s1_a 0 dc 1.8} {v1_b s1_b 0 dc 1.8} {v1_vgnd s1_vgnd 0 dc 0} {v1_vpwr s1_vpwr 0 dc 1.8} {v1_vpwr_body_x0 s1_vpwr_body_x0 0 dc 1.8} {v1_vgnd_body_x1 s1_vgnd_body_x1 0 dc 0} {xs1 s1_a s1_b s1_vgnd s1_vpwr s1_y s1_vpwr_body_x0 s1_vgnd_body_x1 step}} {{v2_vgnd s2_vgnd 0 dc 0} {v2_vpwr s2_vpwr 0 dc 1.8} {v2_vpwr_body_x0 s2_vpwr_body_x0 0 dc 1.8} {v2_vgnd_body_x1 s2_vgnd_body_x1 0 dc 0} {xs2 s2_a s2_b s2_vgnd s2_vpwr s2_y s2_vpwr_body_x0 s2_vgnd_body_x1 step}}}

# The KAPWR cell with two PMOS whose bodies are on VPB, each on a body
# source of its own and drawing through its body alone
set body_cell [dict replace $kapwr_cell bodies {{VPB_body_X6 VPB X6} {VPB_body_X7 VPB X7}} \
    devices [concat [dict get $kapwr_cell devices] [lmap number {6 7} {
        dict create name X$number drain n$number gate A source n$number bulk VPB model sky130_fd_pr__pfet_01v8_hvt type -1
    }]]]

# One state of it, its body sources drawing first and second, which VGND
# returns. garbled replaces printed values at the end.
proc body_check {first second {garbled {}}} {
    set values [printed [dict create i(v1_vgnd) [expr {3e-12 + $first + $second}] \
        i(v1_vpb_body_x6) [expr {-$first}] i(v1_vpb_body_x7) [expr {-$second}]]]
    foreach device [lrange [dict get $::body_cell devices] 5 6] current [list $first $second] {
        foreach quantity {id vds ibd ibs igidl igisl isub igs igd igb igcs igcd} value [list 0 0 [expr {-$current}] 0 0 0 0 0 0 0 0 0] {
            dict set values [galeak::replay vector 1 $device $quantity] $value
        }
    }
    set values [dict merge $values $garbled]
    dict for {vector value} $garbled {
        if {$value eq "missing"} { dict unset values $vector }
    }
    if {[catch {galeak::replay check_results $::body_cell {A KAPWR VGND VNB VPB VPWR Y} 1 [dict create when !A levels {Y 1}] $values} result]} {
        return $result
    }
    lmap key {bodies branches drawn} {
        dict map {pin current} [dict get $result $key] {format %.4g $current}
    }
}

test replay-14.6 {a pin's branch current is its own source's and its body sources' sum, with the two body sources in both orders of size} -body {
    lmap pair {{1e-13 3e-13} {3e-13 1e-13}} {
        lassign [body_check {*}$pair] bodies branches drawn
        list $bodies [dict get $branches VPB] [dict get $drawn VPB]
    }
} -result {{{VPB_body_X6 1e-13 VPB_body_X7 3e-13} 4e-13 4e-13} {{VPB_body_X6 3e-13 VPB_body_X7 1e-13} 4e-13 4e-13}}

test replay-14.7 {the current sum counts the body sources, and a body source missing from the log or garbled fails} -body {
    list [body_check 1e-13 3e-13 {i(v1_vgnd) 3e-12}] [body_check 1e-13 3e-13 {i(v1_vpb_body_x7) missing}] \
        [body_check 1e-13 3e-13 {i(v1_vpb_body_x6) nan}]
} -result {{kapwr !A: the source currents sum to -4e-13 A against a largest of 3e-12 A} {kapwr !A: the log has no value for i(v1_vpb_body_x7)} {kapwr !A: i(v1_vpb_body_x6) is "nan", not a finite number}}

# The replay of replay_resolution.lib at ss_n40C_1v44, the corner where
# one VPB source broke the current-sum rule on clkinvkapwr_16 at !A. The
# bodies of its 24 PMOS at !A and of its 16 NMOS at A have no junction
# bias, and each draws under 1e-16 A.
test replay-15.1 {decapkapwr_3 at ss_n40C_1v44 replays under resolution with each body source under 1e-16 A, and clkinvkapwr_16 is judged by the current-sum rule and passes} -body {
    set result [galeak::replay run $project_root [file join $cases_folder replay_resolution.lib] \
        [dict create kit sky130_fd_sc_hd build [file join $folder resolution] output [file join $folder resolution.md]]]
    set decap_folder [file join $folder resolution replay ss_n40C_1v44 sky130_fd_sc_hd__lpflow_decapkapwr_3]
    set deck [read_text [file join $decap_folder replay.sp]]
    set rows [lmap row [dict get $result rows] {
        regsub {^sky130_fd_sc_hd__lpflow_} [dict get $row cell] {} cell
        set bodies [dict values [dict get $row bodies]]
        set under [llength [lmap current $bodies {expr {abs($current) < 1e-16 ? 1 : [continue]}}]]
        puts "replay-15.1 $cell [dict get $row pin] `[dict get $row when]`: source currents sum to [format %.3g [dict get $row sum]] A against a largest of [format %.3g [dict get $row largest]] A, largest body source [format %.3g [tcl::mathfunc::max {*}[lmap current $bodies {expr {abs($current)}}]]] A"
        list $cell [dict get $row pin] [dict get $row when] [dict get $row under_resolution] [llength $bodies] $under [dict get $row pass]
    }]
    list [dict get $result summary] [dict get $result misses] $rows \
        [regexp -line "^\\.include [file join $decap_folder bodies.sp]\$" $deck] \
        [regexp -all -inline -line {^(?:v1_\S+_body_.*|print i\(v1_\S+_body_\S+\))$} $deck] \
        [regexp -line {^At ss_n40C_1v44, 2 entries were replayed from states under resolution\.$} [dict get $result text]]
} -result {{6 of 6 entries pass, 0 cells did not run} {} {{decapkapwr_3 KAPWR {} 1 2 2 1} {decapkapwr_3 VPWR {} 1 2 2 1} {clkinvkapwr_16 KAPWR !A 0 40 24 1} {clkinvkapwr_16 VPWR !A 0 40 24 1} {clkinvkapwr_16 KAPWR A 0 40 16 1} {clkinvkapwr_16 VPWR A 0 40 16 1}} 1 {{v1_vpb_body_x0 s1_vpb_body_x0 0 dc 1.4400000000} {v1_vnb_body_x1 s1_vnb_body_x1 0 dc 0.0000000000} {print i(v1_vpb_body_x0)} {print i(v1_vnb_body_x1)}} 1}

cleanupTests
