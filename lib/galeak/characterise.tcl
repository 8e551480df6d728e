namespace eval ::galeak::characterise {
    namespace export job outcome saved describe switch_states groups expected pins summed branch_rows sum_rows terminal_rows tabulate
    namespace ensemble create
    # a state that breaks one of these rules is not measured, and its cell
    # is left out of the corner's library
    variable refusals {FALLBACK RESOLUTION SUM LEVEL AGREE CUT}
}

proc ::galeak::characterise::WriteFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# the cell's description from the kit: Liberty interface, netlist, area.
# A netlist given in place of the kit's must hold the same cell.
proc ::galeak::characterise::describe {kit corner cell {netlist {}} {text {}}} {
    set paths [::galeak::kit paths $kit [dict get $corner name]]
    set library [::galeak::liberty read [dict get $paths liberty] [list $cell]]
    ::galeak::kit check_header $corner $library [dict get $paths liberty]
    if {$text ne ""} {
        set subcircuit [::galeak::kit subcircuit_text $text $netlist $cell]
    } elseif {$netlist ne ""} {
        set subcircuit [::galeak::kit subcircuit $netlist $cell]
    } elseif {[dict exists $paths cdl]} {
        set subcircuit [::galeak::kit subcircuit_text [::galeak::kit convert [dict get $paths cdl] $cell] [dict get $paths cdl] $cell]
    } else {
        set subcircuit [::galeak::kit subcircuit [dict get $paths spice] $cell]
    }
    set area [::galeak::kit area [dict get $paths lef] $cell]
    set description [::galeak::describe cell $library $cell [dict get $subcircuit ports] \
        [dict get $subcircuit devices] $area]
    set vdd [dict get $corner vdd]
    foreach pg [dict get $description pg_pins] {
        set bias [::galeak::describe pin_voltage $pg $vdd]
        if {abs([dict get $pg voltage] - $bias) > 1e-9} {
            throw [list GALEAK CORNER VOLTAGE $cell] "$cell: pg_pin [dict get $pg name] is [dict get $pg voltage] V in [dict get $paths liberty], the corner sets $bias V"
        }
    }
    return $description
}

# Switch-level node values of every state. A held state is reached as the
# cell would be: transparent with the data at the stored value, then the
# enable inputs move to the state, then the others.
proc ::galeak::characterise::switch_states {description states} {
    set supplies {}
    foreach pg [dict get $description pg_pins] {
        dict set supplies [dict get $pg name] [expr {[::galeak::describe pin_voltage $pg 1] ? 1 : 0}]
    }
    set devices [dict get $description devices]
    set inputs [::galeak::states inputs $description]
    set latch [lindex [dict get $description sequential] 0]
    set result {}
    foreach state $states {
        set target [dict get $state inputs]
        if {$latch eq ""} {
            set steps [list $target]
        } else {
            set steps [Writing $description $latch $inputs $state]
        }
        set values [::galeak::switch sequence $devices $supplies $steps]
        lappend result [dict create when [dict get $state when] nodes $values \
            off [::galeak::switch off_devices $devices $values] on [::galeak::switch on_devices $devices $values]]
    }
    return $result
}

proc ::galeak::characterise::Writing {description latch inputs state} {
    set attributes [dict get $latch attributes]
    set enable [::galeak::logic parse [dict get $attributes enable]]
    set data [::galeak::logic parse [dict get $attributes data_in]]
    set target [dict get $state inputs]
    set stored [dict get $state stored]
    set best {}
    set distance [expr {[llength $inputs] + 1}]
    foreach values [::galeak::logic assignments $inputs] {
        set differ 0
        foreach name $inputs {
            if {[dict get $values $name] != [dict get $target $name]} { incr differ }
        }
        if {[::galeak::logic evaluate $enable $values] && [::galeak::logic evaluate $data $values] == $stored
            && $differ < $distance} {
            set best $values
            set distance $differ
        }
    }
    if {$best eq ""} {
        throw [list GALEAK STATES LATCH [dict get $description cell]] "[dict get $description cell]: no input state writes $stored"
    }
    set closing $best
    foreach name [::galeak::logic variables $enable] {
        dict set closing $name [dict get $target $name]
    }
    return [list $best $closing $target]
}

