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

# ngspice in the deck's own folder, where it leaves its side files, with
# the kit's spinit beside the deck as .spiceinit for its ngbehavior=hsa
proc run_ngspice {deck args} {
    set folder [file dirname [file normalize $deck]]
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    set caller [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file normalize $deck] {*}$args 2>@1} output options]
    cd $caller
    if {$failed} {
        return -options $options $output
    }
    set text $output
    set log [lsearch -exact $args -o]
    if {$log >= 0} {
        set text [read_text [lindex $args $log+1]]
    }
    if {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
        error "ngspice ran $deck without the kit's compatibility mode hsa"
    }
    return $output
}

proc describe_kit_cell {cell {corner tt_025C_1v80}} {
    set corner [galeak::kit corner [file join $::project_root corners] $corner]
    return [galeak::characterise describe sky130_fd_sc_hd $corner sky130_fd_sc_hd__$cell]
}

set first_cells [galeak::kit cells [file join $project_root cells first.txt]]

# Run one job into a scratch folder and return its table as a list of row
# dicts. The option corner names its corner, tt_025C_1v80 by default, and
# kit its kit, sky130_fd_sc_hd by default.
proc run_job {folder cell {options {}}} {
    set corner tt_025C_1v80
    if {[dict exists $options corner]} {
        set corner [dict get $options corner]
        set options [dict remove $options corner]
    }
    set kit sky130_fd_sc_hd
    if {[dict exists $options kit]} {
        set kit [dict get $options kit]
        set options [dict remove $options kit]
    }
    set table [galeak::characterise job $::project_root $kit $corner $cell \
        [dict merge [dict create build $folder folder [file join $folder $cell]] $options]]
    return [galeak::writer read_table $table $cell]
}

proc row_of {rows when} {
    foreach row $rows {
        if {[dict get $row state] eq $when} { return $row }
    }
    error "no state $when"
}

proc relative {a b} {
    if {$a == $b} { return 0.0 }
    expr {abs($a - $b) / max(abs($a), abs($b))}
}

# a command in a child with the given PDK_ROOT; returns exit status and
# the last line of its output
proc run_with_kit {pdk args} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdk
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set ::env(PDK_ROOT) $saved
    set lines [lsearch -all -inline -not [split [string trim $output] "\n"] {child process exited abnormally}]
    list $status [lindex $lines end]
}

proc run_galeak {pdk args} {
    run_with_kit $pdk [info nameofexecutable] [file join $::project_root bin galeak] {*}$args
}

# a finite double, as a hand deck prints it
proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# The one leakage_power group of a cell with this pin and when, in W. The
# unit is read here, not through the writer's scale.
proc written_entry {path cell pin when} {
    set library [galeak::liberty read $path [list $cell]]
    set unit [galeak::liberty attribute $library leakage_power_unit]
    if {![regexp {^([0-9.]+)([munpf]?)W$} $unit - count prefix]} {
        error "leakage_power_unit \"$unit\""
    }
    set scale [expr {$count * [dict get {{} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $prefix]}]
    set found {}
    foreach group [galeak::liberty groups [galeak::liberty find_group $library cell $cell] leakage_power] {
        if {[galeak::liberty attribute $group related_pg_pin {}] ne $pin
                || [galeak::liberty attribute $group when {}] ne $when} {
            continue
        }
        set value [galeak::liberty attribute $group value]
        if {![finite $value]} {
            error "$cell: a leakage_power value is \"$value\""
        }
        lappend found [expr {$value * $scale}]
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] $pin groups at $when"
    }
    lindex $found 0
}

# the .param and .include lines of one section of the combined model
# file, each include with its absolute path
proc section {path name} {
    set folder [file dirname $path]
    set inside 0
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $name && [llength $words] == 2} {
            set inside 1
            continue
        }
        if {!$inside} { continue }
        switch -- [lindex $words 0] {
            .endl { return $lines }
            .param { lappend lines $line }
            .include { lappend lines ".include [file join $folder [string trim [lindex $words 1] {"'}]]" }
        }
    }
    error "$path has no whole section $name"
}

# a deck template with every @name@ filled in
proc fill {text values} {
    set text [string map $values $text]
    if {[regexp {@\w+@} $text placeholder]} {
        error "placeholder $placeholder has no value"
    }
    return $text
}
