namespace eval ::galeak::junctions {
    namespace export run view entries collected largest summary table pending failures unresolved report
    namespace ensemble create
    # A state that breaks a rule on the extraction is solved once more at
    # this gmin. It can move a node's current by up to gmin times the
    # node's voltage, so that value is shown apart and kept out of the
    # counts.
    variable relaxed_gmin 1e-16
    variable rules {
        FALLBACK {no DC solution}
        RESOLUTION {resolution}
        SUM {current sum}
        LEVEL {output level}
        AGREE {pin agreement}
        CUT {pin agreement}
    }
}

proc ::galeak::junctions::WriteFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc ::galeak::junctions::WriteTable {path rows} {
    set text ""
    foreach row $rows {
        append text [::csv::join $row] "\n"
    }
    WriteFile $path $text
}

# One deck of every state on a netlist. Returns a dict from each state's
# when to {measured RESULT} or {refused RULE MESSAGE}. A state is judged by
# the job's own rules, but alone: its op must have solved, and its sums,
# levels and pin agreement must hold.
proc ::galeak::junctions::Measure {root description corner models spinit netlist groups switched folder settings} {
    variable rules
    set template [::galeak::deck read_template [file join $root decks leakage.sp]]
    set deck [file join $folder leakage.sp]
    set log [file join $folder leakage.log]
    set bodies [::galeak::bodies write $folder $netlist $description]
    WriteFile $deck [::galeak::deck leakage $template $description $corner $models $bodies $groups $settings]
    file delete -force $log
    set text [::galeak::characterise::RunNgspice $deck $log $spinit]
    set parsed [::galeak::log ops $text $log]
    set failures [dict get $parsed failures]
    set result {}
    foreach expected [::galeak::characterise expected $description $groups] {
        set when [dict get $expected when]
        if {[dict exists $failures [dict get $expected step]]} {
            dict set result $when [list refused FALLBACK [dict get $failures [dict get $expected step]]]
            continue
        }
        set failed [catch {
            set checked [::galeak::log check [dict get $parsed blocks] [list $expected] [dict get $corner vdd] $log]
            set checked [::galeak::characterise summed $description $switched $checked $log]
        } message details]
        if {!$failed} {
            dict set result $when [list measured [lindex $checked 0]]
            continue
        }
        set code [dict get $details -errorcode]
        if {[lrange $code 0 1] ne {GALEAK LOG} || ![dict exists $rules [lindex $code 2]]} {
            return -options $details $message
        }
        dict set result $when [list refused [lindex $code 2] $message]
    }
    return $result
}

# The rows of a state table for the measured states alone
proc ::galeak::junctions::Rows {description states groups measured vdd} {
    set kept {}
    set chosen {}
    set results {}
    foreach group $groups {
        lassign $group instance members nodeset
        set members [lmap state $members {
            if {[lindex [dict get $measured [dict get $state when]] 0] ne "measured"} { continue }
            lappend results [lindex [dict get $measured [dict get $state when]] 1]
            set state
        }]
        lappend kept [list $instance $members $nodeset]
    }
    foreach state $states {
        if {[lindex [dict get $measured [dict get $state when]] 0] eq "measured"} {
            lappend chosen $state
        }
    }
    # a cell whose every state failed keeps the header alone
    if {[llength $chosen] == 0} {
        return [list [lrange [::galeak::characterise tabulate $description {} {} {} $vdd] 0 0] {}]
    }
    set rows [::galeak::characterise tabulate $description $chosen $kept $results $vdd]
    return [list $rows $results]
}

