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

# Each corner file against the header of the kit's Liberty at that corner.
proc header_check {corner {kit sky130_fd_sc_hd} {path {}}} {
    if {$path eq ""} {
        set path [dict get [galeak::kit paths $kit [dict get $corner name]] liberty]
    }
    set cell [expr {$kit eq "sky130_fd_sc_hd" ? "sky130_fd_sc_hd__inv_1" : "${kit}__inv_1"}]
    set library [galeak::liberty read $path [list $cell]]
    galeak::kit check_header $corner $library $path
    return agrees
}

# a corner file written here, read by the same reader as corners/
proc written_corner {name process vdd temp} {
    set folder [scratch corners_$name]
    write_text [file join $folder $name.tcl] "name $name\nprocess $process\nvdd $vdd\ntemp $temp\n"
    return [galeak::kit corner $folder $name]
}

set number 0
foreach path [lsort [glob [file join $project_root corners *.tcl]]] {
    set name [file rootname [file tail $path]]
    incr number
    test kit-4.$number "corners/$name.tcl agrees with the header of the kit's hd Liberty at $name" -body {
        header_check [galeak::kit corner [file join $project_root corners] $name]
    } -result agrees
}

set number 0
foreach name {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44} {
    incr number
    test kit-5.$number "corners/$name.tcl agrees with the header of the kit's hdll Liberty at $name" -body {
        header_check [galeak::kit corner [file join $project_root corners] $name] sky130_fd_sc_hdll
    } -result agrees
}

test kit-6.1 {a corner file at 1.29 V fails against a header at 1.28 V, naming both} -body {
    header_check [written_corner ss_n40C_1v28 ss 1.29 -40]
} -returnCodes error -errorCode {GALEAK CORNER HEADER nom_voltage} -match glob \
    -result {corner ss_n40C_1v28 sets vdd 1.29 V and *sky130_fd_sc_hd__ss_n40C_1v28.lib has nom_voltage 1.28 V}

test kit-6.2 {a corner file at -39 C fails against a header at -40 C, naming both} -body {
    header_check [written_corner ss_n40C_1v28 ss 1.28 -39]
} -returnCodes error -errorCode {GALEAK CORNER HEADER nom_temperature} -match glob \
    -result {corner ss_n40C_1v28 sets temp -39 C and *sky130_fd_sc_hd__ss_n40C_1v28.lib has nom_temperature -40 C}

test kit-6.3 {the same corner file at 1.28 V and -40 C agrees} -body {
    header_check [written_corner ss_n40C_1v28 ss 1.28 -40]
} -result agrees

test kit-6.4 {a header with no nom_voltage line fails} -body {
    set library [galeak::liberty read [file join $cases_folder header_without_nom_voltage.lib] {nokit__inv_1}]
    galeak::kit check_header [written_corner ss_n40C_1v28 ss 1.28 -40] $library header_without_nom_voltage.lib
} -returnCodes error -errorCode {GALEAK CORNER HEADER nom_voltage} -result {header_without_nom_voltage.lib has no nom_voltage}

test kit-6.5 {a header with no operating_conditions group of the corner's name fails} -body {
    set library [galeak::liberty read [file join $cases_folder header_without_nom_voltage.lib] {nokit__inv_1}]
    galeak::kit check_header [written_corner ss_n40C_1v35 ss 1.35 -40] $library header_without_nom_voltage.lib
} -returnCodes error -errorCode {GALEAK CORNER HEADER operating_conditions} \
    -result {header_without_nom_voltage.lib has no operating_conditions group "ss_n40C_1v35"}

test kit-6.6 {a job at a corner whose file disagrees with the kit fails before it simulates} -body {
    set folder [scratch corner_job]
    file mkdir [file join $folder corners]
    file copy [file join $project_root cells] [file join $folder cells]
    write_text [file join $folder corners ss_n40C_1v28.tcl] "name ss_n40C_1v28\nprocess ss\nvdd 1.29\ntemp -40\n"
    galeak::characterise job $folder sky130_fd_sc_hd ss_n40C_1v28 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 \
        [dict create build [file join $folder build]]
} -returnCodes error -errorCode {GALEAK JOB FAILED sky130_fd_sc_hd__lpflow_clkinvkapwr_1 ss_n40C_1v28} \
    -match glob -result {*corner ss_n40C_1v28 sets vdd 1.29 V and *has nom_voltage 1.28 V}

cleanupTests
