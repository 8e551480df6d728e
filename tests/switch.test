source [file join [file dirname [file normalize [info script]]] common.tcl]

proc device {name drain gate source bulk model} {
    dict create name $name drain $drain gate $gate source $source bulk $bulk model $model parameters {}
}

# a NAND2 with the NMOS stack A over B
set nand [list \
    [device MP1 Y A VDD VDD pfet] [device MP2 Y B VDD VDD pfet] \
    [device MN1 Y A mid VSS nfet] [device MN2 mid B VSS VSS nfet]]

test switch-1.1 {a driven NAND output and its off devices} -body {
    set values [galeak::switch evaluate $nand {VDD 1 VSS 0 A 1 B 0}]
    list [dict get $values Y] [dict get $values mid] [galeak::switch off_devices $nand $values]
} -result {1 1 {MP1 MN2}}

test switch-1.6 {the on devices of a driven NAND, and a device of unknown gate neither on nor off} -body {
    set values [galeak::switch evaluate $nand {VDD 1 VSS 0 A 1 B 0}]
    dict set values B X
    list [galeak::switch on_devices $nand [galeak::switch evaluate $nand {VDD 1 VSS 0 A 1 B 0}]] \
        [galeak::switch on_devices $nand $values] [galeak::switch off_devices $nand $values]
} -result {{MP2 MN1} MN1 MP1}

test switch-1.2 {an undriven stack node keeps its earlier value} -body {
    set first [galeak::switch evaluate $nand {VDD 1 VSS 0 A 0 B 1}]
    set second [galeak::switch evaluate $nand {VDD 1 VSS 0 A 0 B 0} $first]
    list [dict get $first mid] [dict get $second mid] [dict get $second Y]
} -result {0 0 1}

test switch-1.3 {an undriven node with no history is unknown} -body {
    dict get [galeak::switch evaluate $nand {VDD 1 VSS 0 A 0 B 0}] mid
} -result X

test switch-1.4 {a fight between rails is unknown} -body {
    set fight [list [device MP Y G VDD VDD pfet] [device MN Y H VSS VSS nfet]]
    dict get [galeak::switch evaluate $fight {VDD 1 VSS 0 G 0 H 1}] Y
} -result X

test switch-1.5 {a device of neither kind fails} -body {
    galeak::switch evaluate [list [device R1 Y A VDD VDD res]] {VDD 1 A 0}
} -returnCodes error -errorCode {GALEAK SWITCH MODEL res} -result {device R1 has model res, neither nfet nor pfet}

proc latch_nodes {} {
    set description [describe_kit_cell lpflow_inputisolatch_1]
    set states [galeak::states enumerate $description]
    set result {}
    foreach state $states switch [galeak::characterise switch_states $description $states] {
        set nodes [dict get $switch nodes]
        lappend result [dict get $state when] [dict get $nodes a_476_47#] [dict get $nodes a_629_21#] [dict get $nodes Q]
    }
    return $result
}

test switch-2.1 {each latch state holds its stored value on the storage nodes} -body {
    latch_nodes
} -result {!D&!SLEEP_B&!Q 1 0 0 !D&!SLEEP_B&Q 0 1 1 !D&SLEEP_B 1 0 0 D&!SLEEP_B&!Q 1 0 0 D&!SLEEP_B&Q 0 1 1 D&SLEEP_B 0 1 1}

test switch-2.2 {the nodeset of each stored value holds only nodes common to its states} -body {
    set description [describe_kit_cell lpflow_inputisolatch_1]
    set states [galeak::states enumerate $description]
    lmap group [galeak::characterise groups $description $states [galeak::characterise switch_states $description $states]] {
        list [lindex $group 0] [llength [lindex $group 1]] [lindex $group 2]
    }
} -result {{0 3 {Q 0 a_381_369# 1 a_476_47# 1 a_560_413# 1 a_629_21# 0}} {1 3 {Q 1 a_381_47# 0 a_476_47# 0 a_575_47# 0 a_629_21# 1}}}

test switch-3.1 {a device of unknown gate leaves a driven node against held charge} -body {
    set devices [list [device MP n1 G VDD VDD pfet] [device MN n1 U n2 VSS nfet]]
    set values [galeak::switch evaluate $devices {VDD 1 VSS 0 G 0}]
    list [dict get $values n1] [dict get $values n2]
} -result {1 X}

test switch-3.2 {a device of unknown gate between two driven levels leaves both unknown} -body {
    set devices [list [device MP n1 G VDD VDD pfet] [device MN n2 H VSS VSS nfet] [device MX n1 U n2 VSS nfet]]
    set values [galeak::switch evaluate $devices {VDD 1 VSS 0 G 0 H 1}]
    list [dict get $values n1] [dict get $values n2]
} -result {X X}

cleanupTests