# The junction view of one cell at one corner: every state on the layout
# extraction with the job's deck and rules, in folder. A state that breaks
# a rule is listed in failed.csv with the rule, and solved once more at the
# relaxed gmin in folder/relaxed. states.csv holds the states that passed,
# those under the resolution written as 0 with their note.
proc ::galeak::junctions::run {root kit cornerName cell netlist folder} {
    variable relaxed_gmin
    set corner [::galeak::kit corner [file join $root corners] $cornerName]
    foreach name {states.csv terminals.csv branches.csv sums.csv failed.csv relaxed.csv outcome.txt} {
        file delete -force [file join $folder $name]
    }
    file delete -force [file join $folder relaxed]
    file mkdir $folder
    if {![file readable $netlist]} {
        throw [list GALEAK JUNCTIONS NETLIST $cell] "$cell has no layout netlist $netlist (its extraction failed or did not run)"
    }
    set netlist [file normalize $netlist]
    set paths [::galeak::kit paths $kit $cornerName]
    set description [::galeak::characterise describe $kit $corner $cell $netlist]
    WriteFile [file join $folder cell.tcl] "$description\n"
    set states [::galeak::states enumerate $description]
    set switched [::galeak::characterise switch_states $description $states]
    WriteFile [file join $folder switch.tcl] "[join $switched \n]\n"
    set groups [::galeak::characterise groups $description $states $switched]
    set models [dict create file [dict get $paths models] \
        lines [::galeak::kit model_section [dict get $paths models] [dict get $corner process]]]
    set vdd [dict get $corner vdd]
    set measured [Measure $root $description $corner $models [dict get $paths spinit] $netlist $groups $switched $folder {}]
    set failed [list {state rule message relaxed}]
    set refused [dict filter $measured script {when outcome} {expr {[lindex $outcome 0] eq "refused"}}]
    set relaxed {}
    if {[dict size $refused]} {
        set relaxed [Measure $root $description $corner $models [dict get $paths spinit] $netlist $groups $switched \
            [file join $folder relaxed] [dict create gmin $relaxed_gmin]]
        lassign [Rows $description $states $groups $relaxed $vdd] rows
        set chosen [list [lindex $rows 0]]
        foreach row [lrange $rows 1 end] {
            if {[dict exists $refused [lindex $row 0]]} { lappend chosen $row }
        }
        WriteTable [file join $folder relaxed.csv] $chosen
    }
    dict for {when outcome} $refused {
        lassign $outcome - rule message
        set again [lindex [dict get $relaxed $when] 0]
        if {$again eq "refused"} {
            set again [lindex [dict get $relaxed $when] 1]
        }
        regsub {^\S+\.log:(\d+:)? } $message {} message
        lappend failed [list $when $rule $message $again]
    }
    lassign [Rows $description $states $groups $measured $vdd] rows results
    WriteTable [file join $folder states.csv] $rows
    WriteTable [file join $folder terminals.csv] [::galeak::characterise terminal_rows $description $results]
    WriteTable [file join $folder branches.csv] [::galeak::characterise branch_rows $results]
    WriteTable [file join $folder sums.csv] [::galeak::characterise sum_rows $results]
    WriteTable [file join $folder failed.csv] $failed
    WriteFile [file join $folder outcome.txt] "measured\n"
    return [file join $folder states.csv]
}

# A table of the view as row dicts. The text columns are those of every
# table the view reads, and a state table's note is empty or under
# resolution.
proc ::galeak::junctions::Table {path what} {
    if {![file readable $path]} {
        throw [list GALEAK JUNCTIONS MISSING $path] "$what $path is missing (its run failed or did not run)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[lindex [::csv::split [lindex [split [string trim $text] "\n"] 0]] 0] ne "state"} {
        throw [list GALEAK JUNCTIONS TABLE $path] "$path: the header does not begin with state"
    }
    set rows [::galeak::writer table_rows $text $path [list GALEAK JUNCTIONS TABLE $path] {state rule message relaxed note pin}]
    if {[llength $rows] && [dict exists [lindex $rows 0] note]} {
        ::galeak::writer under $rows $path [list GALEAK JUNCTIONS TABLE $path]
    }
    return $rows
}

# Whether a state table's row is written as 0 under the resolution. A
# table written before the note column existed has no such row.
proc ::galeak::junctions::Under {row} {
    expr {[dict exists $row note] && [dict get $row note] eq "under resolution"}
}

