namespace eval ::galeak::bodies {
    namespace export ports port_name copy write
    namespace ensemble create
}

proc ::galeak::bodies::port_name {pin device} {
    return ${pin}_body_$device
}

# The body ports of a cell: one {port pin device} per device whose body
# is a pg pin, in the order of the netlist. A body on an internal net
# keeps its net and has no port.
proc ::galeak::bodies::ports {description} {
    set pins [lmap pg [dict get $description pg_pins] {dict get $pg name}]
    set result {}
    foreach device [dict get $description devices] {
        set bulk [dict get $device bulk]
        if {$bulk in $pins} {
            lappend result [list [port_name $bulk [dict get $device name]] $bulk [dict get $device name]]
        }
    }
    return $result
}

# The cell's subcircuit from a netlist's text with each body on a pg pin
# moved to a port of its own. Every other line is the netlist's, with its
# continuation lines joined and its comments left out.
proc ::galeak::bodies::copy {text path description} {
    set cell [dict get $description cell]
    set lines [::galeak::kit::Body $text $path $cell [list [list GALEAK NETLIST SYNTAX $cell] "subcircuit $cell has no .ends"]]
    # ngspice folds names to lower case, so vpb_body_x0 is VPB_body_X0
    set nets {}
    foreach words [lrange $lines 1 end] {
        foreach net [lrange $words 1 4] { dict set nets [string tolower $net] 1 }
    }
    foreach net [lrange [lindex $lines 0] 2 end] { dict set nets [string tolower $net] 1 }
    set moved {}
    foreach body [ports $description] {
        lassign $body port pin device
        if {[dict exists $nets [string tolower $port]]} {
            throw [list GALEAK BODIES NAME $cell $port] "$path: $cell already has a net $port, the name of the body port of $device"
        }
        dict set moved $device $port
    }
    # the .subckt line's ports end where its parameters begin
    set header [lindex $lines 0]
    set end [llength $header]
    for {set index 2} {$index < [llength $header]} {incr index} {
        if {[string first = [lindex $header $index]] >= 0 || [string tolower [lindex $header $index]] eq "params:"} {
            set end $index
            break
        }
    }
    set result [list [join [concat [lrange $header 0 $end-1] [dict values $moved] [lrange $header $end end]] " "]]
    foreach words [lrange $lines 1 end] {
        set device [lindex $words 0]
        if {[dict exists $moved $device]} {
            set words [lreplace $words 4 4 [dict get $moved $device]]
        }
        lappend result [join $words " "]
    }
    lappend result .ends
    return "[join $result "\n"]\n"
}

# the copy of the netlist's subcircuit, written as bodies.sp in folder
proc ::galeak::bodies::write {folder netlist description} {
    if {![file readable $netlist]} {
        throw [list GALEAK BODIES NETLIST $netlist] "netlist \"$netlist\" is missing or unreadable"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set path [file normalize [file join $folder bodies.sp]]
    ::galeak::characterise::WriteFile $path "* [dict get $description cell] from $netlist, with one body port per device on a pg pin, written by galeak\n[copy $text $netlist $description]"
    return $path
}

package provide galeak::bodies 0.1
