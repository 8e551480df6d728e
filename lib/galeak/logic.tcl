namespace eval ::galeak::logic {
    namespace export parse evaluate variables format equivalent assignments
    namespace ensemble create
}

# Liberty Boolean expressions: ! and postfix ' negate, & * and a space are
# AND, | and + are OR, ^ is XOR, 0 and 1 are constants. The tree is
# {var NAME}, {const 0|1}, {not X}, {and X Y}, {or X Y} or {xor X Y}.

proc ::galeak::logic::Tokens {text} {
    set tokens {}
    set i 0
    set length [string length $text]
    while {$i < $length} {
        set c [string index $text $i]
        if {[string is space $c]} {
            incr i
        } elseif {[string first $c "!'&*|+^()"] >= 0} {
            lappend tokens $c
            incr i
        } elseif {[regexp -start $i -indices -- {\A[A-Za-z_][A-Za-z0-9_\[\].]*|\A[01]\M} $text span]} {
            lappend tokens [string range $text {*}$span]
            set i [expr {[lindex $span 1] + 1}]
        } else {
            throw [list GALEAK LOGIC SYNTAX $text] "expression \"$text\": unexpected character \"$c\""
        }
    }
    return $tokens
}

proc ::galeak::logic::parse {text} {
    set tokens [Tokens $text]
    if {[llength $tokens] == 0} {
        throw [list GALEAK LOGIC SYNTAX $text] "expression \"$text\" is empty"
    }
    set position 0
    set tree [Or $tokens position $text]
    if {$position < [llength $tokens]} {
        throw [list GALEAK LOGIC SYNTAX $text] "expression \"$text\": unexpected \"[lindex $tokens $position]\""
    }
    return $tree
}

proc ::galeak::logic::Or {tokens positionVar text} {
    upvar 1 $positionVar position
    set left [Xor $tokens position $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set left [list or $left [Xor $tokens position $text]]
    }
    return $left
}

proc ::galeak::logic::Xor {tokens positionVar text} {
    upvar 1 $positionVar position
    set left [And $tokens position $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set left [list xor $left [And $tokens position $text]]
    }
    return $left
}

proc ::galeak::logic::And {tokens positionVar text} {
    upvar 1 $positionVar position
    set left [Unary $tokens position $text]
    while {1} {
        set next [lindex $tokens $position]
        if {$next in {& *}} {
            incr position
        } elseif {$next eq "" || $next in {| + ^ ) '}} {
            break
        }
        # two operands side by side are an AND
        set left [list and $left [Unary $tokens position $text]]
    }
    return $left
}

proc ::galeak::logic::Unary {tokens positionVar text} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set node [list not [Unary $tokens position $text]]
    } elseif {$token eq "("} {
        set node [Or $tokens position $text]
        if {[lindex $tokens $position] ne ")"} {
            throw [list GALEAK LOGIC SYNTAX $text] "expression \"$text\": missing \")\""
        }
        incr position
    } elseif {$token in {0 1}} {
        set node [list const $token]
    } elseif {$token eq "" || [string first $token "!'&*|+^()"] >= 0} {
        throw [list GALEAK LOGIC SYNTAX $text] "expression \"$text\": expected an operand, found \"$token\""
    } else {
        set node [list var $token]
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set node [list not $node]
    }
    return $node
}

proc ::galeak::logic::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        var {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                throw [list GALEAK LOGIC UNKNOWN $name] "expression names \"$name\", which has no value"
            }
            return [expr {[dict get $values $name] ? 1 : 0}]
        }
        const { return [lindex $tree 1] }
        not { return [expr {![evaluate [lindex $tree 1] $values]}] }
        and { return [expr {[evaluate [lindex $tree 1] $values] && [evaluate [lindex $tree 2] $values]}] }
        or { return [expr {[evaluate [lindex $tree 1] $values] || [evaluate [lindex $tree 2] $values]}] }
        xor { return [expr {[evaluate [lindex $tree 1] $values] != [evaluate [lindex $tree 2] $values]}] }
    }
    throw [list GALEAK LOGIC TREE] "not an expression tree: $tree"
}

proc ::galeak::logic::variables {tree} {
    switch -- [lindex $tree 0] {
        var { return [list [lindex $tree 1]] }
        const { return {} }
        not { return [variables [lindex $tree 1]] }
    }
    return [lsort -unique [concat [variables [lindex $tree 1]] [variables [lindex $tree 2]]]]
}

# every assignment of the names, counting up with the first name as the
# most significant bit
proc ::galeak::logic::assignments {names} {
    set count [llength $names]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        set index 0
        foreach name $names {
            dict set values $name [expr {($code >> ($count - 1 - $index)) & 1}]
            incr index
        }
        lappend result $values
    }
    return $result
}

# 1 when two trees agree on every assignment of their variables
proc ::galeak::logic::equivalent {a b} {
    foreach values [assignments [lsort -unique [concat [variables $a] [variables $b]]]] {
        if {[evaluate $a $values] != [evaluate $b $values]} { return 0 }
    }
    return 1
}

# a product term in the given order, such as A&!SLEEP
proc ::galeak::logic::format {names values} {
    set terms {}
    foreach name $names {
        lappend terms [expr {[dict get $values $name] ? $name : "!$name"}]
    }
    return [join $terms &]
}

package provide galeak::logic 0.1
