source [file join [file dirname [file normalize [info script]]] common.tcl]

proc truth {text names} {
    set tree [galeak::logic parse $text]
    join [lmap values [galeak::logic assignments $names] {galeak::logic evaluate $tree $values}] {}
}

test logic-1.1 {and binds tighter than or, and a space is an and} -body {
    list [truth {A|B&C} {A B C}] [truth {A B} {A B}] [truth {!(A&B)} {A B}] [truth {A^B} {A B}]
} -result {00011111 0001 1110 0110}

test logic-1.2 {a garbled expression fails} -body {
    list [catch {galeak::logic parse {A&}} one] $one [catch {galeak::logic parse {(A|B}} two] $two
} -result {1 {expression "A&": expected an operand, found ""} 1 {expression "(A|B": missing ")"}}

test logic-1.3 {a variable without a value fails} -body {
    galeak::logic evaluate [galeak::logic parse A&B] {A 1}
} -returnCodes error -result {expression names "B", which has no value}

test logic-1.4 {assignments count up with the first name most significant} -body {
    list [galeak::logic assignments {A B}] [galeak::logic assignments {}]
} -result {{{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {{}}}

test logic-1.5 {the variables of a binary expression come from both operands} -body {
    list [galeak::logic variables [galeak::logic parse (A&!SLEEP)|B]] [galeak::logic variables [galeak::logic parse !D^SLEEP_B]]
} -result {{A B SLEEP} {D SLEEP_B}}

test logic-2.1 {terms in another order are equivalent, other functions are not} -body {
    list [galeak::logic equivalent [galeak::logic parse A&!SLEEP] [galeak::logic parse !SLEEP&A]] \
        [galeak::logic equivalent [galeak::logic parse A&!SLEEP] [galeak::logic parse A&SLEEP]] \
        [galeak::logic equivalent [galeak::logic parse A] [galeak::logic parse A&B]] \
        [galeak::logic equivalent [galeak::logic parse A] [galeak::logic parse A&(B|!B)]]
} -result {1 0 0 1}

cleanupTests