# Each state of rows under the resolution, as a dict of state, pin and
# current, the pin whose branch current in branches is the largest, and
# largest, the state's largest source current in sums. Its pins must be
# written as 0, and their terminal and cut sums must lie under the
# resolution, as the job's rules hold them.
proc ::galeak::junctions::Unresolved {rows branches sums path} {
    set resolution [dict get $::galeak::log::limits resolution]
    set result {}
    foreach row $rows {
        if {![Under $row]} { continue }
        set when [dict get $row state]
        dict for {name value} $row {
            if {[regexp {^[IP]_} $name] && $value != 0} {
                throw [list GALEAK JUNCTIONS TABLE $path] "$path: state \"$when\" is under resolution but its $name is $value, not 0"
            }
        }
        set found {}
        foreach branch $branches {
            if {[dict keys $branch] ne {state pin branch terminal cut}} {
                throw [list GALEAK JUNCTIONS TABLE $path] "$path: the header is not state, pin, branch, terminal and cut"
            }
            if {[dict get $branch state] ne $when} { continue }
            foreach what {terminal cut} {
                if {abs([dict get $branch $what]) >= $resolution} {
                    throw [list GALEAK JUNCTIONS TABLE $path] "$path: state \"$when\" is under resolution but [dict get $branch pin] draws [dict get $branch $what] A summed over its [dict get {terminal {device terminals} cut cut} $what], not under $resolution A"
                }
            }
            if {$found eq "" || abs([dict get $branch branch]) > abs([dict get $found current])} {
                set found [dict create state $when pin [dict get $branch pin] current [dict get $branch branch]]
            }
        }
        if {$found eq ""} {
            throw [list GALEAK JUNCTIONS TABLE $path] "$path has no branch current of state \"$when\", which is under resolution"
        }
        set sum [lsearch -inline -exact -index 1 $sums $when]
        if {$sum eq "" || ![dict exists $sum largest]} {
            throw [list GALEAK JUNCTIONS TABLE $path] "the table of current sums beside $path has no largest source current of state \"$when\""
        }
        if {abs([dict get $sum largest]) >= $resolution} {
            throw [list GALEAK JUNCTIONS TABLE $path] "state \"$when\" is under resolution but its largest source current is [dict get $sum largest] A, not under $resolution A"
        }
        dict set found largest [dict get $sum largest]
        lappend result $found
    }
    return $result
}

