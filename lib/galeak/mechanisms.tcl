namespace eval ::galeak::mechanisms {
    namespace export names paths trace attribute cell read_job read_branches power_shares report
    namespace ensemble create
    # the mechanisms in the order of the report; path is current that
    # reaches another pin through on devices alone
    variable names {subthreshold gidl junction impact gate path}
    variable labels {subthreshold subthreshold gidl {GIDL and GISL} junction junction impact {impact ionisation} gate gate path {on path}}
}

proc ::galeak::mechanisms::names {} {
    variable names
    return $names
}

# The current paths of a cell in one state between nets, each with a
# positive current: from, to, current, mechanism, device and whether it
# passes current on (the channel of a device that is on at switch level).
proc ::galeak::mechanisms::paths {devices measured off} {
    set result {}
    foreach device $devices {
        set name [dict get $device name]
        if {![dict exists $measured $name]} {
            throw [list GALEAK MECHANISMS DEVICE $name] "device $name has no operating point"
        }
        foreach element [::galeak::terminals elements $device [dict get $measured $name]] {
            dict with element {}
            set from [dict get $device $from]
            set to [dict get $device $to]
            if {$from eq $to || $current == 0} { continue }
            if {$current < 0} {
                lassign [list $to $from [expr {-$current}]] from to current
            }
            set passes 0
            if {$mechanism eq "channel"} {
                if {$name in $off} {
                    set mechanism subthreshold
                } else {
                    set passes 1
                }
            } elseif {$mechanism eq "gisl"} {
                set mechanism gidl
            }
            lappend result [dict create from $from to $to current $current mechanism $mechanism \
                device $name passes $passes]
        }
    }
    return $result
}

# Follow the current of one pin through the paths that pass current on and
# split it at each net in proportion to the currents that leave the net.
# It returns a dict of {mechanism device} to current. The graph has no
# loop but for currents at the solver's floor, so a count of steps equal
# to the number of nets reaches every net.
proc ::galeak::mechanisms::trace {paths pins pin amount} {
    set leaving {}
    set outgoing {}
    set nets [list $pin]
    foreach path $paths {
        set from [dict get $path from]
        Add leaving $from [dict get $path current]
        dict lappend outgoing $from $path
        lappend nets $from [dict get $path to]
    }
    set arrived [dict create $pin $amount]
    for {set step 0} {$step <= [llength [lsort -unique $nets]]} {incr step} {
        set next [dict create $pin $amount]
        set result {}
        dict for {net value} $arrived {
            if {$value == 0 || ![dict exists $outgoing $net] || [dict get $leaving $net] <= 0} { continue }
            set share [expr {$value / [dict get $leaving $net]}]
            foreach path [dict get $outgoing $net] {
                set part [expr {$share * [dict get $path current]}]
                set to [dict get $path to]
                if {[dict get $path passes] && $to ni $pins} {
                    Add next $to $part
                    continue
                }
                set mechanism [expr {[dict get $path passes] ? "path" : [dict get $path mechanism]}]
                set key [list $mechanism [dict get $path device]]
                Add result $key $part
            }
        }
        if {$next eq $arrived} { break }
        set arrived $next
    }
    return $result
}

