namespace eval ::galeak::gates {
    namespace export chain channel verdict decisive gate pattern depth position report
    namespace ensemble create
    variable verdicts {confirmed contradicted tied}
}

# The gate's one series chain between a rail and its output, through a
# group gated by each input once. Returns a dict of rail, output, and
# groups and inputs listed from the output to the rail.
proc ::galeak::gates::chain {description} {
    set cell [dict get $description cell]
    set inputs [::galeak::states inputs $description]
    set outputs [dict keys [::galeak::states outputs $description]]
    set found {}
    foreach chain [::galeak::stack chains $description [::galeak::stack groups [dict get $description devices]]] {
        if {[dict get $chain top] ni $outputs} { continue }
        set gates [lmap group [dict get $chain groups] {dict get $group gate}]
        if {[lsort $gates] ne [lsort $inputs]} { continue }
        lappend found $chain
    }
    if {[llength $found] != 1} {
        set count [expr {[llength $found] ? "[llength $found] series chains" : "no series chain"}]
        throw [list GALEAK GATES CHAIN $cell] "$cell: $count from a rail to [join $outputs { or }] through a device of each input [join $inputs {, }], where the stack analysis needs exactly one"
    }
    set chain [lindex $found 0]
    set groups [lreverse [dict get $chain groups]]
    return [dict create rail [dict get $chain rail] output [dict get $chain top] groups $groups \
        inputs [lmap group $groups {dict get $group gate}]]
}

# The channel current in A through the group at the chain's rail in one
# state, summed over its fingers: into VGND for an n chain, out of VPWR
# for a p chain, so that leakage towards the ground rail is positive in
# both. measured holds each device's quantities in that state.
proc ::galeak::gates::channel {description chain measured} {
    set rail [dict get $chain rail]
    set devices {}
    foreach device [dict get $description devices] {
        dict set devices [dict get $device name] $device
    }
    set groups [dict get $chain groups]
    set sense [expr {[dict get [lindex $groups end] kind] eq "n" ? 1 : -1}]
    set current 0.0
    foreach name [dict get [lindex $groups end] devices] {
        if {![dict exists $measured $name]} {
            throw [list GALEAK GATES DEVICE $name] "[dict get $description cell]: device $name has no operating point"
        }
        set device [dict get $devices $name]
        foreach element [::galeak::terminals elements $device [dict get $measured $name]] {
            if {[dict get $element mechanism] ne "channel"} { continue }
            set into [expr {[dict get $device [dict get $element to]] eq $rail ? 1 : -1}]
            set current [expr {$current + $into * [dict get $element current]}]
        }
    }
    return [expr {$sense * $current}]
}

# The verdict on a claim that expected exceeds other, both in W at a pin
# voltage: tied when the two lie within the replay bound of each other.
proc ::galeak::gates::verdict {expected other voltage} {
    if {[::galeak::bound agree $expected $other $voltage]} {
        return tied
    }
    expr {$expected > $other ? "confirmed" : "contradicted"}
}

# The mechanism whose part differs most between the expected side and the
# other, in the direction of the verdict; for a tie the largest difference
# either way. Each side is a dict of mechanism to W.
proc ::galeak::gates::decisive {expected other verdict} {
    set best {}
    foreach name [lsort -unique [concat [dict keys $expected] [dict keys $other]]] {
        set difference [expr {[Part $expected $name] - [Part $other $name]}]
        set weight [switch -- $verdict {
            confirmed { expr {$difference} }
            contradicted { expr {-$difference} }
            tied { expr {abs($difference)} }
            default { throw [list GALEAK GATES VERDICT $verdict] "\"$verdict\" is not a verdict" }
        }]
        if {$best eq "" || $weight > [lindex $best 1]} {
            set best [list $name $weight]
        }
    }
    if {$best eq ""} {
        throw {GALEAK GATES MECHANISM} "no mechanism carries a part on either side"
    }
    return [lindex $best 0]
}

proc ::galeak::gates::Part {parts name} {
    expr {[dict exists $parts $name] ? [dict get $parts $name] : 0.0}
}

