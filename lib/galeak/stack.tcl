namespace eval ::galeak::stack {
    namespace export groups chains off_group reorder shorted subcircuit
    namespace ensemble create
}

# Parallel fingers merged: devices of one model with the same gate and bulk
# between the same two nodes, source and drain in either order. Each group
# is a dict of gate, bulk, model, kind, ends (sorted) and devices (names).
proc ::galeak::stack::groups {devices} {
    set merged {}
    foreach device $devices {
        set ends [lsort [list [dict get $device drain] [dict get $device source]]]
        set key [list [dict get $device model] [dict get $device gate] [dict get $device bulk] $ends]
        if {![dict exists $merged $key]} {
            dict set merged $key [dict create gate [dict get $device gate] bulk [dict get $device bulk] \
                model [dict get $device model] kind [::galeak::switch kind $device] ends $ends devices {}]
        }
        set group [dict get $merged $key]
        dict lappend group devices [dict get $device name]
        dict set merged $key $group
    }
    return [dict values $merged]
}

# Every series chain of two or more groups from a rail to an output or
# internal node. A middle node must be internal, join exactly two groups of
# one kind and drive no gate. Each chain is a dict of rail, top and groups,
# listed from the rail to the top.
proc ::galeak::stack::chains {description groups} {
    set rails {}
    foreach pg [dict get $description pg_pins] {
        dict set rails [dict get $pg name] 1
    }
    set ports [dict get $description ports]
    set inputs [::galeak::states inputs $description]
    set gates {}
    foreach device [dict get $description devices] {
        dict set gates [dict get $device gate] 1
    }
    set attached {}
    set index 0
    foreach group $groups {
        foreach node [dict get $group ends] {
            dict lappend attached $node $index
        }
        incr index
    }
    set chains {}
    set index 0
    foreach group $groups {
        set start $index
        incr index
        set rail {}
        foreach node [dict get $group ends] {
            if {[dict exists $rails $node]} { lappend rail $node }
        }
        if {[llength $rail] != 1} { continue }
        set members [list $group]
        set current $start
        set node [Other $group $rail]
        while {[Middle $node $ports $gates $attached]} {
            set next [lindex [lsearch -all -inline -not -exact [dict get $attached $node] $current] 0]
            set following [lindex $groups $next]
            if {[dict get $following kind] ne [dict get $group kind] || [lsearch -exact $members $following] >= 0} {
                break
            }
            lappend members $following
            set current $next
            set node [Other $following $node]
        }
        if {[llength $members] < 2 || [dict exists $rails $node] || $node in $inputs || [Middle $node $ports $gates $attached]} {
            continue
        }
        lappend chains [dict create rail [lindex $rail 0] top $node groups $members]
    }
    return $chains
}

proc ::galeak::stack::Other {group node} {
    set ends [dict get $group ends]
    if {[lindex $ends 0] eq $node} { return [lindex $ends 1] }
    return [lindex $ends 0]
}

proc ::galeak::stack::Middle {node ports gates attached} {
    expr {$node ni $ports && ![dict exists $gates $node]
        && [dict exists $attached $node] && [llength [dict get $attached $node]] == 2}
}

# the index in the chain of its only off group under the node values, or
# -1 when none, more than one, or an unknown gate
proc ::galeak::stack::off_group {chain values} {
    set off -1
    set index 0
    foreach group [dict get $chain groups] {
        set gate [dict get $values [dict get $group gate]]
        if {$gate eq "X"} { return -1 }
        set conducts [expr {[dict get $group kind] eq "n" ? $gate : !$gate}]
        if {!$conducts} {
            if {$off >= 0} { return -1 }
            set off $index
        }
        incr index
    }
    return $off
}

# The devices with the gate nets of two groups exchanged. The off group
# moves to the other end: from the rail end to the top, from anywhere else
# to the rail end. Returns {devices target}.
proc ::galeak::stack::reorder {devices chain off} {
    set groups [dict get $chain groups]
    set last [expr {[llength $groups] - 1}]
    if {$off < 0 || $off > $last} {
        throw [list GALEAK STACK POSITION $off] "chain has no group $off"
    }
    set target [expr {$off == 0 ? $last : 0}]
    set moved [lindex $groups $off]
    set other [lindex $groups $target]
    set gates {}
    foreach name [dict get $moved devices] {
        dict set gates $name [dict get $other gate]
    }
    foreach name [dict get $other devices] {
        dict set gates $name [dict get $moved gate]
    }
    return [list [exchange $devices $gates] $target]
}

# the devices with the gate nets given by name
proc ::galeak::stack::exchange {devices gates} {
    set result {}
    set found 0
    foreach device $devices {
        if {[dict exists $gates [dict get $device name]]} {
            dict set device gate [dict get $gates [dict get $device name]]
            incr found
        }
        lappend result $device
    }
    if {$found != [dict size $gates]} {
        throw {GALEAK STACK DEVICE} "gate exchange names a device that is not in the netlist"
    }
    return $result
}

# the power and ground pins that conducting devices join under the node
# values; a device of unknown gate counts as conducting
proc ::galeak::stack::shorted {description devices values} {
    set parent {}
    foreach device $devices {
        foreach terminal {drain source} {
            dict set parent [dict get $device $terminal] [dict get $device $terminal]
        }
    }
    foreach device $devices {
        set gate [dict get $values [dict get $device gate]]
        if {$gate ne "X" && $gate == ([::galeak::switch kind $device] eq "p")} { continue }
        ::galeak::switch::Join parent [dict get $device drain] [dict get $device source]
    }
    set power {}
    set ground {}
    foreach pg [dict get $description pg_pins] {
        set name [dict get $pg name]
        if {![dict exists $parent $name]} { continue }
        switch -- [dict get $pg pg_type] {
            primary_power - backup_power - internal_power { lappend power $name }
            primary_ground - backup_ground { lappend ground $name }
        }
    }
    set pairs {}
    foreach high $power {
        foreach low $ground {
            if {[::galeak::switch::Find parent $high] eq [::galeak::switch::Find parent $low]} {
                lappend pairs [list $high $low]
            }
        }
    }
    return $pairs
}

# the subcircuit text of a cell with the given devices
proc ::galeak::stack::subcircuit {description devices} {
    set lines [list ".subckt [dict get $description cell] [join [dict get $description ports] { }]"]
    foreach device $devices {
        set words [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] [dict get $device model]]
        dict for {key value} [dict get $device parameters] {
            lappend words $key=$value
        }
        lappend lines [join $words { }]
    }
    lappend lines .ends
    return "[join $lines \n]\n"
}

package provide galeak::stack 0.1
