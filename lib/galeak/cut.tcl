namespace eval ::galeak::cut {
    namespace export regions paths sums
    namespace ensemble create
}

# Disjoint regions of nets, one per pin, as a dict of net to pin. All
# regions grow at once, one level of on channels at a time, the pins taking
# their turns in the order given, and a net joins the first region that
# reaches it. A region grown from one pin alone would swallow another pin
# wherever on channels join them, as in the bleeder's SHORT state.
proc ::galeak::cut::regions {devices pins on} {
    set conducting [Names $on]
    set neighbours {}
    foreach device $devices {
        if {![dict exists $conducting [dict get $device name]]} { continue }
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain eq $source} { continue }
        dict lappend neighbours $drain $source
        dict lappend neighbours $source $drain
    }
    set region {}
    set frontier {}
    foreach pin $pins {
        if {[dict exists $region $pin]} {
            throw [list GALEAK CUT PIN $pin] "pin $pin is named twice"
        }
        dict set region $pin $pin
        dict set frontier $pin [list $pin]
    }
    set growing 1
    while {$growing} {
        set growing 0
        foreach pin $pins {
            set next {}
            foreach net [dict get $frontier $pin] {
                if {![dict exists $neighbours $net]} { continue }
                foreach other [dict get $neighbours $net] {
                    if {![dict exists $region $other]} {
                        dict set region $other $pin
                        lappend next $other
                    }
                }
            }
            dict set frontier $pin $next
            if {[llength $next]} { set growing 1 }
        }
    }
    return $region
}

# The paths that cross the cut around each pin's region, as a dict of pin
# to a list of {mechanism device current}, the current in A out of the
# region, negative into it. measured holds each device's quantities. The
# channel of a device that is not on is subthreshold current, and an on
# channel that joins two regions is an on path. GISL counts as GIDL.
proc ::galeak::cut::paths {devices measured pins on} {
    set region [regions $devices $pins $on]
    set conducting [Names $on]
    set result {}
    foreach pin $pins {
        dict set result $pin {}
    }
    foreach device $devices {
        set name [dict get $device name]
        if {![dict exists $measured $name]} {
            throw [list GALEAK CUT DEVICE $name] "device $name has no operating point"
        }
        dict for {quantity value} [dict get $measured $name] {
            if {![::galeak::log finite $value]} {
                throw [list GALEAK CUT VALUE $name $quantity] "device $name: $quantity is \"$value\", not a finite number"
            }
        }
        foreach element [::galeak::terminals elements $device [dict get $measured $name]] {
            dict with element {}
            if {$current == 0} { continue }
            set inside {}
            foreach end [list $from $to] {
                set net [dict get $device $end]
                lappend inside [expr {[dict exists $region $net] ? [dict get $region $net] : ""}]
            }
            lassign $inside out in
            if {$out eq $in} { continue }
            switch -- $mechanism {
                channel { set mechanism [expr {[dict exists $conducting $name] ? "path" : "subthreshold"}] }
                gisl { set mechanism gidl }
            }
            if {$out ne ""} {
                dict lappend result $out [list $mechanism $name $current]
            }
            if {$in ne ""} {
                dict lappend result $in [list $mechanism $name [expr {-$current}]]
            }
        }
    }
    return $result
}

proc ::galeak::cut::Names {list} {
    set result {}
    foreach name $list {
        dict set result $name 1
    }
    return $result
}

# each pin's current through its cut, positive into the cell
proc ::galeak::cut::sums {devices measured pins on} {
    set result {}
    dict for {pin crossing} [paths $devices $measured $pins $on] {
        set sum 0.0
        foreach path $crossing {
            set sum [expr {$sum + [lindex $path 2]}]
        }
        dict set result $pin $sum
    }
    return $result
}

package provide galeak::cut 0.1
