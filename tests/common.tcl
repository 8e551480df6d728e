package require tcltest 2
namespace import -force ::tcltest::*
set tests_folder [file dirname [file normalize [info script]]]
set project_root [file dirname $tests_folder]
set auto_path [linsert $auto_path 0 [file join $project_root lib]]
package require galeak
set cases_folder [file join $tests_folder cases]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a scratch folder under build/ for tests that run jobs
proc scratch {name} {
    set folder [file join $::project_root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc describe_kit_cell {cell {corner tt_025C_1v80}} {
    set corner [galeak::kit corner [file join $::project_root corners] $corner]
    return [galeak::characterise describe sky130_fd_sc_hd $corner sky130_fd_sc_hd__$cell]
}
