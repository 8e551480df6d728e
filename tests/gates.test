source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit sky130_fd_sc_hd
set corner [galeak::kit corner [file join $project_root corners] tt_025C_1v80]
set build [file join $project_root build]

proc described {cell {case {}}} {
    if {$case eq ""} {
        return [galeak::characterise describe $::kit $::corner ${::kit}__$cell]
    }
    set path [file join $::cases_folder $case]
    galeak::characterise describe $::kit $::corner ${::kit}__$cell $path [read_text $path]
}

proc order {description} {
    set chain [galeak::gates chain $description]
    list [dict get $chain rail] [dict get $chain output] [dict get $chain inputs]
}

# a gate of the given function whose states are {when total channel off}
# rows, the channel in A at 1 V, every part subthreshold
proc gate {cell function depth rows} {
    set states {}
    foreach row $rows {
        lassign $row when total channel off
        lappend states [dict create when $when total $total parts [dict create subthreshold $total] \
            channel $channel channel_parts [dict create subthreshold $channel] off $off]
    }
    set inputs [lrange {A B C D} 0 [expr {$depth - 1}]]
    dict create cell $cell function $function depth $depth states $states \
        chain [dict create rail VGND output Y inputs $inputs groups {}]
}

test gates-1.1 {the stack of nand3_1 is read from its netlist: A next to Y, C next to VGND} -body {
    order [described nand3_1]
} -result {VGND Y {A B C}}

test gates-1.2 {the stack of nor3_1 is read from its netlist: C next to Y, A next to VPWR} -body {
    order [described nor3_1]
} -result {VPWR Y {C B A}}

test gates-1.3 {a nand3_1 netlist with its stack in the other order gives the other order} -body {
    order [described nand3_1 nand3_1_reversed.sp]
} -result {VGND Y {C B A}}

test gates-1.4 {a stack broken by a parallel device fails with the gate named} -body {
    order [described nand3_1 nand3_1_broken.sp]
} -returnCodes error -result {sky130_fd_sc_hd__nand3_1: no series chain from a rail to Y through a device of each input A, B, C, where the stack analysis needs exactly one}

test gates-1.5 {the two-input gates: nand2_1 A next to Y, nor2_1 B next to Y} -body {
    list [order [described nand2_1]] [order [described nor2_1]]
} -result {{VGND Y {A B}} {VPWR Y {B A}}}

test gates-1.6 {a gate with two series chains through every input fails with the gate named} -body {
    order [described nand2_1 nand2_1_two_stacks.sp]
} -returnCodes error -result {sky130_fd_sc_hd__nand2_1: 2 series chains from a rail to Y through a device of each input A, B, where the stack analysis needs exactly one}

test gates-2.1 {unequal values in both orders} -body {
    list [galeak::gates verdict 3e-12 1e-12 1.8] [galeak::gates verdict 1e-12 3e-12 1.8]
} -result {confirmed contradicted}

test gates-2.2 {5 % of the larger: just inside ties, just outside does not, in both orders} -body {
    list [galeak::gates verdict 1e-12 0.951e-12 1.8] [galeak::gates verdict 1e-12 0.949e-12 1.8] \
        [galeak::gates verdict 0.951e-12 1e-12 1.8] [galeak::gates verdict 0.949e-12 1e-12 1.8]
} -result {tied confirmed tied contradicted}

test gates-2.3 {the floor of 1e-15 A times the voltage: just inside ties, just outside does not} -body {
    list [galeak::gates verdict 2.0e-15 0.21e-15 1.8] [galeak::gates verdict 2.0e-15 0.19e-15 1.8] \
        [galeak::gates verdict 0.19e-15 2.0e-15 1.8]
} -result {tied confirmed contradicted}

test gates-2.4 {a value that is not a number fails} -body {
    galeak::gates verdict 1e-12 garbled 1.8
} -returnCodes error -result {"garbled" is not a number}

test gates-2.5 {a channel current just under 1e-16 A is printed as unresolved, one just over with its digits} -body {
    list [galeak::gates::Pico [expr {0.99e-16 * 1.8}] channel 1.8] [galeak::gates::Pico [expr {1.01e-16 * 1.8}] channel 1.8] \
        [galeak::gates::Pico [expr {-0.99e-16 * 1.8}] channel 1.8] [galeak::gates::Pico 0.99e-16 total 1.8]
} -result {{under 0.0001} 0.000101 {under 0.0001} 9.9e-05}

test gates-3.1 {the deciding mechanism lies in the direction of the verdict, in both orders} -body {
    set upper {subthreshold 5e-13 gidl 1e-12 junction 2e-13}
    set lower {subthreshold 1e-13 gidl 2e-13 junction 9e-13}
    list [galeak::gates decisive $upper $lower confirmed] [galeak::gates decisive $lower $upper confirmed] \
        [galeak::gates decisive $upper $lower contradicted] [galeak::gates decisive $lower $upper contradicted]
} -result {gidl junction junction gidl}

test gates-3.2 {a tie names the largest difference either way} -body {
    list [galeak::gates decisive {gidl 1e-13 junction 5e-13} {gidl 2e-13 junction 1e-13} tied] \
        [galeak::gates decisive {gidl 3e-13 junction 5e-13} {gidl 1e-13 junction 4e-13} tied]
} -result {junction gidl}

test gates-3.3 {a part on one side only counts against zero} -body {
    galeak::gates decisive {subthreshold 1e-13} {junction 2e-13} contradicted
} -result junction

test gates-3.4 {no part on either side fails} -body {
    galeak::gates decisive {} {} tied
} -returnCodes error -result {no mechanism carries a part on either side}

