source [file join [file dirname [file normalize [info script]]] common.tcl]

# a description of a test netlist from tests/cases with Y = !(A&B)
proc case_description {cell inputs} {
    set subcircuit [galeak::kit subcircuit [file join $::cases_folder $cell.sp] $cell]
    set pins {}
    foreach name $inputs {
        lappend pins [dict create name $name direction input]
    }
    lappend pins [dict create name Y direction output function !(A&B)]
    dict create cell $cell ports [dict get $subcircuit ports] devices [dict get $subcircuit devices] \
        sequential {} pins $pins pg_pins {
            {name VGND pg_type primary_ground} {name VNB pg_type pwell}
            {name VPB pg_type nwell} {name VPWR pg_type primary_power}}
}

proc chain_summary {chain} {
    list [dict get $chain rail] [dict get $chain top] \
        [lmap group [dict get $chain groups] {dict get $group gate}] \
        [lmap group [dict get $chain groups] {dict get $group devices}]
}

proc gates {devices} {
    lmap device $devices {string cat [dict get $device name]:[dict get $device gate]}
}

set two_finger [case_description two_finger {A B}]

test stack-1.1 {fingers drawn in either direction merge into one group} -body {
    lmap group [galeak::stack groups [dict get $two_finger devices]] {dict get $group devices}
} -result {X0 X1 {X2 X3} {X4 X5}}

test stack-1.2 {a two-finger NAND yields exactly one chain of two groups} -body {
    lmap chain [galeak::stack chains $two_finger [galeak::stack groups [dict get $two_finger devices]]] {
        chain_summary $chain
    }
} -result {{VGND Y {B A} {{X4 X5} {X2 X3}}}}

test stack-1.3 {a middle node that feeds another branch gives no chain} -body {
    set description [case_description shared_middle {A B C}]
    galeak::stack chains $description [galeak::stack groups [dict get $description devices]]
} -result {}

test stack-1.4 {the only off group of a chain, from the rail} -body {
    set chain [lindex [galeak::stack chains $two_finger [galeak::stack groups [dict get $two_finger devices]]] 0]
    list [galeak::stack off_group $chain {A 1 B 0}] [galeak::stack off_group $chain {A 0 B 1}] \
        [galeak::stack off_group $chain {A 0 B 0}] [galeak::stack off_group $chain {A 1 B 1}] \
        [galeak::stack off_group $chain {A X B 0}]
} -result {0 1 -1 -1 -1}

test stack-1.5 {the off group moves to the other end with whole groups exchanged} -body {
    set chain [lindex [galeak::stack chains $two_finger [galeak::stack groups [dict get $two_finger devices]]] 0]
    set devices [dict get $two_finger devices]
    lassign [galeak::stack reorder $devices $chain 0] from_rail to_top
    lassign [galeak::stack reorder $devices $chain 1] from_top to_rail
    list [gates $from_rail] $to_top [expr {$from_rail eq $from_top}] $to_rail
} -result {{X0:A X1:B X2:B X3:B X4:A X5:A} 1 1 0}

test stack-1.6 {a position outside the chain fails} -body {
    set chain [lindex [galeak::stack chains $two_finger [galeak::stack groups [dict get $two_finger devices]]] 0]
    galeak::stack reorder [dict get $two_finger devices] $chain 2
} -returnCodes error -result {chain has no group 2}

test stack-1.7 {a reorder that would short the output is refused, a whole-group one is not} -body {
    set description [describe_kit_cell lpflow_isobufsrc_8]
    set devices [dict get $description devices]
    set states [galeak::states enumerate $description]
    # one finger of each stack position exchanged, as a strict series search would
    set fingers [galeak::stack::exchange $devices {X6 SLEEP X0 a_123_297#}]
    set chain [lindex [galeak::stack chains $description [galeak::stack groups $devices]] 0]
    lassign [galeak::stack reorder $devices $chain 1] groups
    list [galeak::findings refusals $description $fingers $states] \
        [galeak::findings refusals $description $groups $states]
} -result {{{!A&!SLEEP joins VPWR and VGND} {A&SLEEP joins VPWR and VGND}} {}}

test stack-1.8 {the written subcircuit reads back as the same devices} -body {
    set chain [lindex [galeak::stack chains $two_finger [galeak::stack groups [dict get $two_finger devices]]] 0]
    set devices [lindex [galeak::stack reorder [dict get $two_finger devices] $chain 0] 0]
    set path [file join [scratch stack] two_finger.sp]
    write_text $path [galeak::stack subcircuit $two_finger $devices]
    expr {[dict get [galeak::kit subcircuit $path two_finger] devices] eq $devices}
} -result 1

test stack-1.9 {a short check without a gate's value fails} -body {
    galeak::stack shorted $two_finger [dict get $two_finger devices] {A 1}
} -returnCodes error -match glob -result {key "B" not known in dictionary}

cleanupTests
