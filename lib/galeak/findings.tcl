namespace eval ::galeak::findings {
    namespace export prefix states extremes voltages refusals stack_order which_end report short_name kind designed kinds series
    namespace ensemble create
    # the kinds of the lpflow family, in the order of the report
    variable kinds {{isolation and kapwr logic} {level shifter} {designed path} {no logic}}
}

# The states of a cell in a library, entries of equal logic joined: a list
# of dicts of when, tree, pins (pin to W) and total (W), in library order.
# A shipped entry without related_pg_pin is kept under the pin name "". A
# cell with no input pin has one state, whose groups have no when and whose
# tree is empty.
proc ::galeak::findings::states {library cell} {
    set name [lindex $cell 1 0]
    set inputs [lmap pin [::galeak::liberty groups $cell pin] {
        expr {[::galeak::liberty attribute $pin direction {}] eq "input" ? [lindex $pin 1 0] : [continue]}
    }]
    set result {}
    foreach entry [::galeak::liberty leakage $library $cell] {
        set when [dict get $entry when]
        if {$when eq "" && [llength $inputs]} {
            throw [list GALEAK FINDINGS WHEN $name] "$name: a leakage_power group has no when"
        }
        set tree [expr {$when eq "" ? {} : [::galeak::logic parse $when]}]
        set pin [dict get $entry related_pg_pin]
        set index -1
        set position 0
        foreach state $result {
            if {$when eq "" || [dict get $state when] eq ""} {
                set same [expr {$when eq [dict get $state when]}]
            } else {
                set same [::galeak::logic equivalent [dict get $state tree] $tree]
            }
            if {$same} {
                set index $position
                break
            }
            incr position
        }
        if {$index < 0} {
            lappend result [dict create when $when tree $tree pins {} total 0.0]
            set index [expr {[llength $result] - 1}]
        }
        set state [lindex $result $index]
        if {[dict exists $state pins $pin]} {
            throw [list GALEAK FINDINGS DUPLICATE $name] "$name: two leakage_power groups for $when at pin \"$pin\""
        }
        dict set state pins $pin [dict get $entry value]
        dict set state total [expr {[dict get $state total] + [dict get $entry value]}]
        lset result $index $state
    }
    if {[llength $result] == 0} {
        throw [list GALEAK FINDINGS EMPTY $name] "$name has no leakage_power group"
    }
    return $result
}

# the voltage of each pg pin of a cell, from the library's voltage_map
proc ::galeak::findings::voltages {library cell} {
    set map {}
    foreach arguments [::galeak::liberty complex $library voltage_map] {
        dict set map [lindex $arguments 0] [lindex $arguments 1]
    }
    set result {}
    foreach pg [::galeak::liberty groups $cell pg_pin] {
        set name [::galeak::liberty attribute $pg voltage_name]
        if {![dict exists $map $name]} {
            throw [list GALEAK FINDINGS VOLTAGE $name] "[lindex $cell 1 0]: voltage_map has no $name"
        }
        dict set result [lindex $pg 1 0] [dict get $map $name]
    }
    return $result
}

# Worst and best of named values in W. Values within the replay bound of
# the extreme tie with it. Returns a dict of worst (largest first) and best
# (smallest first), each a list of names.
proc ::galeak::findings::extremes {values voltage} {
    if {[dict size $values] == 0} {
        throw {GALEAK FINDINGS EMPTY} "no values to rank"
    }
    dict for {name value} $values {
        if {![::galeak::log finite $value]} {
            throw [list GALEAK FINDINGS VALUE $name] "value of $name is \"$value\", not a finite number"
        }
    }
    set pairs [lsort -real -decreasing -index 1 [lmap {name value} $values {list $name $value}]]
    set high [lindex $pairs 0 1]
    set low [lindex $pairs end 1]
    set worst {}
    set best {}
    foreach pair $pairs {
        if {[::galeak::bound agree [lindex $pair 1] $high $voltage]} { lappend worst [lindex $pair 0] }
    }
    foreach pair [lreverse $pairs] {
        if {[::galeak::bound agree [lindex $pair 1] $low $voltage]} { lappend best [lindex $pair 0] }
    }
    return [dict create worst $worst best $best]
}