# One gate's job at a corner: its chain and each state's total, channel
# current through the chain, power by mechanism and off groups, listed
# from the output to the rail. The channel current is charged to
# subthreshold in a state with an off group, and to the on path where the
# whole chain conducts.
proc ::galeak::gates::gate {folder cell vdd} {
    lassign [::galeak::characterise saved $folder] description switched
    set chain [chain $description]
    set job [::galeak::mechanisms read_job $folder $cell]
    set totals {}
    foreach row [dict get $job rows] {
        dict set totals [dict get $row state] [dict get $row P_total]
    }
    set split {}
    foreach state [::galeak::mechanisms cell $job $vdd] {
        dict set split [dict get $state when] [::galeak::mechanisms::ByMechanism [dict get $state power]]
    }
    set states {}
    foreach line $switched {
        set when [dict get $line when]
        if {![dict exists $totals $when]} {
            throw [list GALEAK GATES STATE $cell $when] "$cell: state $when has no row in [file join $folder states.csv]"
        }
        set off {}
        set index 0
        foreach group [dict get $chain groups] {
            set value [dict get $line nodes [dict get $group gate]]
            if {$value ni {0 1}} {
                throw [list GALEAK GATES STATE $cell $when] "$cell: input [dict get $group gate] is \"$value\" in state $when"
            }
            if {$value == ([dict get $group kind] eq "p")} { lappend off $index }
            incr index
        }
        set current [channel $description $chain [dict get $job measured $when]]
        set path [expr {[llength $off] ? "subthreshold" : "path"}]
        lappend states [dict create when $when total [dict get $totals $when] parts [dict get $split $when] \
            channel $current channel_parts [dict create $path [expr {$current * $vdd}]] off $off]
    }
    if {[llength $states] != [dict size $totals]} {
        throw [list GALEAK GATES STATE $cell] "$cell: states.csv holds [dict size $totals] states, the switch-level table [llength $states]"
    }
    set kind [dict get [lindex [dict get $chain groups] 0] kind]
    return [dict create cell $cell function [expr {$kind eq "n" ? "NAND" : "NOR"}] \
        depth [llength [dict get $chain groups]] chain $chain states $states]
}

# the value and the parts of a state on one quantity, in W
proc ::galeak::gates::Side {state quantity vdd} {
    if {$quantity eq "total"} {
        return [list [dict get $state total] [dict get $state parts]]
    }
    return [list [expr {[dict get $state channel] * $vdd}] [dict get $state channel_parts]]
}

proc ::galeak::gates::Judge {expected other vdd} {
    lassign $expected value parts
    lassign $other otherValue otherParts
    set verdict [verdict $value $otherValue $vdd]
    return [list $verdict [decisive $parts $otherParts $verdict]]
}

proc ::galeak::gates::Mean {states quantity vdd} {
    set sum 0.0
    set parts {}
    foreach state $states {
        lassign [Side $state $quantity $vdd] value stateParts
        set sum [expr {$sum + $value}]
        dict for {name part} $stateParts {
            dict set parts $name [expr {[Part $parts $name] + $part / [llength $states]}]
        }
    }
    return [list [expr {$sum / [llength $states]}] $parts]
}

# Leakage depends on the input pattern: the largest state over the
# smallest, on the total and on the channel current.
proc ::galeak::gates::pattern {gate vdd} {
    set rows {}
    foreach quantity {total channel} {
        set largest {}
        set smallest {}
        foreach state [dict get $gate states] {
            set value [lindex [Side $state $quantity $vdd] 0]
            if {$largest eq "" || $value > [lindex [Side $largest $quantity $vdd] 0]} { set largest $state }
            if {$smallest eq "" || $value < [lindex [Side $smallest $quantity $vdd] 0]} { set smallest $state }
        }
        set high [Side $largest $quantity $vdd]
        set low [Side $smallest $quantity $vdd]
        lassign [Judge $high $low $vdd] verdict mechanism
        lappend rows [dict create quantity $quantity largest [dict get $largest when] high [lindex $high 0] \
            smallest [dict get $smallest when] low [lindex $low 0] verdict $verdict mechanism $mechanism]
    }
    return $rows
}

# The state with every group of the chain off
proc ::galeak::gates::StackOff {gate} {
    foreach state [dict get $gate states] {
        if {[llength [dict get $state off]] == [dict get $gate depth]} {
            return $state
        }
    }
    throw [list GALEAK GATES STATE [dict get $gate cell]] "[dict get $gate cell]: no state has the whole stack off"
}

