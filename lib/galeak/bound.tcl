namespace eval ::galeak::bound {
    namespace export agree allowed
    namespace ensemble create
    # The replay bound: 5 % or a floor current times the pin's voltage,
    # whichever is larger, held for each floor. 1 pA is the specification's,
    # 1e-15 A the fixed floor of the design review's finding 18.
    variable relative 0.05
    variable floors {1e-12 1e-15}
}

# the difference allowed between two values in W at a pin voltage; the
# tighter floor decides, since both bounds must hold
proc ::galeak::bound::allowed {a b voltage} {
    variable relative
    variable floors
    foreach value [list $a $b $voltage] {
        if {![::galeak::log finite $value]} {
            throw [list GALEAK BOUND VALUE $value] "\"$value\" is not a number"
        }
    }
    set limit {}
    foreach floor $floors {
        set term [expr {max($relative * max(abs($a), abs($b)), $floor * $voltage)}]
        if {$limit eq "" || $term < $limit} { set limit $term }
    }
    return $limit
}

proc ::galeak::bound::agree {a b voltage} {
    set limit [allowed $a $b $voltage]
    expr {abs($a - $b) <= $limit}
}

package provide galeak::bound 0.1
