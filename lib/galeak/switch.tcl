namespace eval ::galeak::switch {
    namespace export evaluate sequence off_devices on_devices kind
    namespace ensemble create
}

proc ::galeak::switch::kind {device} {
    set model [dict get $device model]
    if {[string match *pfet* $model]} { return p }
    if {[string match *nfet* $model]} { return n }
    throw [list GALEAK SWITCH MODEL $model] "device [dict get $device name] has model $model, neither nfet nor pfet"
}

# 1 on, 0 off, X unknown
proc ::galeak::switch::Conducts {device values} {
    set gate [dict get $values [dict get $device gate]]
    if {$gate eq "X"} { return X }
    if {[kind $device] eq "n"} { return $gate }
    return [expr {!$gate}]
}

# Node values of a netlist with the driven nodes fixed. A node that no
# conducting path ties to a driven node keeps its previous value (charge
# held on the node); two levels reaching one node give X.
proc ::galeak::switch::evaluate {devices driven {previous {}}} {
    set nodes {}
    foreach device $devices {
        foreach terminal {drain gate source} {
            dict set nodes [dict get $device $terminal] 1
        }
    }
    set values {}
    foreach node [dict keys $nodes] {
        if {[dict exists $driven $node]} {
            dict set values $node [dict get $driven $node]
        } elseif {[dict exists $previous $node]} {
            dict set values $node [dict get $previous $node]
        } else {
            dict set values $node X
        }
    }
    # the iteration count bounds a netlist that oscillates
    for {set pass 0} {$pass < 100} {incr pass} {
        set next [Settle $devices $driven $values]
        set changed 0
        dict for {node value} $next {
            if {[dict get $values $node] ne $value} {
                set changed 1
                break
            }
        }
        if {!$changed} {
            return $values
        }
        set values $next
    }
    throw {GALEAK SWITCH LOOP} "switch-level evaluation did not settle in 100 passes"
}

proc ::galeak::switch::Settle {devices driven values} {
    # undriven nodes joined by conducting devices; a driven node joins nothing
    # but gives its level to what it reaches
    set parent {}
    foreach node [dict keys $values] {
        if {![dict exists $driven $node]} { dict set parent $node $node }
    }
    set reached {}
    set maybe {}
    foreach device $devices {
        set state [Conducts $device $values]
        if {$state eq "X"} {
            lappend maybe $device
            continue
        }
        if {$state ne "1"} { continue }
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {[dict exists $parent $drain] && [dict exists $parent $source]} {
            Join parent $drain $source
        } elseif {[dict exists $parent $drain]} {
            lappend reached $drain [dict get $driven $source]
        } elseif {[dict exists $parent $source]} {
            lappend reached $source [dict get $driven $drain]
        }
    }
    set levels {}
    foreach {node level} $reached {
        dict set levels [Find parent $node] $level 1
    }
    set groups {}
    foreach node [dict keys $parent] {
        dict lappend groups [Find parent $node] $node
    }
    set next {}
    foreach node [dict keys $values] {
        if {[dict exists $driven $node]} { dict set next $node [dict get $driven $node] }
    }
    dict for {root members} $groups {
        # held charge of unknown level yields to a known one
        set kept {}
        foreach node $members {
            if {[dict get $values $node] ne "X"} {
                dict set kept [dict get $values $node] 1
            }
        }
        if {[dict exists $levels $root]} {
            set value [expr {[dict size [dict get $levels $root]] == 1 ? [lindex [dict keys [dict get $levels $root]] 0] : "X"}]
        } elseif {[dict size $kept] == 1} {
            set value [lindex [dict keys $kept] 0]
        } else {
            set value X
        }
        foreach node $members {
            dict set next $node $value
        }
    }
    # A device of unknown gate between unequal nodes leaves the undriven
    # side unknown, unless that side is tied to a driven node and the other
    # holds only charge.
    foreach device $maybe {
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {[dict get $next $drain] eq [dict get $next $source]} { continue }
        set strong {}
        foreach node [list $drain $source] {
            dict set strong $node [expr {[dict exists $driven $node] || [dict exists $levels [Find parent $node]]}]
        }
        foreach node [list $drain $source] other [list $source $drain] {
            if {[dict exists $driven $node]} { continue }
            if {[dict get $strong $node] && ![dict get $strong $other]} { continue }
            foreach member [dict get $groups [Find parent $node]] { dict set next $member X }
        }
    }
    return $next
}

proc ::galeak::switch::Find {parentVar node} {
    upvar 1 $parentVar parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc ::galeak::switch::Join {parentVar a b} {
    upvar 1 $parentVar parent
    set ra [Find parent $a]
    set rb [Find parent $b]
    if {$ra ne $rb} { dict set parent $ra $rb }
}

# Evaluate a list of input steps in order, each keeping the nodes that the
# step before left undriven. Returns the values after the last step.
proc ::galeak::switch::sequence {devices supplies steps} {
    set values {}
    foreach step $steps {
        set values [evaluate $devices [dict merge $supplies $step] $values]
    }
    return $values
}

proc ::galeak::switch::off_devices {devices values} {
    return [Conducting $devices $values 0]
}

proc ::galeak::switch::on_devices {devices values} {
    return [Conducting $devices $values 1]
}

# the names of the devices whose channel state is level
proc ::galeak::switch::Conducting {devices values level} {
    set result {}
    foreach device $devices {
        if {[Conducts $device $values] eq $level} {
            lappend result [dict get $device name]
        }
    }
    return $result
}

package provide galeak::switch 0.1
