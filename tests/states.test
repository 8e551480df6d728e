source [file join [file dirname [file normalize [info script]]] common.tcl]

proc whens {cell} {
    lmap state [galeak::states enumerate [describe_kit_cell $cell]] {dict get $state when}
}

test states-1.1 {the latch gives exactly its six states} -body {
    whens lpflow_inputisolatch_1
} -result {!D&!SLEEP_B&!Q !D&!SLEEP_B&Q !D&SLEEP_B D&!SLEEP_B&!Q D&!SLEEP_B&Q D&SLEEP_B}

test states-1.2 {the isolation cells give four states in the kit's pin order} -body {
    list [whens lpflow_isobufsrc_1] [whens lpflow_inputiso0p_1] [whens lpflow_inputiso1n_1]
} -result {{!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP} {!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP} {!A&!SLEEP_B !A&SLEEP_B A&!SLEEP_B A&SLEEP_B}}

test states-1.3 {the inverter gives two states} -body {
    whens lpflow_clkinvkapwr_4
} -result {!A A}

test states-2.1 {expected outputs follow the function with the stored value} -body {
    lmap state [galeak::states enumerate [describe_kit_cell lpflow_inputisolatch_1]] {
        list [dict get $state when] [dict get $state stored] [dict get $state holding] [dict get $state outputs Q]
    }
} -result {{!D&!SLEEP_B&!Q 0 1 0} {!D&!SLEEP_B&Q 1 1 1} {!D&SLEEP_B 0 0 0} {D&!SLEEP_B&!Q 0 1 0} {D&!SLEEP_B&Q 1 1 1} {D&SLEEP_B 1 0 1}}

test states-2.2 {combinational outputs follow the function} -body {
    lmap state [galeak::states enumerate [describe_kit_cell lpflow_inputiso1n_1]] {dict get $state outputs X}
} -result {1 0 1 1}

# a description in the form describe gives, with the pins in another order
proc latch_description {inverted} {
    set output [expr {$inverted ? {name QN direction output function IQ_N} : {name Q direction output function IQ}}]
    dict create cell latch sequential [list [dict create type latch names {IQ IQ_N} \
        attributes {data_in D enable GATE}]] \
        pins [list {name GATE direction input} {name D direction input} $output]
}

test states-3.1 {when lists inputs in Liberty order, then the stored-value output where held} -body {
    lmap state [galeak::states enumerate [latch_description 0]] {dict get $state when}
} -result {!GATE&!D&!Q !GATE&!D&Q !GATE&D&!Q !GATE&D&Q GATE&!D GATE&D}

test states-3.2 {an inverted output shows the stored value with the opposite literal} -body {
    lmap state [galeak::states enumerate [latch_description 1]] {list [dict get $state when] [dict get $state outputs QN]}
} -result {{!GATE&!D&QN 1} {!GATE&!D&!QN 0} {!GATE&D&QN 1} {!GATE&D&!QN 0} {GATE&!D 1} {GATE&D 0}}

test states-4.1 {a latch with no output showing its value fails} -body {
    set description [latch_description 0]
    dict set description pins {{name GATE direction input} {name D direction input} {name Q direction output function "D&GATE"}}
    galeak::states enumerate $description
} -returnCodes error -errorCode {GALEAK STATES LATCH latch} -result {latch: no output shows the stored value IQ}

test states-4.2 {a flip-flop is refused for now} -body {
    set description [latch_description 0]
    dict set description sequential {{type ff names {IQ IQ_N} attributes {clocked_on CLK next_state D}}}
    galeak::states enumerate $description
} -returnCodes error -errorCode {GALEAK STATES UNSUPPORTED latch} -result {latch: only a single latch group is handled yet}

test states-4.3 {an output without a function fails} -body {
    galeak::states enumerate [dict create cell buffer sequential {} pins {{name A direction input} {name X direction output}}]
} -returnCodes error -errorCode {GALEAK STATES FUNCTION X} -result {buffer output X has no function}

test states-4.4 {a garbled function fails} -body {
    galeak::states enumerate [dict create cell buffer sequential {} pins {{name A direction input} {name X direction output function "A&"}}]
} -returnCodes error -errorCode {GALEAK LOGIC SYNTAX A&} -result {expression "A&": expected an operand, found ""}

cleanupTests
