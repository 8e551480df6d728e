namespace eval ::galeak::log {
    namespace export parse ops converged check finite agree cut resolved
    namespace ensemble create
    # ngspice prints these and exits 0 with currents that are no DC solution
    variable fallbacks {{Transient op} {Timestep too small}}
    # A stepping method that fails hands the op to the next method, so its
    # line fails only when no completion below follows in the same op.
    variable stepping {stepping failed}
    variable completions {
        {Note: Dynamic gmin stepping completed}
        {Note: True gmin stepping completed}
        {Note: spice3 gmin stepping completed}
        {Note: Source stepping completed}
    }
    # an op ends where the next op begins or the deck prints its states
    variable boundaries {{Doing analysis at TEMP} {galeak state}}
    # a nodeset that ngspice ignores leaves a held state to chance
    variable warnings {{Nodeset on non-existent node}}
    # The source currents of a state must sum to no more than current_sum,
    # and to no more than sum_fraction of the state's largest source current.
    # A state whose every source current lies under resolution is below
    # what the solver resolves. Its sum decides nothing, and its pins are
    # written as 0 once their terminal and cut sums lie under it too.
    variable limits {current_sum 1e-14 sum_fraction 0.01 rail_fraction 0.1 resolution 1e-16}
    # A pin's branch current must agree with its current through the cut
    # within pin_fraction of the larger, or within pin_difference, and the
    # sum of the terminal currents on it within cut_fraction or
    # cut_difference.
    variable agreement {pin_fraction 0.05 pin_difference 1e-14 cut_fraction 0.001 cut_difference 1e-15}
}

# a cell with no input has one state, whose when string is empty
proc ::galeak::log::Label {when} {
    if {$when eq ""} { return "(no input)" }
    return $when
}

proc ::galeak::log::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} { return 0 }
    return 1
}

# blocks of "name = value" lines, keyed by "instance step", each headed by
# the deck's "galeak state INSTANCE STEP WHEN" line (no WHEN for a cell
# with no input)
proc ::galeak::log::parse {text source} {
    variable warnings
    set lines [split $text "\n"]
    Warn $lines $source $warnings
    Scan $lines $source
    return [Blocks $lines]
}

proc ::galeak::log::Blocks {lines} {
    set blocks {}
    set key {}
    foreach line $lines {
        if {[regexp {^galeak state (\S+) (\S+)(?: (\S+))?\s*$} $line - instance step when]} {
            set key [list $instance $step]
            dict set blocks $key when $when
            dict set blocks $key values {}
        } elseif {$key ne "" && [regexp {^(\S+)\s+=\s+(\S+)\s*$} $line - name value]} {
            dict set blocks $key values $name $value
        }
    }
    return $blocks
}

# The blocks of a log whose ops are judged one by one, for a study that
# keeps the states of the ops that solved. Each op's messages come before
# the first state that it printed, so the piece of an op runs from the
# last state of the op before it to its own first state. Returns a dict
# of blocks, as parse gives, and failures, a dict from step to the message
# of the rule that its op broke. A warning still fails the whole log.
proc ::galeak::log::ops {text source} {
    variable warnings
    set lines [split $text "\n"]
    Warn $lines $source $warnings
    set failures {}
    set piece {}
    set first 1
    set step {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^galeak state \S+ (\S+)} $line - at] && $at ne $step} {
            if {[catch {Scan $piece $source $first} message details]} {
                if {[lrange [dict get $details -errorcode] 0 2] ne {GALEAK LOG FALLBACK}} {
                    return -options $details $message
                }
                dict set failures $at $message
            }
            set step $at
            set piece {}
            set first [expr {$number + 1}]
            continue
        }
        lappend piece $line
    }
    Scan $piece $source $first
    return [dict create blocks [Blocks $lines] failures $failures]
}

# Fails unless every op of an ngspice log ended in a DC solution. The log
# must come from ngspice -o, whose lines keep the order they were made in;
# through a pipe ngspice buffers its output and the order is lost.
proc ::galeak::log::converged {text source} {
    Scan [split $text "\n"] $source
}

proc ::galeak::log::Warn {lines source warnings} {
    set number 0
    foreach line $lines {
        incr number
        foreach pattern $warnings {
            if {[string first $pattern $line] >= 0} {
                throw [list GALEAK LOG WARNING $pattern] "$source:$number: [string trim $line]"
            }
        }
    }
}

# The first line that breaks a rule is named. A stepping failure breaks one
# at the line that ends its op, or at a fallback line, which ngspice prints
# only after every stepping method has failed. first is the number of the
# log's line that lines begins with.
proc ::galeak::log::Scan {lines source {first 1}} {
    variable fallbacks
    variable stepping
    variable completions
    variable boundaries
    set failure {}
    set number [expr {$first - 1}]
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        set ends 0
        foreach pattern [concat $fallbacks $boundaries] {
            if {[string first $pattern $line] >= 0} { set ends 1 }
        }
        if {$ends && [llength $failure]} {
            Unsolved $source $failure "line $number (\"$trimmed\")"
        }
        foreach pattern $fallbacks {
            if {[string first $pattern $line] >= 0} {
                throw [list GALEAK LOG FALLBACK $pattern] "$source:$number: ngspice fell back (\"$trimmed\")"
            }
        }
        if {[string first $stepping $line] >= 0} {
            if {![llength $failure]} { set failure [list $number $trimmed] }
        } elseif {$trimmed in $completions} {
            set failure {}
        }
    }
    if {[llength $failure]} {
        Unsolved $source $failure "the end of the log"
    }
}