# Each state of each stack chain with one off group, simulated drawn and
# reordered. The drawn values come from the cell's job table. Returns a dict
# of chains (rail, top, groups) and results, one dict per state.
proc ::galeak::findings::stack_order {root kit cornerName cell options} {
    set build [dict get $options build]
    set folder [file join $build $cornerName $cell]
    set drawn {}
    foreach row [::galeak::writer read_table [file join $folder states.csv] $cell] {
        dict set drawn [dict get $row state] [dict get $row P_total]
    }
    set corner [::galeak::kit corner [file join $root corners] $cornerName]
    set vdd [dict get $corner vdd]
    set drawnShares [::galeak::mechanisms power_shares $folder $cell $vdd]
    # the job's own description and states, made from the netlist it ran
    lassign [::galeak::characterise saved $folder] description switched
    set states [::galeak::states enumerate $description]
    set chains [::galeak::stack chains $description [::galeak::stack groups [dict get $description devices]]]
    set results {}
    set number 0
    foreach chain $chains {
        set positions {}
        foreach state $switched {
            set off [::galeak::stack off_group $chain [dict get $state nodes]]
            if {$off >= 0} {
                dict lappend positions $off [dict get $state when]
            }
        }
        foreach off [lsort -integer [dict keys $positions]] {
            lassign [::galeak::stack reorder [dict get $description devices] $chain $off] devices target
            set shorts [refusals $description $devices $states]
            set values {}
            if {[llength $shorts] == 0} {
                set run [file join $folder reorder chain${number}_group$off]
                file mkdir $run
                set netlist [file join $run cell.spice]
                set channel [open $netlist w]
                puts -nonewline $channel [::galeak::stack subcircuit $description $devices]
                close $channel
                # a reordered run that breaks a measurement rule is listed
                # with the rule, as its job would be
                if {[catch {::galeak::characterise job $root $kit $cornerName $cell \
                        [dict create build $build folder $run netlist $netlist]} table details]} {
                    if {[lrange [dict get $details -errorcode] 0 2] ne {GALEAK JOB REFUSED}} {
                        return -options $details $table
                    }
                    regsub {^job \S+ at \S+ failed: \S+\.log: } $table {} table
                    set shorts [list "the reordered run broke a rule: $table"]
                } else {
                    foreach row [::galeak::writer read_table $table $cell] {
                        dict set values [dict get $row state] [dict get $row P_total]
                    }
                    set shares [::galeak::mechanisms power_shares $run $cell $vdd]
                }
            }
            foreach when [dict get $positions $off] {
                set result [dict create chain $number state $when off $off target $target \
                    drawn [dict get $drawn $when] drawn_shares [dict get $drawnShares $when]]
                if {[llength $shorts]} {
                    dict set result refused [join $shorts {, }]
                } else {
                    set after [dict get $values $when]
                    dict set result reordered $after
                    dict set result reordered_shares [dict get $shares $when]
                    dict set result saving [expr {[dict get $drawn $when] - $after}]
                }
                lappend results $result
            }
        }
        incr number
    }
    return [dict create chains $chains results $results]
}

# The states in which channels that are on at switch level join a power
# pin to a ground pin, by design, as {when pairs}. switched holds each
# state's nodes and on devices. Only the on devices are offered, so a
# channel whose gate is unknown joins nothing and a level shifter's
# cross-coupled pair makes no designed path.
proc ::galeak::findings::designed {description switched} {
    set result {}
    foreach state $switched {
        set on [lmap device [dict get $description devices] {
            expr {[dict get $device name] in [dict get $state on] ? $device : [continue]}
        }]
        set pairs [::galeak::stack shorted $description $on [dict get $state nodes]]
        if {[llength $pairs]} {
            lappend result [list [dict get $state when] $pairs]
        }
    }
    return $result
}

