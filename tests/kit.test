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

# the kit paths with PDK_ROOT as given, or unset for {}
proc paths_with_root {root} {
    set saved $::env(PDK_ROOT)
    if {$root eq "unset"} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $root
    }
    set code [catch {galeak::kit paths sky130_fd_sc_hd tt_025C_1v80} result options]
    set ::env(PDK_ROOT) $saved
    list $code [dict get $options -errorcode] $result
}

test kit-3.1 {PDK_ROOT unset fails with galeak's error} -body {
    paths_with_root unset
} -result {1 {GALEAK KIT ROOT} {PDK_ROOT is not set}}

test kit-3.2 {PDK_ROOT empty fails with galeak's error} -body {
    paths_with_root {}
} -result {1 {GALEAK KIT ROOT} {PDK_ROOT is not set}}

cleanupTests