# Each pin's current split by mechanism and device. A pin that draws
# current is followed downstream, one that takes current back is followed
# upstream, through the paths reversed. drawn is a dict of pin to its
# summed current, positive into the cell.
proc ::galeak::mechanisms::attribute {paths drawn} {
    set pins [dict keys $drawn]
    set reversed [lmap path $paths {
        dict merge $path [dict create from [dict get $path to] to [dict get $path from]]
    }]
    set result {}
    dict for {pin current} $drawn {
        if {$current > 0} {
            set parts [trace $paths $pins $pin $current]
        } else {
            set parts {}
            dict for {key value} [trace $reversed $pins $pin [expr {-$current}]] {
                dict set parts $key [expr {-$value}]
            }
        }
        dict set result $pin $parts
    }
    return $result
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

# A job's outputs: its description, the off devices of each state, the
# rows of states.csv and each state's device quantities.
proc ::galeak::mechanisms::read_job {folder cell} {
    set description [string trim [Read [file join $folder cell.tcl]]]
    set off {}
    foreach line [split [string trim [Read [file join $folder switch.tcl]]] "\n"] {
        if {[catch {dict get $line when} when] || [catch {dict get $line off} devices]} {
            throw [list GALEAK MECHANISMS FILE $folder] "[file join $folder switch.tcl]: line \"$line\" has no when and off"
        }
        dict set off $when $devices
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
    return [dict create description $description off $off rows $rows measured $measured]
}

# the rows of branches.csv: state, pin, branch and summed current
proc ::galeak::mechanisms::read_branches {path} {
    set lines [split [string trim [Read $path]] "\n"]
    if {[lindex $lines 0] ne "state,pin,branch,summed"} {
        throw [list GALEAK MECHANISMS FILE $path] "$path: header \"[lindex $lines 0]\" is not state, pin, branch and summed"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 4 || ![::galeak::log finite [lindex $fields 2]] || ![::galeak::log finite [lindex $fields 3]]} {
            throw [list GALEAK MECHANISMS FILE $path] "$path: row \"$line\" is not a state, a pin and two finite currents"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        throw [list GALEAK MECHANISMS FILE $path] "$path has no rows"
    }
    return $rows
}

# Every state of a job split by mechanism. Each state gives its pins'
# currents and their parts, and the power charged to the power pins by
# each {mechanism device}.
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
        if {![dict exists $job measured $when] || ![dict exists $job off $when]} {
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
        set paths [paths [dict get $description devices] [dict get $job measured $when] [dict get $job off $when]]
        set parts [attribute $paths $drawn]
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
    regsub {^sky130_fd_sc_hd__} $cell {} cell
    return $cell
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
proc ::galeak::mechanisms::report {cornerName cells command} {
    variable labels
    set lines [list "# Leakage mechanisms at $cornerName" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    lappend lines "Cells are named without the kit prefix `sky130_fd_sc_hd__`. Each pin's current is the sum of the terminal currents of the devices on it, read from each device's operating point in the cell's job at $cornerName. Each device's current is split into its paths: the channel, the two junctions, GIDL and GISL, impact ionisation and the gate currents. A pin that draws current is followed through the channels of devices that are on at switch level, and split at each net in proportion to the currents that leave it, until it reaches a path of another kind. A pin that takes current back is followed upstream in the same way. The channel current of a device that is off is subthreshold current. Current that reaches another pin through on devices alone is an on path. The kit's BSIM4 models set `igcmod` and `igbmod` to 0, so every gate current is 0." ""
    set header "| [join [lmap name [names] {dict get $labels $name}] { | }] |"
    set rule "|[string repeat ---| [llength [names]]]"

    set total {}
    foreach name [names] { dict set total $name 0.0 }
    set dominant {}
    set tables {}
    set differences {}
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
            dict for {key value} [dict get $state power] {
                Add total [lindex $key 0] $value
                Add weights $key [expr {$value / [llength [dict get $item states]]}]
            }
            dict for {pin current} [dict get $state drawn] {
                if {$pin in $inputs} { continue }
                set sums [ByMechanism [dict get $state parts $pin]]
                set row "| $cell | `$when` | $pin | [format %.4g $current] |"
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
        set largest {}
        foreach row [dict get $item branches] {
            lassign $row when pin branch summed
            set difference [expr {abs($branch - $summed)}]
            if {$largest eq "" || $difference > [lindex $largest 0]} {
                set largest [list $difference $when $pin $branch $summed]
            }
        }
        lassign $largest difference when pin branch summed
        lappend differences "| $cell | [format %.3g $difference] | `$when` | $pin | [format %.6g $branch] | [format %.6g $summed] |"
    }

    lappend lines "## Over all written entries" ""
    lappend lines "The share of each mechanism in the power of every power pin of every state of every cell, with the n-well current charged to its power pin as the library charges it. A power pin or n-well that takes current back adds nothing here." ""
    set whole [tcl::mathop::+ {*}[dict values $total]]
    lappend lines $header $rule "| [join [lmap name [names] {Share [dict get $total $name] $whole}] { | }] |" ""
    lappend lines "## Dominant device" ""
    lappend lines "The device whose paths carry the largest part of the cell's mean power over its states, the mean that `cell_leakage_power` gives, and the mechanism that carries most of its part. Parallel fingers, devices of one model with the same gate and bulk between the same two nets, count as one device." ""
    lappend lines "| cell | device | model | gate | between | share % | mechanism |" "|---|---|---|---|---|---|---|" {*}$dominant ""
    lappend lines "## Pin currents by state" ""
    lappend lines "Each pg pin's summed current in A, positive into the cell, and the share of each mechanism in percent. The input pins draw gate current only, which is 0, and are not listed." ""
    lappend lines "| cell | state | pin | current | [string range $header 2 end]" "|---|---|---|---$rule" {*}$tables ""
    lappend lines "## Branch against sum" ""
    lappend lines "Each pin's branch current, from its voltage source, must agree with its summed current within 5 % of the larger or 1e-14 A. The table gives each cell's largest difference in A." ""
    lappend lines "| cell | difference | state | pin | branch | summed |" "|---|---|---|---|---|---|" {*}$differences
    return "[join $lines \n]\n"
}

package provide galeak::mechanisms 0.1
