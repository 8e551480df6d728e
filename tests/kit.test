source [file join [file dirname [file normalize [info script]]] common.tcl]

test kit-1.1 {comment lines inside a subcircuit body leave its devices as they are} -body {
    set path [file join $cases_folder commented.sp]
    set plain [galeak::kit subcircuit $path plain]
    set commented [galeak::kit subcircuit $path commented]
    list [llength [dict get $plain devices]] [expr {[dict get $plain devices] eq [dict get $commented devices]}] \
        [expr {[dict get $plain ports] eq [dict get $commented ports]}]
} -result {2 1 1}

test kit-2.1 {a readable SIZE gives width times height} -body {
    format %.4f [galeak::kit area [file join $cases_folder sizes.lef] readable]
} -result 6.2560

test kit-2.2 {a SIZE with only its width garbled fails} -body {
    galeak::kit area [file join $cases_folder sizes.lef] width_garbled
} -returnCodes error -errorCode {GALEAK KIT LEF width_garbled} -match glob -result {*MACRO width_garbled has no readable SIZE}

test kit-2.3 {a SIZE with only its height garbled fails} -body {
    galeak::kit area [file join $cases_folder sizes.lef] height_garbled
} -returnCodes error -errorCode {GALEAK KIT LEF height_garbled} -match glob -result {*MACRO height_garbled has no readable SIZE}

cleanupTests
