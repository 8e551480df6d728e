namespace eval ::galeak::bound {
    namespace export agree allowed terms
    namespace ensemble create
    # The replay bound: 5 % or a floor current times the pin's voltage,
    # whichever is larger, held for each floor. 1 pA is the specification's,
    # 1e-15 A the fixed floor of the design review's finding 18.
    variable relative 0.05
    variable floors {1e-12 1e-15}
}

# per floor, the difference allowed between two values in W at a pin
# voltage, the term that set it and whether the two agree under it
proc ::galeak::bound::terms {a b voltage} {
    variable relative
    variable floors
    # nan and inf are the only doubles Tcl reads with an n in them
    foreach value [list $a $b $voltage] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            throw [list GALEAK BOUND VALUE $value] "\"$value\" is not a number"
        }
    }
    set result {}
    foreach floor $floors {
        set scaled [expr {$relative * max(abs($a), abs($b))}]
        set absolute [expr {$floor * $voltage}]
        set limit [expr {max($scaled, $absolute)}]
        lappend result [dict create floor $floor limit $limit \
            term [expr {$scaled >= $absolute ? "5 %" : "floor"}] agree [expr {abs($a - $b) <= $limit}]]
    }
    return $result
}

# the tighter floor decides, since both bounds must hold
proc ::galeak::bound::allowed {a b voltage} {
    set limit {}
    foreach term [terms $a $b $voltage] {
        if {$limit eq "" || [dict get $term limit] < $limit} { set limit [dict get $term limit] }
    }
    return $limit
}

proc ::galeak::bound::agree {a b voltage} {
    set limit [allowed $a $b $voltage]
    expr {abs($a - $b) <= $limit}
}

package provide galeak::bound 0.1