# A cell's junction view as written by run: a dict of rows (the states
# that passed, those under the resolution among them with their note),
# under (each state under the resolution with its largest branch current,
# as state, pin and current), failed (state, rule, message, relaxed) and
# relaxed (rows at the relaxed gmin). A cell whose extraction failed has
# only unextracted, the extraction's message.
proc ::galeak::junctions::view {folder} {
    set outcome [file join $folder outcome.txt]
    if {![file readable $outcome]} {
        throw [list GALEAK JUNCTIONS MISSING $outcome] "$folder has no outcome.txt (its junction run failed or did not run)"
    }
    set channel [open $outcome r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set word [lindex $lines 0]
    set message [string trim [join [lrange $lines 1 end] "\n"]]
    if {$word eq "unextracted" && $message ne ""} {
        return [dict create unextracted $message]
    }
    if {$word ne "measured" || [llength $lines] != 1} {
        throw [list GALEAK JUNCTIONS OUTCOME $folder] "$outcome is neither \"measured\" nor \"unextracted\" with a reason"
    }
    set rows [Table [file join $folder states.csv] "state table"]
    set under {}
    foreach row $rows {
        if {[Under $row]} {
            set path [file join $folder branches.csv]
            set under [Unresolved $rows [Table $path "table of branch currents"] \
                [Table [file join $folder sums.csv] "table of current sums"] $path]
            break
        }
    }
    set failed [Table [file join $folder failed.csv] "list of failed states"]
    set relaxed {}
    if {[llength $failed]} {
        set relaxed [Table [file join $folder relaxed.csv] "table at the relaxed gmin"]
    }
    return [dict create rows $rows under $under failed $failed relaxed $relaxed]
}

# Per used power pin and state, the current written from the kit's netlist
# against the layout's: a list of dicts of state, pin, voltage, written,
# layout, difference (A), percent (of the written value, or empty when it
# is 0), outside (1 when the difference exceeds the replay bound) and
# under (0). The written value is the state table's, under the writer's
# floor. A state under the resolution on the layout is not compared: its
# entries have under 1, no layout value or difference, outside 0, and
# twin, which is measured or under resolution as the kit's state is.
proc ::galeak::junctions::entries {description kit layout} {
    set voltages {}
    foreach pg [dict get $description pg_pins] {
        dict set voltages [dict get $pg name] [dict get $pg voltage]
    }
    set measured {}
    set unresolved {}
    foreach row $layout {
        if {[Under $row]} {
            lappend unresolved [dict get $row state]
            continue
        }
        dict set measured [dict get $row state] [::galeak::writer pin_currents $description $row]
    }
    set result {}
    foreach row $kit {
        set when [dict get $row state]
        if {$when in $unresolved} {
            set twin [expr {[Under $row] ? "under resolution" : "measured"}]
            dict for {pin current} [::galeak::writer pin_currents $description $row] {
                set written [expr {abs($current) < $::galeak::writer::floor ? 0.0 : $current}]
                lappend result [dict create state $when pin $pin voltage [dict get $voltages $pin] written $written \
                    layout {} difference {} percent {} outside 0 under 1 twin $twin]
            }
            continue
        }
        if {![dict exists $measured $when]} { continue }
        dict for {pin current} [::galeak::writer pin_currents $description $row] {
            set voltage [dict get $voltages $pin]
            set written [expr {abs($current) < $::galeak::writer::floor ? 0.0 : $current}]
            set value [dict get $measured $when $pin]
            set difference [expr {$value - $written}]
            set percent {}
            if {$written != 0} {
                set percent [expr {100.0 * $difference / abs($written)}]
            }
            set outside [expr {![::galeak::bound agree [expr {$written * $voltage}] [expr {$value * $voltage}] $voltage]}]
            lappend result [dict create state $when pin $pin voltage $voltage written $written \
                layout $value difference $difference percent $percent outside $outside under 0]
        }
    }
    return $result
}

# The entry outside the bound with the largest difference in A, or {} when
# none is outside. Each entry names its cell.
proc ::galeak::junctions::largest {entries} {
    set found {}
    foreach entry $entries {
        if {![dict get $entry outside]} { continue }
        if {$found eq "" || abs([dict get $entry difference]) > abs([dict get $found difference])} {
            set found $entry
        }
    }
    return $found
}

# The entries of every cell, each with its cell's name. A state under the
# resolution on an extraction whose kit twin has no entries, as in a cell
# left out of the library, adds one entry of state, under 1 and twin none.
proc ::galeak::junctions::collected {cells} {
    set result {}
    foreach item $cells {
        set cell [dict get $item cell]
        set covered {}
        if {[dict exists $item entries]} {
            foreach entry [dict get $item entries] {
                lappend result [dict merge $entry [dict create cell $cell]]
                if {![Compared $entry]} { lappend covered [dict get $entry state] }
            }
        }
        if {![dict exists $item view under]} { continue }
        foreach found [dict get $item view under] {
            if {[dict get $found state] in $covered} { continue }
            lappend result [dict create cell $cell state [dict get $found state] under 1 twin none outside 0]
        }
    }
    return $result
}

proc ::galeak::junctions::Compared {entry} {
    expr {![dict exists $entry under] || ![dict get $entry under]}
}

# The count of entries compared and outside the bound, the largest, and
# the count of states under the resolution on the extraction, which are
# not compared
proc ::galeak::junctions::summary {entries} {
    set compared {}
    set unresolved {}
    foreach entry $entries {
        if {[Compared $entry]} {
            lappend compared $entry
        } else {
            dict set unresolved [list [dict get $entry cell] [dict get $entry state]] 1
        }
    }
    set outside 0
    foreach entry $compared {
        incr outside [dict get $entry outside]
    }
    return [dict create compared [llength $compared] outside $outside largest [largest $compared] \
        under [dict size $unresolved]]
}

# The lines of the summary table from a summary with failed, the count of
# failed states
proc ::galeak::junctions::table {summary} {
    set largest [dict get $summary largest]
    if {$largest eq ""} {
        set named "none"
    } else {
        set named "[::galeak::findings short_name [dict get $largest cell]] [State [dict get $largest state]] [dict get $largest pin], [Current [dict get $largest difference]] A"
        if {[dict get $largest percent] ne ""} {
            append named " ([Percent [dict get $largest percent]] %)"
        }
    }
    return [list "| figure | value |" "|---|---|" \
        "| entries compared | [dict get $summary compared] |" \
        "| entries whose layout value lies outside the replay bound of the written value | [dict get $summary outside] |" \
        "| largest difference outside the bound | $named |" \
        "| states under resolution on the extraction, not counted | [dict get $summary under] |" \
        "| states that fail on the extraction, not counted | [dict get $summary failed] |"]
}

# The failed states of the cells, a list of dicts of cell, state, rule,
# message and relaxed. A state under the resolution is none of them.
proc ::galeak::junctions::failures {cells} {
    set result {}
    foreach item $cells {
        if {![dict exists $item view]} { continue }
        foreach row [dict get $item view failed] {
            lappend result [dict merge [dict create cell [dict get $item cell]] $row]
        }
    }
    return $result
}

# The states under the resolution on the extractions of the cells, a list
# of dicts of cell, state, pin and current (the largest branch current),
# and twin: measured, under resolution or none, as the kit's netlist gives
# the state. written holds the written value of each pin of a measured
# twin.
proc ::galeak::junctions::unresolved {cells} {
    set result {}
    foreach item $cells {
        if {![dict exists $item view under]} { continue }
        foreach found [dict get $item view under] {
            set twin none
            set written {}
            if {[dict exists $item entries]} {
                foreach entry [dict get $item entries] {
                    if {[Compared $entry] || [dict get $entry state] ne [dict get $found state]} { continue }
                    set twin [dict get $entry twin]
                    dict set written [dict get $entry pin] [dict get $entry written]
                }
            }
            lappend result [dict merge [dict create cell [dict get $item cell]] $found \
                [dict create twin $twin written $written]]
        }
    }
    return $result
}

# The rows of the pending list that stand for the failed states of the
# junction view, "layout:junctions:CORNER/failed" each. A corner with a
# failed state needs its row, and a corner with none must have none.
proc ::galeak::junctions::pending {path corner failed} {
    if {![file readable $path]} {
        throw [list GALEAK JUNCTIONS PENDING $path] "pending list \"$path\" is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set key "layout:junctions:$corner/failed"
    set listed 0
    foreach line [split $text "\n"] {
        set words [regexp -inline {\S+} $line]
        if {[lindex $words 0] eq $key} {
            if {[string trim [string range $line [string length $key] end]] eq ""} {
                throw [list GALEAK JUNCTIONS PENDING $path] "$path: row $key gives no reason"
            }
            set listed 1
        }
    }
    if {[llength $failed] && !$listed} {
        set names [lmap item $failed {string cat [::galeak::findings short_name [dict get $item cell]] " " [dict get $item state]}]
        throw [list GALEAK JUNCTIONS PENDING $path] "[llength $failed] states fail on the layout extraction at $corner ([join $names {, }]) but $path has no row $key"
    }
    if {![llength $failed] && $listed} {
        throw [list GALEAK JUNCTIONS PENDING $path] "no state fails on the layout extraction at $corner, but $path still has the row $key"
    }
}

# a cell with no input has one state, whose when string is empty
proc ::galeak::junctions::State {when} {
    if {$when eq ""} { return "(no input)" }
    return "`$when`"
}

proc ::galeak::junctions::Current {value} {
    if {$value == 0} { return 0 }
    return [format %.4g $value]
}

proc ::galeak::junctions::Percent {value} {
    if {$value eq ""} { return "" }
    set text [format %+.1f $value]
    if {$text in {-0.0 +0.0}} { return 0.0 }
    return $text
}

# The text of junctions.md. cells is a list of dicts of cell and either
# view (as read gives) and entries, or left (why the cell has no entries).
proc ::galeak::junctions::report {cornerName vdd cells command} {
    variable relaxed_gmin
    variable rules
    set all [collected $cells]
    set summary [summary $all]
    set failed [failures $cells]
    set unresolved [unresolved $cells]
    set prefix [::galeak::findings prefix [lmap item $cells {dict get $item cell}]]
    set lines [list "# Junction view at $cornerName" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    lappend lines "Every state of each cell was run on the kit's SPICE netlist and on the magic extraction of the cell's layout, which gives each device its junction areas and perimeters, with the job's own deck and rules. Each entry is a written `leakage_power` group, as the current drawn from its power pin and the body pins charged to it. The written value is the job's on the kit's netlist, under the writer's floor of 1e-15 A. An entry is outside when its difference exceeds the replay bound, 5 % or 1 pA and 5 % or 1e-15 A, times the pin's voltage. Cells are named without the kit prefix `$prefix`." ""
    lappend lines "## Summary" ""
    lappend lines {*}[table [dict merge $summary [dict create failed [llength $failed]]]] ""
    lappend lines "## Entries" ""
    lappend lines "| cell | state | pin | kit netlist (A) | layout (A) | difference (A) | difference (%) | outside |" "|---|---|---|---|---|---|---|---|"
    foreach entry $all {
        if {![Compared $entry]} { continue }
        lappend lines "| [::galeak::findings short_name [dict get $entry cell]] | [State [dict get $entry state]] | [dict get $entry pin] | [Current [dict get $entry written]] | [Current [dict get $entry layout]] | [Current [dict get $entry difference]] | [Percent [dict get $entry percent]] | [expr {[dict get $entry outside] ? "yes" : "no"}] |"
    }
    lappend lines ""
    set left [lmap item $cells {expr {[dict exists $item left] ? $item : [continue]}}]
    if {[llength $left]} {
        lappend lines "## Cells without entries" ""
        lappend lines "| cell | reason |" "|---|---|"
        foreach item $left {
            lappend lines "| [::galeak::findings short_name [dict get $item cell]] | [dict get $item left] |"
        }
        lappend lines ""
    }
    lappend lines "## States under resolution" ""
    set resolution [dict get $::galeak::log::limits resolution]
    if {[llength $unresolved] == 0} {
        lappend lines "No state of any extraction lies under the resolution of [format %g $resolution] A." ""
    } else {
        lappend lines "Every source current of these states on the layout extraction lies under [format %g $resolution] A, what the solver resolves, and so does each pin's current summed over its device terminals and over its cut. The job writes each of their pin currents as 0 with the note `under resolution`. They are neither measured values nor failed states, so they have no entry above and are not counted. The largest source current is that of one voltage source, a pin's own or a device's body source. The largest branch current is a pin's, the sum of its own source and its devices' body sources, and can exceed 1e-16 A where many sources each carry a little rounding. Where the kit's netlist gives such a state a measured value, that written value is left uncompared." ""
        lappend lines "| cell | state | largest source current A | largest branch current | kit netlist |" "|---|---|---|---|---|"
        foreach item $unresolved {
            lappend lines "| [::galeak::findings short_name [dict get $item cell]] | [State [dict get $item state]] | [Current [dict get $item largest]] | [dict get $item pin] [Current [dict get $item current]] A | [Twin $item] |"
        }
        lappend lines ""
    }
    lappend lines "## States that fail on the extraction" ""
    if {[llength $failed] == 0} {
        lappend lines "Every state of every extraction passed the job's rules." ""
        return [join $lines "\n"]
    }
    lappend lines "These states broke a rule of the job on the layout extraction at gmin 1e-18 S and have no entry above. Each was solved once more at gmin [format %g $relaxed_gmin] S, which can move a node's current by up to [format %g $relaxed_gmin] S times its voltage, [format %.3g [expr {$relaxed_gmin * $vdd}]] A at $vdd V. Those values are given here, apart, and are not counted. The pending list of sign-off holds the row `layout:junctions:$cornerName/failed`." ""
    lappend lines "| cell | state | rule | at gmin 1e-18 S | at gmin [format %g $relaxed_gmin] S |" "|---|---|---|---|---|"
    foreach item $failed {
        set cell [dict get $item cell]
        set again [dict get $item relaxed]
        if {$again eq "measured"} {
            set again [Relaxed $cells $cell [dict get $item state]]
        } else {
            set again "fails: [dict get $rules $again]"
        }
        lappend lines "| [::galeak::findings short_name $cell] | [State [dict get $item state]] | [dict get $rules [dict get $item rule]] | [dict get $item message] | $again |"
    }
    lappend lines ""
    return [join $lines "\n"]
}

# what the kit's netlist gives a state under the resolution on the layout
proc ::galeak::junctions::Twin {item} {
    switch -- [dict get $item twin] {
        measured {
            set parts {}
            dict for {pin current} [dict get $item written] {
                lappend parts "$pin [Current $current] A"
            }
            return "written [join $parts {, }], left uncompared"
        }
        "under resolution" { return "under resolution too" }
        none { return "no written value" }
    }
    throw [list GALEAK JUNCTIONS TWIN [dict get $item cell]] "[dict get $item cell]: state [dict get $item state] has twin \"[dict get $item twin]\", neither measured, under resolution nor none"
}

# a relaxed state's entries, as pin and current, or under resolution
proc ::galeak::junctions::Relaxed {cells cell when} {
    foreach item $cells {
        if {[dict get $item cell] ne $cell} { continue }
        foreach row [dict get $item view relaxed] {
            if {[dict get $row state] ne $when} { continue }
            if {[Under $row]} { return "under resolution" }
            set parts {}
            dict for {pin current} [::galeak::writer pin_currents [dict get $item description] $row] {
                lappend parts "$pin [Current $current] A"
            }
            return [join $parts ", "]
        }
    }
    throw [list GALEAK JUNCTIONS RELAXED $cell] "$cell: state $when has no row at the relaxed gmin"
}

package provide galeak::junctions 0.1