test gates-4.1 {the pattern judges the largest state against the smallest, in both orders of the rows} -body {
    set rows {{!A&!B 1e-13 1e-14 {0 1}} {!A&B 4e-13 3e-13 0} {A&!B 2e-13 2e-13 1} {A&B 9e-12 5e-12 {}}}
    set result {}
    foreach order [list $rows [lreverse $rows]] {
        foreach row [galeak::gates pattern [gate nand2 NAND 2 $order] 1.0] {
            lappend result [dict get $row largest] [dict get $row smallest] [dict get $row verdict]
        }
    }
    set result
} -result {A&B !A&!B confirmed A&B !A&!B confirmed A&B !A&!B confirmed A&B !A&!B confirmed}

test gates-4.2 {the position lists the single off states from the output to the rail and judges the first against the last} -body {
    set rows {{A&B&!C 3e-13 1e-13 2} {!A&B&C 1e-13 3e-13 0} {A&!B&C 2e-13 2e-13 1} {A&B&C 1e-12 1e-12 {}}}
    lmap row [galeak::gates position [gate nand3 NAND 3 $rows] 1.0] {
        list [dict get $row quantity] [dict get $row states] [dict get $row verdict]
    }
} -result {{total {!A&B&C A&!B&C A&B&!C} contradicted} {channel {!A&B&C A&!B&C A&B&!C} confirmed}}

test gates-4.3 {a single off state missing from the table fails} -body {
    set rows {{A&B&!C 3e-13 1e-13 2} {!A&B&C 1e-13 3e-13 0} {A&B&C 1e-12 1e-12 {}}}
    galeak::gates position [gate nand3 NAND 3 $rows] 1.0
} -returnCodes error -result {nand3: no state has only B off in the stack}

test gates-4.4 {the depth judges each gate against the next deeper one, given in either order} -body {
    set two [gate nand2 NAND 2 {{!A&!B 4e-13 4e-13 {0 1}} {A&B 1e-12 1e-12 {}}}]
    set three [gate nand3 NAND 3 {{!A&!B&!C 1e-13 5e-13 {0 1 2}} {A&B&C 1e-12 1e-12 {}}}]
    set result {}
    foreach gates [list [list $two $three] [list $three $two]] {
        foreach row [galeak::gates depth $gates 1.0] {
            lappend result [list [dict get $row shallow] [dict get $row compared] [dict get $row quantity] [dict get $row verdict]]
        }
    }
    set result
} -result {{nand2 stack total confirmed} {nand2 stack channel contradicted} {nand2 mean total confirmed} {nand2 mean channel contradicted} {nand2 stack total confirmed} {nand2 stack channel contradicted} {nand2 mean total confirmed} {nand2 mean channel contradicted}}

test gates-4.5 {a gate with no state of the whole stack off fails} -body {
    set two [gate nand2 NAND 2 {{!A&B 4e-13 4e-13 0} {A&B 1e-12 1e-12 {}}}]
    set three [gate nand3 NAND 3 {{!A&!B&!C 1e-13 5e-13 {0 1 2}}}]
    galeak::gates depth [list $two $three] 1.0
} -returnCodes error -result {nand2: no state has the whole stack off}

test gates-4.6 {two gates of one function and depth fail} -body {
    set one [gate nand2 NAND 2 {{!A&!B 4e-13 4e-13 {0 1}}}]
    set other [gate nand2_2 NAND 2 {{!A&!B 4e-13 4e-13 {0 1}}}]
    galeak::gates depth [list $one $other] 1.0
} -returnCodes error -result {nand2 and nand2_2 both have a stack of 2}

test gates-4.7 {the mean over states weights each state alike: (1 + 2 + 3 + 6) / 4 = 3 against (2 + 4) / 2 = 3 on the total} -body {
    set two [gate nand2 NAND 2 {{!A&!B 1e-13 1e-14 {0 1}} {!A&B 2e-13 4e-14 0} {A&!B 3e-13 3e-14 1} {A&B 6e-13 5e-14 {}}}]
    set three [gate nand3 NAND 3 {{!A&!B&!C 2e-13 1e-14 {0 1 2}} {A&B&C 4e-13 1e-14 {}}}]
    lmap row [galeak::gates depth [list $two $three] 1.0] {
        if {[dict get $row compared] ne "mean"} { continue }
        list [dict get $row quantity] [format %.4g [dict get $row high]] [format %.4g [dict get $row low]] [dict get $row verdict]
    }
} -result {{total 3e-13 3e-13 tied} {channel 3.25e-14 1e-14 confirmed}}

test gates-5.1 {a job whose state table lacks a state fails with the state named} -body {
    set source [file join $build tt_025C_1v80 ${kit}__nand2_1]
    if {![file readable [file join $source states.csv]]} {
        error "no job at $source; run make first"
    }
    set folder [file join [scratch gates] ${kit}__nand2_1]
    file copy $source $folder
    set lines [split [string trim [read_text [file join $folder states.csv]]] "\n"]
    write_text [file join $folder states.csv] "[join [lsearch -all -inline -not $lines {!A&B,*}] \n]\n"
    galeak::gates gate $folder ${kit}__nand2_1 1.8
} -returnCodes error -match glob -result {*state !A&B has no *}

test gates-5.2 {the job of nand2_1 at tt gives its four states with their off devices from the output to the rail} -body {
    set folder [file join $build tt_025C_1v80 ${kit}__nand2_1]
    if {![file readable [file join $folder states.csv]]} {
        error "no job at $folder; run make first"
    }
    lmap state [dict get [galeak::gates gate $folder ${kit}__nand2_1 1.8] states] {
        list [dict get $state when] [dict get $state off]
    }
} -result {{!A&!B {0 1}} {!A&B 0} {A&!B 1} {A&B {}}}

cleanupTests
