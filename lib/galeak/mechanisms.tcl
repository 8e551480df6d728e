namespace eval ::galeak::mechanisms {
    namespace export names parts cell read_job read_branches power_shares report
    namespace ensemble create
    # the mechanisms in the order of the report; path is an on channel
    # that joins two pins' regions
    variable names {subthreshold gidl junction impact gate path}
    variable labels {subthreshold subthreshold gidl {GIDL and GISL} junction junction impact {impact ionisation} gate gate path {on path}}
}

proc ::galeak::mechanisms::names {} {
    variable names
    return $names
}

proc ::galeak::mechanisms::Add {dictionaryName key value} {
    upvar 1 $dictionaryName dictionary
    if {[dict exists $dictionary $key]} {
        set value [expr {[dict get $dictionary $key] + $value}]
    }
    dict set dictionary $key $value
}

proc ::galeak::mechanisms::Read {path} {
    if {![file readable $path]} {
        throw [list GALEAK MECHANISMS FILE $path] "\"$path\" is missing or unreadable (its job failed or did not run)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A job's outputs: its description, the on devices of each state, the
# rows of states.csv and each state's device quantities.
proc ::galeak::mechanisms::read_job {folder cell} {
    set description [string trim [Read [file join $folder cell.tcl]]]
    set on {}
    foreach line [split [string trim [Read [file join $folder switch.tcl]]] "\n"] {
        if {[catch {dict get $line when} when] || [catch {dict get $line on} devices]} {
            throw [list GALEAK MECHANISMS FILE $folder] "[file join $folder switch.tcl]: line \"$line\" has no when and on"
        }
        dict set on $when $devices
    }
    set rows [::galeak::writer read_table [file join $folder states.csv] $cell]
    set path [file join $folder terminals.csv]
    set lines [split [string trim [Read $path]] "\n"]
    set header [::csv::split [lindex $lines 0]]
    if {$header ne [list state device {*}[::galeak::terminals quantities]]} {
        throw [list GALEAK MECHANISMS FILE $path] "$path: header \"[lindex $lines 0]\" is not state, device and the quantities [::galeak::terminals quantities]"
    }
    set measured {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $header]} {
            throw [list GALEAK MECHANISMS FILE $path] "$path: row \"$line\" has [llength $fields] fields, the header [llength $header]"
        }
        foreach name [lrange $header 2 end] value [lrange $fields 2 end] {
            if {![::galeak::log finite $value]} {
                throw [list GALEAK MECHANISMS FILE $path] "$path: $name of [lindex $fields 1] in [lindex $fields 0] is \"$value\", not a finite number"
            }
            dict set measured [lindex $fields 0] [lindex $fields 1] $name $value
        }
    }
    return [dict create description $description on $on rows $rows measured $measured]
}