# A cell's kind in the lpflow family: no logic (no input), level shifter
# (two primary_power pins), designed path (a state joins a power pin to a
# ground pin) or isolation and kapwr logic.
proc ::galeak::findings::kind {description switched} {
    set inputs [lmap pin [dict get $description pins] {
        expr {[dict get $pin direction] eq "input" ? [dict get $pin name] : [continue]}
    }]
    if {[llength $inputs] == 0} { return "no logic" }
    set powers [lmap pg [dict get $description pg_pins] {
        expr {[dict get $pg pg_type] eq "primary_power" ? [dict get $pg name] : [continue]}
    }]
    if {[llength $powers] > 1} { return "level shifter" }
    if {[llength [designed $description $switched]]} { return "designed path" }
    return "isolation and kapwr logic"
}

# The states in which the cell with the given devices joins a power pin to
# a ground pin at switch level, each as "WHEN joins POWER and GROUND". A
# reorder with any is refused before it is simulated.
proc ::galeak::findings::refusals {description devices states} {
    set reordered [dict replace $description devices $devices]
    set shorts {}
    foreach state [::galeak::characterise switch_states $reordered $states] {
        set pairs [::galeak::stack shorted $reordered $devices [dict get $state nodes]]
        if {[llength $pairs]} {
            lappend shorts "[dict get $state when] joins [join [lindex $pairs 0] { and }]"
        }
    }
    return $shorts
}