# one group per stored value: {instance states nodeset}. The nodeset holds
# the inner nodes whose switch-level value is the same in all its states.
proc ::galeak::characterise::groups {description states switched} {
    if {[llength [dict get $description sequential]] == 0} {
        return [list [list 0 $states {}]]
    }
    set ports [dict get $description ports]
    set inputs [::galeak::states inputs $description]
    set result {}
    foreach stored {0 1} {
        set members {}
        set common {}
        set first 1
        foreach state $states switch $switched {
            if {[dict get $state stored] != $stored} { continue }
            lappend members $state
            set nodes {}
            dict for {node value} [dict get $switch nodes] {
                if {$value ne "X" && ($node ni $ports || ($node ni $inputs && ![IsPg $description $node]))} {
                    dict set nodes $node $value
                }
            }
            if {$first} {
                set common $nodes
                set first 0
            } else {
                dict for {node value} $common {
                    if {![dict exists $nodes $node] || [dict get $nodes $node] ne $value} {
                        dict unset common $node
                    }
                }
            }
        }
        if {[llength $members]} {
            lappend result [list $stored $members [lsort -stride 2 -index 0 $common]]
        }
    }
    return $result
}

proc ::galeak::characterise::IsPg {description name} {
    foreach pg [dict get $description pg_pins] {
        if {[dict get $pg name] eq $name} { return 1 }
    }
    return 0
}

# what the log must hold for each state
proc ::galeak::characterise::expected {description groups} {
    set inputs [::galeak::states inputs $description]
    set expected {}
    foreach group $groups {
        lassign $group instance states
        set step 0
        foreach state $states {
            set currents {}
            foreach port [dict get $description ports] {
                if {[IsPg $description $port] || $port in $inputs} {
                    lappend currents "i([::galeak::deck source_name $port $instance])"
                }
            }
            foreach body [::galeak::bodies ports $description] {
                lappend currents "i([::galeak::deck source_name [lindex $body 0] $instance])"
            }
            set outputs {}
            dict for {name level} [dict get $state outputs] {
                dict set outputs "v([::galeak::deck node_name $name $instance])" $level
            }
            set devices {}
            foreach device [dict get $description devices] {
                foreach quantity [::galeak::terminals quantities] {
                    dict set devices [dict get $device name] $quantity [::galeak::terminals vector $instance $device $quantity]
                }
            }
            lappend expected [dict create instance $instance step $step when [dict get $state when] \
                currents $currents outputs $outputs devices $devices]
            incr step
        }
    }
    return $expected
}

# The pins whose currents are measured: the pg pins in the order of the
# kit's Liberty, which decides where two cut regions meet, then the inputs.
proc ::galeak::characterise::pins {description} {
    set result [lmap pg [dict get $description pg_pins] {dict get $pg name}]
    foreach name [::galeak::states inputs $description] {
        if {$name in [dict get $description ports]} { lappend result $name }
    }
    return $result
}

