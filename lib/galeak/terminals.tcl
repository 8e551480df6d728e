namespace eval ::galeak::terminals {
    namespace export quantities vector elements currents pins polarity
    namespace ensemble create
    # BSIM4 operating-point quantities read for each device, as ngspice's
    # b4v5ask.c names them; each already includes the multiplier
    variable quantities {id vds ibd ibs igidl igisl isub igs igd igb igcs igcd}
}

proc ::galeak::terminals::quantities {} {
    variable quantities
    return $quantities
}

# The BSIM4 instance of a device. The kit wraps each model in a subcircuit
# whose one MOSFET is named after the model with an m in front.
proc ::galeak::terminals::vector {instance device quantity} {
    set name [string tolower [dict get $device name]]
    if {[string index $name 0] eq "m"} {
        return "@m.x$instance.$name\[$quantity\]"
    }
    return "@m.x$instance.$name.m[string tolower [dict get $device model]]\[$quantity\]"
}

# BSIM4 computes a PMOS in the frame of an NMOS with every voltage and
# current times its type, -1
proc ::galeak::terminals::polarity {device} {
    switch -- [::galeak::switch kind $device] {
        n { return 1 }
        p { return -1 }
    }
}

# The current paths of one device, each a dict of mechanism, from, to and
# current in A flowing from the one terminal to the other. values holds the
# device's quantities.
#
# The kit's cards give version 4.5, so ngspice runs its BSIM4v5 code. The
# signs are those of its load function (bsim4v5/b4v5ld.c, the same stamps
# as bsim4/b4ld.c), where every current is computed in the NMOS frame and
# stamped times the type. The channel current id flows from the drain to
# the source of the device's mode, which is reversed when vds is negative.
# ibd and ibs flow from the bulk into the drain and the source junctions.
# igidl flows from the drain and igisl from the source into the bulk, isub
# from the mode's drain into the bulk. igs, igd and igb flow from the gate
# to the source, drain and bulk, igcs and igcd from the gate to the mode's
# source and drain.
proc ::galeak::terminals::elements {device values} {
    set type [polarity $device]
    foreach name [quantities] {
        if {![dict exists $values $name]} {
            throw [list GALEAK TERMINALS MISSING [dict get $device name] $name] "device [dict get $device name] has no $name"
        }
        set $name [dict get $values $name]
    }
    if {$vds >= 0} {
        set drain drain
        set source source
    } else {
        set drain source
        set source drain
    }
    set result {}
    foreach {mechanism from to current} [list \
        channel $drain $source $id \
        junction bulk drain $ibd \
        junction bulk source $ibs \
        gidl drain bulk $igidl \
        gisl source bulk $igisl \
        impact $drain bulk $isub \
        gate gate source $igs \
        gate gate drain $igd \
        gate gate bulk $igb \
        gate gate $source $igcs \
        gate gate $drain $igcd] {
        lappend result [dict create mechanism $mechanism from $from to $to current [expr {$type * $current}]]
    }
    return $result
}

# the current into each terminal of a device
proc ::galeak::terminals::currents {device values} {
    set into {drain 0.0 gate 0.0 source 0.0 bulk 0.0}
    foreach element [elements $device $values] {
        dict with element {}
        dict set into $from [expr {[dict get $into $from] + $current}]
        dict set into $to [expr {[dict get $into $to] - $current}]
    }
    return $into
}

# The current drawn from each named net, positive into the cell, summed
# over the terminals of every device on it. measured is a dict of device
# name to its quantities.
proc ::galeak::terminals::pins {devices measured nets} {
    set result {}
    foreach net $nets {
        dict set result $net 0.0
    }
    foreach device $devices {
        set name [dict get $device name]
        if {![dict exists $measured $name]} {
            throw [list GALEAK TERMINALS MISSING $name] "device $name has no operating point"
        }
        dict for {terminal current} [currents $device [dict get $measured $name]] {
            set net [dict get $device $terminal]
            if {[dict exists $result $net]} {
                dict set result $net [expr {[dict get $result $net] + $current}]
            }
        }
    }
    return $result
}

package provide galeak::terminals 0.1