# a value in W as pW with four significant digits
# names joined as in a sentence, "a, b and c"
proc ::galeak::findings::series {names} {
    if {[llength $names] < 2} { return [join $names] }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc ::galeak::findings::Picowatts {value} {
    return [format %.4g [expr {$value * 1e12}]]
}

proc ::galeak::findings::Percent {value} {
    set text [format %.1f $value]
    if {$text eq "-0.0"} { return 0.0 }
    return $text
}

proc ::galeak::findings::short_name {cell} {
    regsub {^[a-z0-9]+_[a-z]+_[a-z]+_[a-z]+__} $cell {} cell
    return $cell
}

# the kit prefix of the first name that has one
proc ::galeak::findings::prefix {names} {
    foreach name $names {
        set prefix [string range $name 0 end-[string length [short_name $name]]]
        if {$prefix ne ""} {
            return $prefix
        }
    }
    return sky130_fd_sc_hd__
}

# a cell with no input has one state, whose when is empty
proc ::galeak::findings::State {when} {
    if {$when eq ""} { return "(no input)" }
    return `$when`
}

proc ::galeak::findings::Names {names values} {
    set text [join [lmap name $names {string cat [State $name] " " [Picowatts [dict get $values $name]]}] {, }]
    if {[llength $names] > 1} { append text " (tie)" }
    return $text
}

# subthreshold, GIDL, junction and the rest, in percent
proc ::galeak::findings::Shares {shares} {
    set rest 0.0
    foreach name {impact gate path} {
        if {[dict get $shares $name] ne ""} {
            set rest [expr {$rest + [dict get $shares $name]}]
        }
    }
    return "[dict get $shares subthreshold] / [dict get $shares gidl] / [dict get $shares junction] / [format %.1f $rest]"
}

proc ::galeak::findings::Chain {chain} {
    set parts [list [dict get $chain rail]]
    foreach group [dict get $chain groups] {
        set count [llength [dict get $group devices]]
        if {$count > 1} {
            lappend parts "[dict get $group gate] ($count fingers)"
        } else {
            lappend parts "[dict get $group gate] ([dict get $group devices])"
        }
    }
    lappend parts [dict get $chain top]
    return [join $parts " - "]
}

# The totals of a stack-order result with its off group next to the top
# node and next to the rail, and the source paper's rule on them:
# confirmed, contradicted or tie. An off group in the middle gives {}.
proc ::galeak::findings::which_end {chain result voltage} {
    set last [expr {[llength [dict get $chain groups]] - 1}]
    set off [dict get $result off]
    if {$off == $last} {
        set top [dict get $result drawn]
        set rail [dict get $result reordered]
    } elseif {$off == 0} {
        set top [dict get $result reordered]
        set rail [dict get $result drawn]
    } else {
        return {}
    }
    if {[::galeak::bound agree $top $rail $voltage]} {
        set verdict "tie"
    } elseif {$top > $rail} {
        set verdict "confirmed"
    } else {
        set verdict "contradicted"
    }
    return [list $top $rail $verdict]
}

# The findings report. cells is a list of dicts of cell, kind, voltages,
# states, zeros (the writer's), designed (designed) and stack (the result
# of stack_order). left lists the cells left out, as dicts of cell, kind,
# reason and shipped (the kit's cell_leakage_power in W, or empty).
# repairs lists dicts of cell, net, port and devices.
# layout is {} for a kit without layouts, or the junction view's summary
# at this corner with failed, its count of failed states
proc ::galeak::findings::report {cornerName cells left repairs command {layout {}}} {
    variable kinds
    set lines [list "# Findings at $cornerName" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    set prefix [prefix [lmap item [concat $cells $left] {dict get $item cell}]]
    lappend lines "Cells are named without the kit prefix `$prefix`. Values are leakage power in pW from galeak's own library and jobs at $cornerName." ""
    lappend lines "## Cells by kind" ""
    lappend lines "Each written cell is listed under its kind with its worst and best state by total, the sum over its power pins. States whose values lie within the replay bound of each other (5 % of the larger value, and at least 1e-15 A times the pin's voltage) tie and are listed together." ""
    foreach kind $kinds {
        set rows {}
        foreach item $cells {
            if {[dict get $item kind] ne $kind} { continue }
            set totals {}
            foreach state [dict get $item states] {
                dict set totals [dict get $state when] [dict get $state total]
            }
            set found [extremes $totals [tcl::mathfunc::max {*}[dict values [dict get $item voltages]]]]
            lappend rows "| [short_name [dict get $item cell]] | [dict size $totals] | [Names [dict get $found worst] $totals] | [Names [dict get $found best] $totals] |"
        }
        if {[llength $rows]} {
            lappend lines "### [string totitle $kind 0 0]" "" "| cell | states | worst | best |" "|---|---|---|---|" {*}$rows ""
        }
    }
    lappend lines "## Cells left out" ""
    if {[llength $left] == 0} {
        lappend lines "Every cell is written." ""
    } else {
        lappend lines "These cells have no library entry at $cornerName because a state of their job broke a measurement rule. Each stands in the pending list of sign-off by name. The kit's shipped `cell_leakage_power` is given beside for reference." ""
        lappend lines "| cell | kind | rule broken | kit's cell_leakage_power |" "|---|---|---|---|"
        set nologic 0
        foreach item $left {
            set shipped [dict get $item shipped]
            if {$shipped ne ""} { set shipped [Picowatts $shipped] } else { set shipped "none" }
            lappend lines "| [short_name [dict get $item cell]] | [dict get $item kind] | [dict get $item reason] | $shipped |"
            if {[dict get $item kind] eq "no logic"} { incr nologic }
        }
        lappend lines ""
        if {$nologic} {
            lappend lines "A cell with no logic has one state. The device models carry no gate tunnelling and the junctions of these cells sit at zero bias, so every current lies under 1e-16 A, below what the solver resolves. The models give these cells no leakage path that galeak can resolve, while the kit ships a `cell_leakage_power` for them." ""
        }
    }
    set under {}
    set nologic 0
    foreach item $cells {
        if {![dict exists $item under] || [llength [dict get $item under]] == 0} { continue }
        set shipped [dict get $item shipped]
        if {$shipped ne ""} { set shipped [Picowatts $shipped] } else { set shipped "none" }
        foreach when [dict get $item under] {
            lappend under "| [short_name [dict get $item cell]] | [dict get $item kind] | [State $when] | $shipped |"
        }
        if {[dict get $item kind] eq "no logic"} { incr nologic }
    }
    if {[llength $under]} {
        lappend lines "## States under resolution" ""
        lappend lines "Every source current of these states lies under 1e-16 A, below what the solver resolves, and so does the sum of the device currents on each pin. Each pin of such a state is written as 0, and its state table marks it `under resolution`. The kit's shipped `cell_leakage_power` is given beside for reference." ""
        lappend lines "| cell | kind | state | kit's cell_leakage_power |" "|---|---|---|---|" {*}$under ""
        if {$nologic} {
            lappend lines "The zero of a cell with no logic comes from the models. They carry no gate tunnelling (`igcmod = 0`, `igbmod = 0`), and the junctions of these cells sit at zero bias, so the models give them no leakage that galeak can resolve, while the kit ships a `cell_leakage_power` for them." ""
        }
    }
    set designed {}
    foreach item $cells {
        set totals {}
        foreach state [dict get $item states] {
            dict set totals [dict get $state when] [dict get $state total]
        }
        foreach path [dict get $item designed] {
            lassign $path when pairs
            set joined [join [lmap pair $pairs {join $pair " to "}] ", "]
            set total "not written"
            if {[dict exists $totals $when]} { set total [Picowatts [dict get $totals $when]] }
            lappend designed "| [short_name [dict get $item cell]] | `$when` | $joined | $total |"
        }
    }
    if {[llength $designed]} {
        lappend lines "## Designed paths" ""
        lappend lines "In these states channels that are on at switch level join a power pin to a ground pin, as the cell is designed to do. The state is written like any other, as the kit does, but its current is a designed path and not leakage." ""
        lappend lines "| cell | state | joined | total |" "|---|---|---|---|" {*}$designed ""
    }
    if {[llength $repairs]} {
        lappend lines "## Repaired netlists" ""
        lappend lines "The kit's extracted netlist of these cells leaves devices on a net that no port reaches, where the kit's CDL schematic ties the same devices to a port. galeak characterises and replays each such cell from the extracted netlist with the net joined to that port." ""
        lappend lines "| cell | net | joined to | devices on the net |" "|---|---|---|---|"
        foreach item $repairs {
            lappend lines "| [short_name [dict get $item cell]] | `[dict get $item net]` | [dict get $item port] | [join [dict get $item devices] {, }] |"
        }
        lappend lines ""
    }
    if {$layout ne ""} {
        lappend lines "## Layout netlists" ""
        lappend lines "The kit's SPICE netlists give each device its w and l only, so each junction draws the model's default saturation current of 1e-14 A whatever its size. The junction view runs every state on the magic extraction of each cell's layout, which carries the junction areas and perimeters, and compares each entry with the written value in `junctions.md` of this corner." ""
        lappend lines {*}[::galeak::junctions table $layout] ""
    }
    lappend lines "## Worst and best state by pin" ""
    lappend lines "The same ranking for each power pin's entries, with the same ties." ""
    lappend lines "| cell | pin | worst | best |" "|---|---|---|---|"
    foreach item $cells {
        set cell [short_name [dict get $item cell]]
        set voltages [dict get $item voltages]
        set pins {}
        foreach state [dict get $item states] {
            dict for {pin value} [dict get $state pins] {
                dict set pins $pin [dict get $state when] $value
            }
        }
        dict for {pin values} $pins {
            set found [extremes $values [dict get $voltages $pin]]
            lappend lines "| $cell | $pin | [Names [dict get $found worst] $values] | [Names [dict get $found best] $values] |"
        }
    }
    lappend lines "" "## Entries written as 0" ""
    set sentence "A per-pin current whose magnitude is under 1e-15 A, the replay's fixed floor, is written as 0. Each such entry is listed with the current that its job measured."
    if {[llength $under]} {
        append sentence " The states under resolution are listed in their own section and not here."
    }
    lappend lines $sentence ""
    set zeros {}
    foreach item $cells {
        foreach zero [dict get $item zeros] {
            lassign $zero when pin current
            lappend zeros "| [short_name [dict get $item cell]] | $pin | `$when` | [format %.3g $current] |"
        }
    }
    if {[llength $zeros] == 0} {
        lappend lines "No entry is written as 0."
    } else {
        lappend lines "| cell | pin | state | measured current (A) |" "|---|---|---|---|" {*}$zeros
    }
    lappend lines "" "## Stack order" ""
    lappend lines "Parallel fingers are merged into groups. A chain is listed from its rail to its top node, each group by its gate net. For each state in which exactly one group of a chain is off, the cell is simulated again with the gate nets of that group and the group at the other end of the chain exchanged, through the same deck, options and failure rules as its job. The saving is the drawn total less the reordered total." ""
    lappend lines "The source paper's stack and ordering analysis concerns subthreshold current only. Each run's total is therefore split by mechanism as in the mechanisms report of the same corner, in percent: subthreshold, GIDL and GISL, junction, and the rest (impact ionisation, gate and on paths)." ""
    lappend lines "| cell | chain | state | off group | drawn | reordered | saving | saving % | drawn by mechanism | reordered by mechanism |" "|---|---|---|---|---|---|---|---|---|---|"
    set ends {}
    foreach item $cells {
        set cell [short_name [dict get $item cell]]
        set chains [dict get $item stack chains]
        set results [dict get $item stack results]
        if {[llength $chains] == 0} {
            lappend lines "| $cell | no chain of two or more groups | | | | | | | | |"
            continue
        }
        foreach result $results {
            set chain [lindex $chains [dict get $result chain]]
            set group [lindex [dict get $chain groups] [dict get $result off]]
            set label "[Chain $chain]"
            set first "| $cell | $label | `[dict get $result state]` | [dict get $group gate] |"
            if {[dict exists $result refused]} {
                lappend lines "$first [Picowatts [dict get $result drawn]] | refused: [dict get $result refused] | | | [Shares [dict get $result drawn_shares]] | |"
                continue
            }
            set drawn [dict get $result drawn]
            set saving [dict get $result saving]
            lappend lines "$first [Picowatts $drawn] | [Picowatts [dict get $result reordered]] | [Picowatts $saving] | [Percent [expr {100.0 * $saving / $drawn}]] | [Shares [dict get $result drawn_shares]] | [Shares [dict get $result reordered_shares]] |"
            lappend ends [list $cell $chain $result [tcl::mathfunc::max {*}[dict values [dict get $item voltages]]]]
        }
    }
    lappend lines "" "### Which end leaks more" ""
    lappend lines "The source paper states that a single off device leaks more next to the output. Each row below gives the cell's total with the off group next to the top node and next to the rail. The rule is confirmed where the first is larger, contradicted where the second is, and a tie where they lie within the replay bound of each other." ""
    lappend lines "| cell | chain | state | off next to the top | off next to the rail | rule |" "|---|---|---|---|---|---|"
    foreach item $ends {
        lassign $item cell chain result voltage
        set found [which_end $chain $result $voltage]
        if {[llength $found] == 0} {
            lappend lines "| $cell | [Chain $chain] | `[dict get $result state]` | | | off group in the middle, not compared |"
            continue
        }
        lassign $found top rail verdict
        lappend lines "| $cell | [Chain $chain] | `[dict get $result state]` | [Picowatts $top] | [Picowatts $rail] | $verdict |"
    }
    return "[join $lines \n]\n"
}

package provide galeak::findings 0.1