# Each result with the current drawn from every pg pin and input through
# the cut around its region, held to the sum of the terminal currents on
# the pin and to the branch current of its sources, its own and its
# devices' body sources. switched gives the devices that are on in each
# state. Every state that fails either agreement is listed. A state whose
# sources all lie under the resolution is drawn as 0 on every pin, once
# each pin's terminal and cut sums lie under it too.
proc ::galeak::characterise::summed {description switched results source} {
    set on {}
    foreach item $switched {
        dict set on [dict get $item when] [dict get $item on]
    }
    set pins [pins $description]
    set devices [dict get $description devices]
    set sources {}
    foreach pin $pins {
        dict set sources $pin [list $pin]
    }
    foreach body [::galeak::bodies ports $description] {
        lassign $body port pin
        dict lappend sources $pin $port
    }
    set checked {}
    set failures {}
    foreach result $results {
        set when [dict get $result when]
        if {![dict exists $on $when]} {
            throw [list GALEAK CHARACTERISE SWITCH $when] "$source: state $when has no switch-level values"
        }
        set terminal [::galeak::terminals pins $devices [dict get $result devices] $pins]
        set cut [::galeak::cut sums $devices [dict get $result devices] $pins [dict get $on $when]]
        set branches {}
        set under [expr {[dict exists $result under] && [dict get $result under]}]
        foreach pin $pins {
            # ngspice gives the current into the source's positive node
            set branch 0.0
            foreach port [dict get $sources $pin] {
                set branch [expr {$branch - [dict get $result currents "i([::galeak::deck source_name $port [dict get $result instance]])"]}]
            }
            if {$under} {
                foreach what {terminal cut} {
                    ::galeak::log resolved $when $pin "summed over its [dict get {terminal {device terminals} cut cut} $what]" \
                        [dict get [set $what] $pin] $source
                }
            }
            foreach check [list [list cut $when $pin [dict get $terminal $pin] [dict get $cut $pin] $source] \
                [list agree $when $pin $branch [dict get $cut $pin] $source]] {
                if {[catch {::galeak::log {*}$check} difference details]} {
                    if {[lrange [dict get $details -errorcode] 0 1] ne {GALEAK LOG}
                        || [lindex [dict get $details -errorcode] 2] ni {AGREE CUT}} {
                        return -options $details $difference
                    }
                    lappend failures $difference
                }
            }
            dict set branches $pin $branch
        }
        set drawn $cut
        if {$under} {
            set drawn [dict map {pin current} $cut {expr {0.0}}]
        }
        lappend checked [dict merge $result [dict create drawn $drawn cut $cut terminal $terminal branches $branches under $under]]
    }
    if {[llength $failures]} {
        throw {GALEAK LOG AGREE} [join $failures "\n"]
    }
    return $checked
}

# rows of branches.csv: each pin's branch current, terminal sum and current
# through its cut in every state
proc ::galeak::characterise::branch_rows {results} {
    set rows [list {state pin branch terminal cut}]
    foreach result $results {
        dict for {pin branch} [dict get $result branches] {
            lappend rows [list [dict get $result when] $pin [Number $branch] \
                [Number [dict get $result terminal $pin]] [Number [dict get $result cut $pin]]]
        }
    }
    return $rows
}

# rows of sums.csv: the sum of every source current of each state and the
# largest of them, by which the current-sum rule judged it
proc ::galeak::characterise::sum_rows {results} {
    set rows [list {state sum largest note}]
    foreach result $results {
        lappend rows [list [dict get $result when] [Number [dict get $result sum]] [Number [dict get $result largest]] \
            [expr {[dict get $result under] ? "under resolution" : ""}]]
    }
    return $rows
}

# rows of terminals.csv: every device's quantities in every state
proc ::galeak::characterise::terminal_rows {description results} {
    set rows [list [list state device {*}[::galeak::terminals quantities]]]
    foreach result $results {
        foreach device [dict get $description devices] {
            set row [list [dict get $result when] [dict get $device name]]
            foreach quantity [::galeak::terminals quantities] {
                lappend row [dict get $result devices [dict get $device name] $quantity]
            }
            lappend rows $row
        }
    }
    return $rows
}

# rows of states.csv from checked results, in the order of enumeration,
# with a note on each state written as 0 under the resolution
proc ::galeak::characterise::tabulate {description states groups results vdd} {
    set inputs [::galeak::states inputs $description]
    set header [list state]
    set pg_names {}
    foreach pg [dict get $description pg_pins] {
        lappend pg_names [dict get $pg name]
        lappend header I_[dict get $pg name]
    }
    lappend header I_inputs
    set power [dict get $description power]
    foreach name [dict keys $power] {
        lappend header P_$name
    }
    lappend header P_total
    set outputs [::galeak::states outputs $description]
    foreach {name tree} $outputs {
        lappend header V_$name
    }
    lappend header note
    set order [lmap state $states {dict get $state when}]
    set body {}
    set index 0
    foreach group $groups {
        lassign $group instance states
        foreach state $states {
            set result [lindex $results $index]
            incr index
            set drawn [dict get $result drawn]
            set input_current 0.0
            foreach name $inputs {
                set input_current [expr {$input_current + [dict get $drawn $name]}]
            }
            set row [list [dict get $state when]]
            foreach name $pg_names {
                lappend row [Number [dict get $drawn $name]]
            }
            lappend row [Number $input_current]
            set total 0.0
            foreach pg [dict get $description pg_pins] {
                set total [expr {$total + [::galeak::describe pin_voltage $pg $vdd] * [dict get $drawn [dict get $pg name]]}]
            }
            dict for {name charge} $power {
                set watts 0.0
                foreach supply [dict get $charge supplies] {
                    set watts [expr {$watts + $vdd * [dict get $drawn $supply]}]
                }
                lappend row [Number $watts]
            }
            lappend row [Number $total]
            foreach {name tree} $outputs {
                lappend row [Number [dict get $result levels "v([::galeak::deck node_name $name $instance])"]]
            }
            lappend row [expr {[dict exists $result under] && [dict get $result under] ? "under resolution" : ""}]
            dict set body [dict get $state when] $row
        }
    }
    set rows [list $header]
    foreach when $order {
        lappend rows [dict get $body $when]
    }
    return $rows
}