# the rows of branches.csv: state, pin, branch current, terminal sum and
# current through the cut
proc ::galeak::mechanisms::read_branches {path} {
    set lines [split [string trim [Read $path]] "\n"]
    if {[lindex $lines 0] ne "state,pin,branch,terminal,cut"} {
        throw [list GALEAK MECHANISMS FILE $path] "$path: header \"[lindex $lines 0]\" is not state, pin, branch, terminal and cut"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        set finite [lmap value [lrange $fields 2 end] {::galeak::log finite $value}]
        if {[llength $fields] != 5 || 0 in $finite} {
            throw [list GALEAK MECHANISMS FILE $path] "$path: row \"$line\" is not a state, a pin and three finite currents"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        throw [list GALEAK MECHANISMS FILE $path] "$path has no rows"
    }
    return $rows
}

# Each pin's current split into the paths that cross its cut, as a dict of
# pin to a dict of {mechanism device} to current.
proc ::galeak::mechanisms::parts {description measured on} {
    set pins [::galeak::characterise pins $description]
    set result {}
    dict for {pin crossing} [::galeak::cut paths [dict get $description devices] $measured $pins $on] {
        set parts {}
        foreach path $crossing {
            lassign $path mechanism device current
            Add parts [list $mechanism $device] $current
        }
        dict set result $pin $parts
    }
    return $result
}

# Every state of a job split by mechanism. Each state gives its pins'
# currents and their parts, and the power charged to the power pins by
# each {mechanism device}. A state under resolution has no parts.
proc ::galeak::mechanisms::cell {job vdd} {
    set description [dict get $job description]
    set ports [dict get $description ports]
    set inputs [::galeak::states inputs $description]
    set pg {}
    foreach pin [dict get $description pg_pins] {
        dict set pg [dict get $pin name] [::galeak::describe pin_voltage $pin $vdd]
    }
    set states {}
    foreach row [dict get $job rows] {
        set when [dict get $row state]
        if {![dict exists $job measured $when] || ![dict exists $job on $when]} {
            throw [list GALEAK MECHANISMS STATE $when] "[dict get $description cell]: state $when has no device currents or no switch-level values"
        }
        set drawn {}
        foreach port $ports {
            if {[dict exists $pg $port]} {
                dict set drawn $port [dict get $row I_$port]
            } elseif {$port in $inputs} {
                dict set drawn $port 0.0
            }
        }
        set parts [parts $description [dict get $job measured $when] [dict get $job on $when]]
        # a state under resolution is written as 0, and its parts are rounding
        if {[dict exists $row note] && [dict get $row note] eq "under resolution"} {
            set parts [dict map {pin crossing} $parts {list}]
        }
        # the power pins with the wells charged to them
        set power {}
        dict for {pin charge} [dict get $description power] {
            foreach supply [dict get $charge supplies] {
                dict for {key current} [dict get $parts $supply] {
                    if {$current <= 0} { continue }
                    Add power $key [expr {[dict get $pg $supply] * $current}]
                }
            }
        }
        lappend states [dict create when $when drawn $drawn parts $parts power $power]
    }
    return $states
}

# Each state's power by mechanism, in percent of the power of its power
# pins, for the job in folder.
proc ::galeak::mechanisms::power_shares {folder cell vdd} {
    set result {}
    foreach state [cell [read_job $folder $cell] $vdd] {
        set sums [ByMechanism [dict get $state power]]
        set whole [tcl::mathop::+ {*}[dict values $sums]]
        dict for {name value} $sums {
            dict set result [dict get $state when] $name [Share $value $whole]
        }
    }
    return $result
}

proc ::galeak::mechanisms::Short {cell} {
    return [::galeak::findings short_name $cell]
}

proc ::galeak::mechanisms::Share {part whole} {
    if {$whole == 0} { return "" }
    set text [format %.1f [expr {100.0 * $part / $whole}]]
    # a share that rounds to zero from below is printed as 0.0
    if {$text eq "-0.0"} { set text 0.0 }
    return $text
}

# sums of a dict of {mechanism device} to value, by mechanism
proc ::galeak::mechanisms::ByMechanism {parts} {
    set result {}
    foreach name [names] { dict set result $name 0.0 }
    dict for {key value} $parts {
        set mechanism [lindex $key 0]
        dict set result $mechanism [expr {[dict get $result $mechanism] + $value}]
    }
    return $result
}

# The report. cells is a list of dicts of cell, description, states (from
# cell) and branches (rows of branches.csv).
# left lists the cells left out as {cell reason}, and designed the states
# that carry a designed path as {cell when}; these stay out of the sum
# over all written entries.
# default is {} for a kit without layouts, or one entry's current on the
# kit's netlist and on the layout: a dict of cell, state, pin, kit and
# layout in A
proc ::galeak::mechanisms::report {cornerName cells command {left {}} {designed {}} {default {}}} {
    variable labels
    set lines [list "# Leakage mechanisms at $cornerName" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    set prefix [::galeak::findings prefix [concat [lmap item $cells {dict get $item cell}] [lmap item $left {lindex $item 0}]]]
    lappend lines "Cells are named without the kit prefix `$prefix`. Each device's current is split into its paths: the channel, the two junctions, GIDL and GISL, impact ionisation and the gate currents, read from its operating point in the cell's job at $cornerName. The nets are divided into one region per pin, grown through the channels of devices that are on at switch level. Each pin's current is the sum of the paths that cross the cut around its region, and these paths are its parts. The channel current of a device that is off is subthreshold current, and an on channel that joins two regions is an on path. The kit's BSIM4 models set `igcmod` and `igbmod` to 0, so every gate current is 0." ""
    if {$default ne ""} {
        lappend lines "The kit's SPICE netlists give each device its w and l only, with no junction area or perimeter, so BSIM4 gives every junction the default saturation current of 1e-14 A at every temperature, and the junction parts below are that default, not the junctions of the layout. [Short [dict get $default cell]] `[dict get $default state]` draws [format %.4g [dict get $default kit]] A through [dict get $default pin] on the kit's netlist and [format %.4g [dict get $default layout]] A on the magic extraction of its layout, which carries the junction geometry (`junctions.md` of this corner)." ""
    }
    set header "| [join [lmap name [names] {dict get $labels $name}] { | }] |"
    set rule "|[string repeat ---| [llength [names]]]"

    set total {}
    foreach name [names] { dict set total $name 0.0 }
    set dominant {}
    set tables {}
    set differences {branch {} terminal {}}
    foreach item $cells {
        set cell [Short [dict get $item cell]]
        set inputs [::galeak::states inputs [dict get $item description]]
        # parallel fingers count as one device
        set fingers {}
        foreach group [::galeak::stack groups [dict get $item description devices]] {
            foreach name [dict get $group devices] {
                dict set fingers $name $group
            }
        }
        set weights {}
        foreach state [dict get $item states] {
            set when [dict get $state when]
            set path [expr {[list [dict get $item cell] $when] in $designed}]
            dict for {key value} [dict get $state power] {
                if {!$path} {
                    Add total [lindex $key 0] $value
                }
                Add weights $key [expr {$value / [llength [dict get $item states]]}]
            }
            dict for {pin current} [dict get $state drawn] {
                if {$pin in $inputs} { continue }
                set sums [ByMechanism [dict get $state parts $pin]]
                set row "| $cell | [::galeak::findings::State $when] | $pin | [format %.4g $current] |"
                foreach name [names] {
                    append row " [Share [dict get $sums $name] $current] |"
                }
                lappend tables $row
            }
        }
        # the device whose paths carry most of cell_leakage_power
        set leakage 0.0
        set byGroup {}
        set byMechanism {}
        dict for {key value} $weights {
            lassign $key mechanism device
            set group [dict get $fingers $device]
            set leakage [expr {$leakage + $value}]
            Add byGroup $group $value
            Add byMechanism [list $group $mechanism] $value
        }
        set best {}
        dict for {group value} $byGroup {
            if {$best eq "" || $value > [dict get $byGroup $best]} { set best $group }
        }
        if {$best eq ""} {
            lappend dominant "| $cell | none | | | | | |"
        } else {
            set main {}
            foreach name [names] {
                if {![dict exists $byMechanism [list $best $name]]} { continue }
                if {$main eq "" || [dict get $byMechanism [list $best $name]] > [dict get $byMechanism [list $best $main]]} {
                    set main $name
                }
            }
            set devices [dict get $best devices]
            if {[llength $devices] > 1} {
                set devices "[lindex $devices 0] and [expr {[llength $devices] - 1}] parallel fingers"
            }
            lappend dominant "| $cell | $devices | [dict get $best model] | [dict get $best gate] | [join [dict get $best ends] {, }] | [Share [dict get $byGroup $best] $leakage] | [dict get $labels $main] |"
        }
        foreach {kind column} {branch 2 terminal 3} {
            lassign [Largest [dict get $item branches] $column] difference when pin other cut
            dict lappend differences $kind "| $cell | [format %.3g $difference] | [::galeak::findings::State $when] | $pin | [format %.6g $other] | [format %.6g $cut] |"
        }
    }

    if {[llength $left]} {
        lappend lines "## Cells left out" ""
        lappend lines "These cells have no library entry at $cornerName, and no state of theirs is split here." ""
        lappend lines "| cell | rule broken |" "|---|---|"
        foreach item $left {
            lappend lines "| [Short [lindex $item 0]] | [lindex $item 1] |"
        }
        lappend lines ""
    }
    lappend lines "## Over all written entries" ""
    lappend lines "The share of each mechanism in the power of every power pin of every state of every cell, with the n-well current charged to its power pin as the library charges it. A power pin or n-well that takes current back adds nothing here." ""
    if {[llength $designed]} {
        lappend lines "States that carry a designed path from a power pin to a ground pin are left out of this sum, since that current is not leakage: [join [lmap item $designed {string cat [Short [lindex $item 0]] " `" [lindex $item 1] "`"}] {, }]." ""
    }
    set whole [tcl::mathop::+ {*}[dict values $total]]
    lappend lines $header $rule "| [join [lmap name [names] {Share [dict get $total $name] $whole}] { | }] |" ""
    lappend lines "## Dominant device" ""
    lappend lines "The device whose paths carry the largest part of the cell's mean power over its states, the mean that `cell_leakage_power` gives, and the mechanism that carries most of its part. Parallel fingers, devices of one model with the same gate and bulk between the same two nets, count as one device. A state under resolution, written as 0, has no parts, so a cell whose every state lies under resolution has no dominant device." ""
    lappend lines "| cell | device | model | gate | between | share % | mechanism |" "|---|---|---|---|---|---|---|" {*}$dominant ""
    lappend lines "## Pin currents by state" ""
    lappend lines "Each pg pin's current through its cut in A, positive into the cell, and the share of each mechanism in percent. The input pins draw gate current only, which is 0, and are not listed." ""
    lappend lines "| cell | state | pin | current | [string range $header 2 end]" "|---|---|---|---$rule" {*}$tables ""
    lappend lines "## Branch against cut" ""
    lappend lines "Each pin's branch current, from its voltage source, must agree with its current through the cut within 5 % of the larger or 1e-14 A. The table gives each cell's largest difference in A." ""
    lappend lines "| cell | difference | state | pin | branch | cut |" "|---|---|---|---|---|---|" {*}[dict get $differences branch] ""
    lappend lines "## Terminal sum against cut" ""
    lappend lines "The sum of the terminal currents of the devices on each pin must agree with its current through the cut within 0.1 % of the larger or 1e-15 A. The table gives each cell's largest difference in A." ""
    lappend lines "| cell | difference | state | pin | terminal sum | cut |" "|---|---|---|---|---|---|" {*}[dict get $differences terminal]
    return "[join $lines \n]\n"
}

# the row of branches.csv whose current in column lies furthest from the
# current through the cut: {difference state pin current cut}
proc ::galeak::mechanisms::Largest {rows column} {
    set largest {}
    foreach row $rows {
        set when [lindex $row 0]
        set pin [lindex $row 1]
        set other [lindex $row $column]
        set cut [lindex $row 4]
        set difference [expr {abs($other - $cut)}]
        if {$largest eq "" || $difference > [lindex $largest 0]} {
            set largest [list $difference $when $pin $other $cut]
        }
    }
    return $largest
}

package provide galeak::mechanisms 0.1