proc ::galeak::log::Unsolved {source failure end} {
    variable stepping
    lassign $failure number line
    throw [list GALEAK LOG FALLBACK $stepping] "$source:$number: ngspice fell back (\"$line\") and no stepping method completed before $end"
}

# Check each expected state and return its values. expected is a list of
# dicts: instance, step, when, currents (vector names of every source),
# outputs (vector name and expected level). A result's under is 1 where
# every source current lies under the resolution.
proc ::galeak::log::check {blocks expected vdd source {overrides {}}} {
    variable limits
    set settings [dict merge $limits $overrides]
    set results {}
    foreach state $expected {
        set key [list [dict get $state instance] [dict get $state step]]
        set when [dict get $state when]
        if {![dict exists $blocks $key]} {
            throw [list GALEAK LOG MISSING $when] "$source: no results for state [Label $when]"
        }
        if {[dict get $blocks $key when] ne $when} {
            throw [list GALEAK LOG MISSING $when] "$source: state $key is [dict get $blocks $key when], expected $when"
        }
        set values [dict get $blocks $key values]
        set sum 0.0
        set largest 0.0
        set currents {}
        foreach name [dict get $state currents] {
            set value [Value $values $name $when $source]
            dict set currents $name $value
            set sum [expr {$sum + $value}]
            set largest [expr {max($largest, abs($value))}]
        }
        set under [expr {$largest < [dict get $settings resolution]}]
        if {!$under && abs($sum) > [dict get $settings current_sum]} {
            throw [list GALEAK LOG SUM $when] "$source: state [Label $when]: source currents sum to [format %.3g $sum] A, more than [dict get $settings current_sum] A"
        }
        if {!$under && abs($sum) > [dict get $settings sum_fraction] * $largest} {
            throw [list GALEAK LOG SUM $when] "$source: state [Label $when]: source currents sum to [format %.3g $sum] A, more than [expr {100 * [dict get $settings sum_fraction]}] % of the largest, [format %.3g $largest] A"
        }
        set levels {}
        dict for {name level} [dict get $state outputs] {
            set value [Value $values $name $when $source]
            set rail [expr {$level ? $vdd : 0.0}]
            if {abs($value - $rail) > [dict get $settings rail_fraction] * $vdd} {
                throw [list GALEAK LOG LEVEL $when $name] "$source: state [Label $when]: $name is [format %.4g $value] V, more than [expr {100 * [dict get $settings rail_fraction]}] % of VDD from [format %g $rail] V"
            }
            dict set levels $name $value
        }
        set devices {}
        if {[dict exists $state devices]} {
            dict for {device vectors} [dict get $state devices] {
                dict for {quantity name} $vectors {
                    dict set devices $device $quantity [Value $values $name $when $source]
                }
            }
        }
        lappend results [dict create instance [dict get $state instance] when $when currents $currents \
            levels $levels sum $sum largest $largest under $under devices $devices]
    }
    return $results
}

# the branch current drawn from a pin against its current through the cut
proc ::galeak::log::agree {when pin branch cut source} {
    variable agreement
    set difference [Apart $when $pin $branch $cut $source [dict get $agreement pin_fraction] [dict get $agreement pin_difference] limit]
    if {$difference > $limit} {
        throw [list GALEAK LOG AGREE $when $pin] "$source: state [Label $when]: $pin draws [format %.4g $branch] A by its source and [format %.4g $cut] A through its cut, [format %.3g $difference] A apart, more than [format %.3g $limit] A"
    }
    return $difference
}

# the terminal sum of a pin against its current through the cut
proc ::galeak::log::cut {when pin terminal cut source} {
    variable agreement
    set difference [Apart $when $pin $terminal $cut $source [dict get $agreement cut_fraction] [dict get $agreement cut_difference] limit]
    if {$difference > $limit} {
        throw [list GALEAK LOG CUT $when $pin] "$source: state [Label $when]: $pin draws [format %.6g $terminal] A summed over its device terminals and [format %.6g $cut] A through its cut, [format %.3g $difference] A apart, more than [format %.3g $limit] A"
    }
    return $difference
}

# a pin's terminal or cut sum in a state whose sources all lie under the
# resolution
proc ::galeak::log::resolved {when pin what current source} {
    variable limits
    if {![finite $current]} {
        throw [list GALEAK LOG VALUE $pin] "$source: state [Label $when]: $pin current \"$current\" is not a finite number"
    }
    if {abs($current) >= [dict get $limits resolution]} {
        throw [list GALEAK LOG RESOLUTION $when $pin] "$source: state [Label $when]: every source current lies under the [dict get $limits resolution] A that the solver resolves, but $pin draws [format %.3g $current] A $what, not under it"
    }
}

proc ::galeak::log::Apart {when pin first second source fraction floor limitName} {
    upvar 1 $limitName limit
    foreach value [list $first $second] {
        if {![finite $value]} {
            throw [list GALEAK LOG VALUE $pin] "$source: state [Label $when]: $pin current \"$value\" is not a finite number"
        }
    }
    set limit [expr {max($fraction * max(abs($first), abs($second)), $floor)}]
    return [expr {abs($first - $second)}]
}

proc ::galeak::log::Value {values name when source} {
    if {![dict exists $values $name]} {
        throw [list GALEAK LOG MISSING $name] "$source: state [Label $when]: no value for $name"
    }
    set value [dict get $values $name]
    if {![finite $value]} {
        throw [list GALEAK LOG VALUE $name] "$source: state [Label $when]: $name is \"$value\", not a finite number"
    }
    return $value
}

package provide galeak::log 0.1