proc ::galeak::characterise::Number {value} {
    if {$value == 0} { return 0 }
    return [format %.12g $value]
}

# ngspice reads .spiceinit from the folder it runs in, so each run works
# in its own deck's folder with the kit's spinit there, for its
# ngbehavior=hsa. Without that mode a device drawn on a bin edge of the
# kit's models, such as a PMOS at W = 1 um, takes the bin below. Returns
# the log's text.
proc ::galeak::characterise::RunNgspice {deck log spinit} {
    if {[auto_execok ngspice] eq ""} {
        throw {GALEAK TOOL MISSING ngspice} "ngspice is not on PATH"
    }
    if {![file readable $spinit]} {
        throw [list GALEAK KIT MISSING $spinit] "the kit's ngspice initialisation \"$spinit\" is missing or unreadable"
    }
    set ::env(OMP_NUM_THREADS) 1
    set deck [file normalize $deck]
    set log [file normalize $log]
    file copy -force $spinit [file join [file dirname $deck] .spiceinit]
    set caller [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck -o $log 2>@1} output options]
    cd $caller
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            throw [list GALEAK JOB NGSPICE] "ngspice exited with status [lindex $code 2] on $deck (log $log)"
        }
        if {[lindex $code 0] ne "NONE"} {
            throw [list GALEAK JOB NGSPICE] "ngspice failed on $deck: $output"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
        throw [list GALEAK JOB MODE] "$log: ngspice ran without the kit's compatibility mode hsa"
    }
    return $text
}