# Deeper stacks leak less: each gate against the next deeper gate of its
# function, on the state with the whole stack off and on the mean over
# states, each on the total and on the channel current.
proc ::galeak::gates::depth {gates vdd} {
    set rows {}
    foreach function {NAND NOR} {
        set members [lsort -integer -index 1 [lmap gate $gates {
            expr {[dict get $gate function] eq $function ? [list $gate [dict get $gate depth]] : [continue]}
        }]]
        foreach shallow [lrange $members 0 end-1] deep [lrange $members 1 end] {
            set shallow [lindex $shallow 0]
            set deep [lindex $deep 0]
            if {[dict get $shallow depth] == [dict get $deep depth]} {
                throw [list GALEAK GATES DEPTH [dict get $deep cell]] "[dict get $shallow cell] and [dict get $deep cell] both have a stack of [dict get $deep depth]"
            }
            foreach compared {stack mean} {
                foreach quantity {total channel} {
                    if {$compared eq "stack"} {
                        set expected [Side [StackOff $shallow] $quantity $vdd]
                        set other [Side [StackOff $deep] $quantity $vdd]
                    } else {
                        set expected [Mean [dict get $shallow states] $quantity $vdd]
                        set other [Mean [dict get $deep states] $quantity $vdd]
                    }
                    lassign [Judge $expected $other $vdd] verdict mechanism
                    lappend rows [dict create function $function shallow [dict get $shallow cell] deep [dict get $deep cell] \
                        compared $compared quantity $quantity high [lindex $expected 0] low [lindex $other 0] \
                        verdict $verdict mechanism $mechanism]
                }
            }
        }
    }
    return $rows
}

# A single off device leaks more next to the output than next to the
# rail: the states with exactly one group of the chain off, from the
# output to the rail, the first judged against the last.
proc ::galeak::gates::position {gate vdd} {
    set single {}
    foreach state [dict get $gate states] {
        if {[llength [dict get $state off]] == 1} {
            dict set single [dict get $state off] $state
        }
    }
    set ordered {}
    for {set index 0} {$index < [dict get $gate depth]} {incr index} {
        if {![dict exists $single $index]} {
            throw [list GALEAK GATES STATE [dict get $gate cell]] "[dict get $gate cell]: no state has only [lindex [dict get $gate chain inputs] $index] off in the stack"
        }
        lappend ordered [dict get $single $index]
    }
    set rows {}
    foreach quantity {total channel} {
        set values [lmap state $ordered {lindex [Side $state $quantity $vdd] 0}]
        lassign [Judge [Side [lindex $ordered 0] $quantity $vdd] [Side [lindex $ordered end] $quantity $vdd] $vdd] verdict mechanism
        lappend rows [dict create quantity $quantity states [lmap state $ordered {dict get $state when}] \
            values $values verdict $verdict mechanism $mechanism]
    }
    return $rows
}

proc ::galeak::gates::Short {cell} {
    return [::galeak::findings short_name $cell]
}

proc ::galeak::gates::Label {mechanism} {
    return [dict get $::galeak::mechanisms::labels $mechanism]
}

# A value in pW, or a channel current given as W at vdd in pA. A current
# under the solver's resolution is printed as such, not as its digits.
proc ::galeak::gates::Pico {value quantity vdd} {
    if {$quantity eq "channel"} {
        set value [expr {$value / $vdd}]
        set resolution [dict get $::galeak::log::limits resolution]
        if {abs($value) < $resolution} {
            return "under [format %g [expr {$resolution * 1e12}]]"
        }
    }
    return [format %.4g [expr {$value * 1e12}]]
}

proc ::galeak::gates::Ratio {high low quantity vdd} {
    if {$low <= 0 || $high <= 0 || [string match under* [Pico $low $quantity $vdd]]} { return "" }
    return [format %.3g [expr {double($high) / $low}]]
}

proc ::galeak::gates::Quantity {quantity} {
    dict get {total {total pW} channel {channel pA}} $quantity
}

# the last cells of a row: the ratio, the verdict and its mechanism
proc ::galeak::gates::Judged {row high low vdd} {
    return "[Ratio $high $low [dict get $row quantity] $vdd] | [dict get $row verdict] | [Label [dict get $row mechanism]] |"
}

