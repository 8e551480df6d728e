namespace eval ::galeak::writer {
    namespace export library read_table table_rows under value_in_unit pin_currents zeros pending left_out
    namespace ensemble create
    # A per-pin current under the replay's fixed floor (design review finding
    # 18) is written as 0, since the replay could not hold it to that floor.
    variable floor 1e-15
}

proc ::galeak::writer::read_table {path cell} {
    if {![file readable $path]} {
        throw [list GALEAK WRITER TABLE $cell] "$cell has no state table $path (its job failed or did not run)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows [table_rows $text $path [list GALEAK WRITER TABLE $cell]]
    if {[llength $rows] == 0} {
        throw [list GALEAK WRITER TABLE $cell] "$path has no states"
    }
    return $rows
}

# The rows of a CSV table as dicts keyed by its header. Every field but
# those of the named text columns must be a finite number, and a row that
# breaks the table throws the error code given. A state table's note
# column says `under resolution` for a state written as 0.
proc ::galeak::writer::table_rows {text path code {words {state note}}} {
    set lines [split [string trim $text] "\n"]
    set header [::csv::split [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $header]} {
            throw $code "$path: row \"$line\" has [llength $fields] fields, the header [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            if {$name ni $words && ![::galeak::log finite $field]} {
                throw $code "$path: $name of [lindex $fields 0] is \"$field\", not a finite number"
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# The states of a table's rows whose note says `under resolution`. A row
# with no note column, from an older galeak, or with another note throws
# the error code given.
proc ::galeak::writer::under {rows path code} {
    set states {}
    foreach row $rows {
        if {![dict exists $row note]} {
            throw $code "$path has no note column (a table of an older galeak)"
        }
        set note [dict get $row note]
        if {$note eq "under resolution"} {
            lappend states [dict get $row state]
        } elseif {$note ne ""} {
            throw $code "$path: note of state \"[dict get $row state]\" is \"$note\", neither empty nor under resolution"
        }
    }
    return $states
}

# the "present" rows of signoff's pending list under the name of one
# sign-off configuration, as {cell corner reason}, where corner is * for
# every corner
proc ::galeak::writer::pending {path {configuration galeak}} {
    if {![file readable $path]} {
        throw [list GALEAK WRITER PENDING $path] "pending list \"$path\" is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text "\n"] {
        if {[regexp "^[string map {. \\.} $configuration]:liberty:(\[^/\\s\]+)/(\[^/\\s\]+)/present(?:\\s+(.*))?\$" $line - cell corner reason]} {
            if {[string trim $reason] eq ""} {
                throw [list GALEAK WRITER PENDING $path] "$path: row for $cell at $corner gives no reason"
            }
            lappend rows [list $cell $corner [string trim $reason]]
        }
    }
    return $rows
}

# Each cell's outcome at a corner against the pending rows. A refused cell
# must stand in a row for its corner or for every corner, and a measured
# cell in none of them. Every mismatch is returned as a sentence.
proc ::galeak::writer::left_out {corner outcomes rows {configuration galeak}} {
    set problems {}
    dict for {cell outcome} $outcomes {
        lassign $outcome word message
        set listed {}
        foreach row $rows {
            lassign $row name at
            if {$name eq $cell && ($at eq $corner || $at eq "*")} {
                lappend listed $at
            }
        }
        if {$word eq "refused" && [llength $listed] == 0} {
            lappend problems "$cell is left out at $corner but stands in no pending row $configuration:liberty:$cell/$corner/present (its job: [lindex [split $message \n] 0])"
        } elseif {$word eq "measured" && [llength $listed]} {
            lappend problems "$cell is measured at $corner but still stands in the pending row $configuration:liberty:$cell/[lindex $listed 0]/present"
        }
    }
    return $problems
}

# a current drawn at a voltage, as power in the library's unit
proc ::galeak::writer::value_in_unit {current voltage unit} {
    variable floor
    if {abs($current) < $floor} {
        return 0
    }
    return [Number [expr {$current * $voltage / [::galeak::liberty unit_scale $unit W]}]]
}

# each used power pin's current in a state row, a dict of pin to A
proc ::galeak::writer::pin_currents {description row} {
    set result {}
    dict for {pin charge} [dict get $description power] {
        if {![dict get $charge used]} { continue }
        set current 0.0
        foreach supply [dict get $charge supplies] {
            set current [expr {$current + [dict get $row I_$supply]}]
        }
        dict set result $pin $current
    }
    return $result
}

# the entries written as 0, a list of state, pin and current
proc ::galeak::writer::zeros {description rows} {
    variable floor
    set result {}
    foreach row $rows {
        dict for {pin current} [pin_currents $description $row] {
            if {abs($current) < $floor} {
                lappend result [list [dict get $row state] $pin $current]
            }
        }
    }
    return $result
}

proc ::galeak::writer::Number {value} {
    if {$value == 0} { return 0 }
    return [format %.6g $value]
}

proc ::galeak::writer::Quote {value} {
    if {[string is double -strict $value]} { return $value }
    return "\"$value\""
}

proc ::galeak::writer::Attributes {indent attributes} {
    set text ""
    dict for {name value} $attributes {
        append text "$indent$name : [Quote $value];\n"
    }
    return $text
}

# The library text from the kit header and, per cell, its description and
# state table. command is named in the generated-file note.
# The library is named after the kit's library with _galeak added, unless
# a name is given.
proc ::galeak::writer::library {header cells command {libraryName {}}} {
    if {$libraryName eq ""} {
        set libraryName [dict get $header name]_galeak
    }
    set unit [dict get $header simple leakage_power_unit]
    set scale [::galeak::liberty unit_scale $unit W]
    set text "/* Generated by galeak from its own ngspice runs. Do not edit; remake with: $command */\n"
    append text "library (\"$libraryName\") \{\n"
    foreach item [dict get $header complex] {
        lassign $item name arguments
        if {$name eq "technology"} {
            append text "    technology (\"[lindex $arguments 0]\");\n"
        }
    }
    dict for {name value} [dict get $header simple] {
        if {$name ne "technology" && $name ne "default_operating_conditions"} {
            append text "    $name : [Quote $value];\n"
        }
    }
    foreach item [dict get $header complex] {
        lassign $item name arguments
        switch -- $name {
            capacitive_load_unit {
                append text "    capacitive_load_unit ([lindex $arguments 0], \"[lindex $arguments 1]\");\n"
            }
            voltage_map {
                append text "    voltage_map (\"[lindex $arguments 0]\", [lindex $arguments 1]);\n"
            }
        }
    }
    foreach condition [dict get $header operating_conditions] {
        lassign $condition name attributes
        append text "    operating_conditions (\"$name\") \{\n" [Attributes "        " $attributes] "    \}\n"
    }
    append text "    default_operating_conditions : \"[dict get $header simple default_operating_conditions]\";\n"
    foreach item $cells {
        lassign $item description rows
        append text [Cell $description $rows $unit $scale]
    }
    append text "\}\n"
    return $text
}

proc ::galeak::writer::Cell {description rows unit scale} {
    set cell [dict get $description cell]
    set text "    cell (\"$cell\") \{\n"
    append text "        area : [format %.6f [dict get $description area]];\n"
    append text [Attributes "        " [dict get $description attributes]]
    if {[dict exists $description ranges]} {
        foreach range [dict get $description ranges] {
            lassign $range name arguments
            append text "        $name ([join $arguments {, }]);\n"
        }
    }
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [dict get $row P_total]}]
    }
    append text "        cell_leakage_power : [Number [expr {$total / [llength $rows] / $scale}]];\n"
    foreach pg [dict get $description pg_pins] {
        append text "        pg_pin (\"[dict get $pg name]\") \{\n"
        foreach key {pg_type voltage_name related_bias_pin physical_connection} {
            if {[dict exists $pg $key]} {
                append text "            $key : [Quote [dict get $pg $key]];\n"
            }
        }
        append text "        \}\n"
    }
    set voltages {}
    foreach pg [dict get $description pg_pins] {
        dict set voltages [dict get $pg name] [dict get $pg voltage]
    }
    # a cell with no input has one state and its groups have no when
    set inputs [::galeak::states inputs $description]
    foreach row $rows {
        set when [dict get $row state]
        if {$when eq "" && [llength $inputs]} {
            throw [list GALEAK WRITER WHEN $cell] "$cell: a state of a cell with inputs has an empty when"
        }
        dict for {pin current} [pin_currents $description $row] {
            append text "        leakage_power () \{\n"
            append text "            related_pg_pin : \"$pin\";\n"
            if {$when ne ""} {
                append text "            when : \"$when\";\n"
            }
            append text "            value : [value_in_unit $current [dict get $voltages $pin] $unit];\n"
            append text "        \}\n"
        }
    }
    foreach item [dict get $description sequential] {
        set names [lmap name [dict get $item names] {string cat \" $name \"}]
        append text "        [dict get $item type] ([join $names ,]) \{\n"
        append text [Attributes "            " [dict get $item attributes]]
        append text "        \}\n"
    }
    foreach pin [dict get $description pins] {
        append text "        pin (\"[dict get $pin name]\") \{\n"
        append text [Attributes "            " [dict remove $pin name]]
        append text "        \}\n"
    }
    append text "    \}\n"
    return $text
}

package provide galeak::writer 0.1