# One job: one cell at one corner. It writes states.csv only when every
# state passed the log checks. A cell that cells/repairs.txt names is run
# from its repaired netlist, written to netlist.sp in the job's folder,
# unless the options give a netlist. outcome.txt says "measured", or
# "refused" and the rule that a state broke; a job that fails otherwise
# writes none.
proc ::galeak::characterise::job {root kit cornerName cell {options {}}} {
    variable refusals
    set corner [::galeak::kit corner [file join $root corners] $cornerName]
    set folder [file join [dict get $options build] $cornerName $cell]
    if {[dict exists $options folder]} {
        set folder [dict get $options folder]
    }
    set table [file join $folder states.csv]
    set outcome [file join $folder outcome.txt]
    file delete -force $table [file join $folder terminals.csv] [file join $folder branches.csv] \
        [file join $folder sums.csv] [file join $folder bodies.sp] $outcome
    file mkdir $folder
    if {[catch {
        set paths [::galeak::kit paths $kit $cornerName]
        set repairs [::galeak::kit repairs [file join $root cells repairs.txt]]
        set stress on
        if {[dict exists $options stress]} {
            set stress [dict get $options stress]
        }
        if {$stress ne "on" && ![dict exists $paths cdl]} {
            throw [list GALEAK KIT STRESS $kit] "$kit has a SPICE netlist with no sa, sb or sd, so stress can only be on"
        }
        # a converted or repaired netlist is written once the cell is described
        set written ""
        if {[dict exists $options netlist]} {
            set netlist [file normalize [dict get $options netlist]]
        } elseif {[dict exists $paths cdl]} {
            set netlist [file normalize [file join $folder netlist.sp]]
            set note [expr {$stress eq "on" ? "" : ", with sa, sb and sd dropped"}]
            set written "* $cell converted by galeak from [dict get $paths cdl]$note\n[::galeak::kit convert [dict get $paths cdl] $cell $stress]"
        } elseif {[dict exists $repairs $cell]} {
            set netlist [file normalize [file join $folder netlist.sp]]
            set written [::galeak::kit repaired_netlist [dict get $paths spice] $cell [dict get $repairs $cell]]
        } else {
            set netlist [dict get $paths spice]
        }
        set description [describe $kit $corner $cell $netlist $written]
        if {$written ne ""} {
            WriteFile $netlist $written
        }
        WriteFile [file join $folder cell.tcl] "$description\n"
        set states [::galeak::states enumerate $description]
        set switched [switch_states $description $states]
        WriteFile [file join $folder switch.tcl] "[join $switched \n]\n"
        set groups [groups $description $states $switched]
        set models [dict create file [dict get $paths models] \
            lines [::galeak::kit model_section [dict get $paths models] [dict get $corner process]]]
        if {[dict exists $options models]} {
            set models [dict get $options models]
        }
        set template [::galeak::deck read_template [file join $root decks leakage.sp]]
        set settings {}
        if {[dict exists $options settings]} {
            set settings [dict get $options settings]
        }
        set deck [file join $folder leakage.sp]
        set log [file join $folder leakage.log]
        set bodies [::galeak::bodies write $folder $netlist $description]
        WriteFile $deck [::galeak::deck leakage $template $description $corner $models $bodies $groups $settings]
        file delete -force $log
        set text [RunNgspice $deck $log [dict get $paths spinit]]
        set results [::galeak::log check [::galeak::log parse $text $log] \
            [expected $description $groups] [dict get $corner vdd] $log]
        set results [summed $description $switched $results $log]
        set rows [tabulate $description $states $groups $results [dict get $corner vdd]]
        set terminals [terminal_rows $description $results]
        set branches [branch_rows $results]
        set sums [sum_rows $results]
    } message details]} {
        set code [dict get $details -errorcode]
        if {[lrange $code 0 1] eq {GALEAK LOG} && [lindex $code 2] in $refusals} {
            WriteFile $outcome "refused\n$message\n"
            throw [list GALEAK JOB REFUSED $cell $cornerName] "job $cell at $cornerName failed: $message"
        }
        throw [list GALEAK JOB FAILED $cell $cornerName] "job $cell at $cornerName failed: $message"
    }
    foreach {path content} [list [file join $folder terminals.csv] $terminals \
        [file join $folder branches.csv] $branches [file join $folder sums.csv] $sums $table $rows] {
        set text ""
        foreach row $content {
            append text [::csv::join $row] "\n"
        }
        WriteFile $path $text
    }
    WriteFile $outcome "measured\n"
    return $table
}

# The description and switch-level states that a job wrote, as a list of
# the two. A refused job has them too.
proc ::galeak::characterise::saved {folder} {
    set result {}
    foreach name {cell.tcl switch.tcl} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            throw [list GALEAK JOB SAVED $folder] "$path is missing (its job failed or did not run)"
        }
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    lassign $result description switched
    return [list $description [split $switched "\n"]]
}

# A finished job's outcome: {measured {}} or {refused MESSAGE}. A job that
# did not finish has no outcome, and that is an error.
proc ::galeak::characterise::outcome {folder} {
    set path [file join $folder outcome.txt]
    if {![file readable $path]} {
        throw [list GALEAK JOB OUTCOME $folder] "$folder has no outcome.txt (its job failed or did not run)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text "\n"] "\n"]
    set word [lindex $lines 0]
    set message [join [lrange $lines 1 end] "\n"]
    if {$word eq "measured" && [llength $lines] == 1} {
        if {![file readable [file join $folder states.csv]]} {
            throw [list GALEAK JOB OUTCOME $folder] "$path says measured, but $folder has no states.csv"
        }
        return [list measured {}]
    }
    if {$word eq "refused" && [string trim $message] ne ""} {
        return [list refused $message]
    }
    throw [list GALEAK JOB OUTCOME $folder] "$path is neither \"measured\" nor \"refused\" with a reason"
}

package provide galeak::characterise 0.1