# The report. gates are the results of gate, in the order of the list.
proc ::galeak::gates::report {cornerName vdd gates command} {
    variable verdicts
    set prefix [::galeak::findings prefix [lmap gate $gates {dict get $gate cell}]]
    set lines [list "# Stacks in NAND and NOR gates at $cornerName" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    lappend lines "Cells are named without the kit prefix `$prefix`. Three claims of \"Leakage Power Analysis and Comparison of Deep Submicron Logic Gates\" are tested here on the gates' jobs at $cornerName, each twice: on the channel current through the gate's series stack, which the document models, and on the state's total, P_total of the job's state table, which the library's VPWR group holds with the n-well current charged to VPWR. A claim is confirmed where the value that it expects to be larger exceeds the other by more than the replay bound (5 % of the larger value, and at least 1e-15 A times $vdd V), contradicted where the other exceeds it by more than the bound, and tied otherwise. A channel current is compared as its power at $vdd V. A channel current under [dict get $::galeak::log::limits resolution] A, what the solver resolves, is given as under that value, and it ties with any other such current under the bound's floor." ""
    lappend lines "Each verdict names the mechanism whose power differs most between the two sides in the direction of the verdict, and for a tie in either direction. The totals are split by mechanism as `mechanisms.md` splits the lpflow cells. The channel current through the stack is subthreshold current in a state with a device of the stack off, and an on path where the whole stack conducts and carries what the other network leaks." ""

    # each gate's rows with its name
    set patterns {}
    set depths [depth $gates $vdd]
    set positions {}
    foreach gate $gates {
        foreach row [pattern $gate $vdd] {
            lappend patterns [dict merge $row [dict create cell [dict get $gate cell]]]
        }
        foreach row [position $gate $vdd] {
            lappend positions [dict merge $row [dict create cell [dict get $gate cell]]]
        }
    }
    lappend lines "## Verdicts" ""
    lappend lines "| claim | judged on | confirmed | contradicted | tied |" "|---|---|---|---|---|"
    foreach {claim rows} [list "input pattern" $patterns "stack depth" $depths "position in the stack" $positions] {
        foreach quantity {channel total} {
            set counts {}
            foreach verdict $verdicts { dict set counts $verdict 0 }
            foreach row $rows {
                if {[dict get $row quantity] eq $quantity} { dict incr counts [dict get $row verdict] }
            }
            lappend lines "| $claim | $quantity | [join [dict values $counts] { | }] |"
        }
    }
    lappend lines ""

    lappend lines "## Series stacks" ""
    lappend lines "Each gate's stack is read from its netlist as the one series chain of devices from a rail to the output with a device gated by each input. Its middle nodes are internal, join exactly two devices of one kind and drive no gate. Parallel fingers count as one device. The place of a device in the stack is its place in this chain, not its pin's name." ""
    lappend lines "| gate | rail | devices from the output to the rail |" "|---|---|---|"
    foreach gate $gates {
        set chain [dict get $gate chain]
        set devices [lmap group [dict get $chain groups] {string cat [dict get $group gate] " (" [join [dict get $group devices] {, }] ")"}]
        lappend lines "| [Short [dict get $gate cell]] | [dict get $chain rail] | [join $devices {, }] |"
    }
    lappend lines ""

    lappend lines "## Input pattern" ""
    lappend lines "The document's section 2 states that leakage depends on the input pattern. The largest state of each gate is judged against its smallest." ""
    lappend lines "| gate | judged on | largest | state | smallest | state | ratio | verdict | mechanism |" "|---|---|---|---|---|---|---|---|---|"
    foreach row $patterns {
        set quantity [dict get $row quantity]
        lappend lines "| [Short [dict get $row cell]] | [Quantity $quantity] | [Pico [dict get $row high] $quantity $vdd] | `[dict get $row largest]` | [Pico [dict get $row low] $quantity $vdd] | `[dict get $row smallest]` | [Judged $row [dict get $row high] [dict get $row low] $vdd]"
    }
    lappend lines ""

    lappend lines "## Stack depth" ""
    lappend lines "The document's section 4 and its Table 2 state that a deeper stack leaks less. Each gate is judged against the next deeper gate of its function, on the state with the whole stack off (NAND with every input low, NOR with every input high) and on the mean over all states, each state weighted alike as in the document." ""
    lappend lines "| shallower | deeper | state | judged on | shallower | deeper | ratio | verdict | mechanism |" "|---|---|---|---|---|---|---|---|---|"
    foreach row $depths {
        set quantity [dict get $row quantity]
        set compared [dict get {stack {whole stack off} mean {mean over states}} [dict get $row compared]]
        lappend lines "| [Short [dict get $row shallow]] | [Short [dict get $row deep]] | $compared | [Quantity $quantity] | [Pico [dict get $row high] $quantity $vdd] | [Pico [dict get $row low] $quantity $vdd] | [Judged $row [dict get $row high] [dict get $row low] $vdd]"
    }
    lappend lines ""

    lappend lines "## Position in the stack" ""
    lappend lines "The document's section 5 and its Table 3 state that a single off device of the stack leaks more next to the output than next to the rail. The states with exactly one device of the stack off are listed by that device's place from the output to the rail, and the first is judged against the last." ""
    lappend lines "| gate | judged on | states from the output to the rail | values | ratio | verdict | mechanism |" "|---|---|---|---|---|---|---|"
    foreach row $positions {
        set quantity [dict get $row quantity]
        set values [dict get $row values]
        set states [lmap when [dict get $row states] {string cat ` $when `}]
        lappend lines "| [Short [dict get $row cell]] | [Quantity $quantity] | [join $states {, }] | [join [lmap value $values {Pico $value $quantity $vdd}] {, }] | [Judged $row [lindex $values 0] [lindex $values end] $vdd]"
    }
    return "[join $lines \n]\n"
}

package provide galeak::gates 0.1
