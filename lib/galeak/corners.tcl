namespace eval ::galeak::corners {
    namespace export names cell table extremes differs replay shipped sums order report
    namespace ensemble create
    # every other corner is set against the typical one
    variable reference tt_025C_1v80
}

# The corners to set side by side: at least one, none twice, and the
# reference among them.
proc ::galeak::corners::names {names} {
    variable reference
    if {[llength $names] == 0} {
        throw {GALEAK CORNERS EMPTY} "no corners to compare"
    }
    set seen {}
    foreach name $names {
        if {$name in $seen} {
            throw [list GALEAK CORNERS TWICE $name] "corner $name is given twice"
        }
        lappend seen $name
    }
    if {$reference ni $names} {
        throw [list GALEAK CORNERS REFERENCE $reference] "$reference is the reference corner and must be among the corners, not only [join $names {, }]"
    }
    return $names
}

# One cell of a written library at one corner: a dict of average
# (cell_leakage_power in W) and voltage (the highest pg pin voltage, which
# the tie bound uses).
proc ::galeak::corners::cell {library name} {
    set cell [::galeak::liberty find_group $library cell $name]
    set average [::galeak::liberty attribute $cell cell_leakage_power {}]
    if {![::galeak::log finite $average]} {
        throw [list GALEAK CORNERS VALUE $name] "$name: cell_leakage_power \"$average\" is not a number"
    }
    set scale [::galeak::liberty unit_scale [::galeak::liberty attribute $library leakage_power_unit] W]
    set voltages [::galeak::findings voltages $library $cell]
    return [dict create average [expr {$average * $scale}] \
        voltage [tcl::mathfunc::max {*}[dict values $voltages]]]
}

# a job's state table as a dict of state to P_total in W
proc ::galeak::corners::table {path cell} {
    set rows [::galeak::writer read_table $path $cell]
    foreach column {state P_total} {
        if {![dict exists [lindex $rows 0] $column]} {
            throw [list GALEAK CORNERS TABLE $cell] "$path has no $column column"
        }
    }
    set totals {}
    foreach row $rows {
        set state [dict get $row state]
        if {[dict exists $totals $state]} {
            throw [list GALEAK CORNERS TABLE $cell] "$path: state \"$state\" is listed twice"
        }
        dict set totals $state [dict get $row P_total]
    }
    return $totals
}

# The worst and the best states of a job's state table, each a list of
# the states tied within the replay bound at the given pin voltage, and
# the table's totals.
proc ::galeak::corners::extremes {path cell voltage} {
    set totals [table $path $cell]
    return [dict merge [::galeak::findings extremes $totals $voltage] [dict create totals $totals]]
}

# whether no state is among the tied extremes at both corners
proc ::galeak::corners::differs {reference other} {
    foreach state $other {
        if {$state in $reference} {
            return 0
        }
    }
    return 1
}

proc ::galeak::corners::Read {path what} {
    if {![file readable $path]} {
        throw [list GALEAK CORNERS MISSING $path] "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The groups of the one line of a report that matches the pattern. A
# report without such a line, or with two, fails.
proc ::galeak::corners::Line {text pattern path what} {
    if {[regexp -all -line -- $pattern $text] != 1} {
        throw [list GALEAK CORNERS REPORT $path] "$path has no single line of $what"
    }
    return [lrange [regexp -inline -line -- $pattern $text] 1 end]
}

proc ::galeak::corners::Number {value path what} {
    if {![::galeak::log finite $value]} {
        throw [list GALEAK CORNERS REPORT $path] "$path: $what \"$value\" is not a number"
    }
    return $value
}

proc ::galeak::corners::Quote {text} {
    regsub -all {[][\\.*+?(){}|^$]} $text {\\&}
}

# The summary of a corner's replay report: entries passed and entries,
# the largest replay-against-characterisation spread in A with the entry
# it lies at, and the worst error as a fraction of the tighter bound.
proc ::galeak::corners::replay {path corner} {
    set text [Read $path "replay report"]
    lassign [Line $text {^(\S+) of (\S+) entries pass\. } $path "entries passed"] passed entries
    foreach value [list $passed $entries] {
        if {![string is digit -strict $value]} {
            throw [list GALEAK CORNERS REPORT $path] "$path: count of entries \"$value\" is not a whole number"
        }
    }
    if {$passed > $entries} {
        throw [list GALEAK CORNERS REPORT $path] "$path: $passed of $entries entries pass"
    }
    set quoted [Quote $corner]
    lassign [Line $text "^The largest replay-against-characterisation spread at $quoted is (\\S+) A, at (.+)\\.\$" \
        $path "the largest spread at $corner"] spread spread_at
    lassign [Line $text {^The worst error against the tighter bound is (\S+) of it, at (.+) \((\S+) pW\)\.$} \
        $path "the worst error against the bound"] worst worst_at
    return [dict create passed $passed entries $entries \
        spread [Number $spread $path "largest spread"] spread_at $spread_at \
        worst [Number $worst $path "worst error against the bound"] worst_at $worst_at]
}

# The median absolute error in percent of a corner's shipped comparison,
# the count of entries with a finite error and the count under resolution
# it is taken over, and whether it is a bound (more is 1 where the median
# is more than its figure). A comparison with no median gives its reason
# instead, as a clause, with an empty median and no entry.
proc ::galeak::corners::shipped {path corner} {
    set text [Read $path "shipped comparison"]
    set quoted [Quote $corner]
    set median "^The median absolute error at $quoted is (more than )?(\\S+) %, over the (\\S+) matched entries with a finite error(?: and (\\S+) entr(?:y|ies) under resolution)?\\.\$"
    set none "^(No matched entry has a finite error|No compared cell has a shipped `leakage_power` entry|No cell is compared), so $quoted has no median and no histogram\\.\$"
    set found [regexp -all -line -- $median $text]
    set lacking [regexp -all -line -- $none $text]
    if {$found + $lacking != 1} {
        throw [list GALEAK CORNERS REPORT $path] "$path has no single line of the median absolute error at $corner"
    }
    if {$lacking} {
        lassign [Line $text $none $path "the missing median at $corner"] reason
        return [dict create median {} entries 0 under 0 more 0 reason "[string tolower [string index $reason 0]][string range $reason 1 end]"]
    }
    lassign [Line $text $median $path "the median absolute error at $corner"] more value entries under
    if {$under eq ""} {
        set under 0
    }
    foreach count [list $entries $under] {
        if {![string is digit -strict $count]} {
            throw [list GALEAK CORNERS REPORT $path] "$path: count of entries \"$count\" is not a whole number"
        }
    }
    return [dict create median [Number $value $path "median absolute error"] entries $entries under $under \
        more [expr {$more ne ""}] reason {}]
}

# The current sums of a corner's jobs, from the sums.csv of each cell in
# tables, a dict of cell to path: the largest share of a state's largest
# source current that its sources sum to and the largest sum in A, each
# with the cell and state it lies at, and the count of states under
# resolution, which the current-sum rule does not judge.
proc ::galeak::corners::sums {tables} {
    set result [dict create share 0.0 share_at {} sum 0.0 sum_at {} under 0 states 0]
    dict for {cell path} $tables {
        if {![file readable $path]} {
            throw [list GALEAK CORNERS SUMS $cell] "$cell has no table of current sums $path (its job failed or did not run)"
        }
        set rows [::galeak::writer table_rows [Read $path "table of current sums"] $path [list GALEAK CORNERS SUMS $cell]]
        if {[llength $rows] == 0} {
            throw [list GALEAK CORNERS SUMS $cell] "$path has no states"
        }
        set under [::galeak::writer under $rows $path [list GALEAK CORNERS SUMS $cell]]
        foreach row $rows {
            foreach name {sum largest} {
                if {![dict exists $row $name]} {
                    throw [list GALEAK CORNERS SUMS $cell] "$path has no column $name"
                }
            }
            dict incr result states
            if {[dict get $row state] in $under} {
                dict incr result under
                continue
            }
            set at [list $cell [dict get $row state]]
            set sum [expr {abs([dict get $row sum])}]
            set share [expr {$sum / [dict get $row largest]}]
            if {$share > [dict get $result share]} {
                dict set result share $share
                dict set result share_at $at
            }
            if {$sum > [dict get $result sum]} {
                dict set result sum $sum
                dict set result sum_at $at
            }
        }
    }
    return $result
}

# cell names from the highest average to the lowest
proc ::galeak::corners::order {averages} {
    return [lmap pair [lsort -real -decreasing -index 1 [lmap {name value} $averages {list $name $value}]] {
        lindex $pair 0
    }]
}

proc ::galeak::corners::At {at} {
    if {[llength $at] == 0} { return none }
    lassign $at cell state
    return "[::galeak::findings short_name $cell] [::galeak::findings::State $state]"
}

# a cell with no input has one state, whose when is empty
proc ::galeak::corners::Names {names totals} {
    return [join [lmap name $names {
        set label [expr {$name eq "" ? "(no input)" : "`$name`"}]
        string cat $label " " [::galeak::findings::Picowatts [dict get $totals $name]]
    }] {, }]
}

# The report. names are the corners in the order of the columns, cells
# the cell names, values a dict of corner to a dict of written (cell to
# the result of cell merged with that of extremes), left (cell to the
# first line of its refusal), replay and shipped (the results of those
# procs).
proc ::galeak::corners::report {names cells values command} {
    variable reference
    names $names
    set others [lsearch -all -inline -not -exact $names $reference]
    set everywhere {}
    set nowhere {}
    set written {}
    foreach cell $cells {
        set present [lmap corner $names {expr {[dict exists $values $corner written $cell] ? $corner : [continue]}}]
        if {[llength $present] == [llength $names]} {
            lappend everywhere $cell
        }
        if {[llength $present] == 0} {
            lappend nowhere [::galeak::findings short_name $cell]
        } else {
            lappend written $cell
        }
    }
    set prefix [::galeak::findings prefix $cells]
    set lines [list "# Leakage across corners" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    lappend lines "galeak's build at [llength $names] corners side by side, each corner in a column of its own in the order given, with $reference as the reference. The figures of each corner are read from its written library, the state tables and outcomes of its jobs, its replay report and its comparison with the kit's shipped Liberty. Cells are named without the kit prefix `$prefix`. Powers are in pW." ""
    if {[llength $nowhere]} {
        lappend lines "No library holds [::galeak::findings series $nowhere], so these cells stand only among the cells left out." ""
    }

    lappend lines "## Average leakage" ""
    lappend lines "The average is the cell's `cell_leakage_power` in its corner's written library, the mean of its state totals over the power pins. A cell that a corner's library leaves out is marked `left out` there." ""
    lappend lines "| cell | [join $names { | }] |" "|---[string repeat |--- [llength $names]]|"
    foreach cell $written {
        set row "| [::galeak::findings short_name $cell] |"
        foreach corner $names {
            if {[dict exists $values $corner written $cell]} {
                append row " [::galeak::findings::Picowatts [dict get $values $corner written $cell average]] |"
            } else {
                append row " left out |"
            }
        }
        lappend lines $row
    }
    set orders {}
    foreach corner $names {
        set averages {}
        foreach cell $everywhere {
            dict set averages $cell [dict get $values $corner written $cell average]
        }
        dict set orders $corner [order $averages]
    }
    set reordered [lmap corner $others {expr {[dict get $orders $corner] ne [dict get $orders $reference] ? $corner : [continue]}}]
    lappend lines ""
    if {[llength $reordered] == 0} {
        lappend lines "Ordered by average from the highest to the lowest, the [llength $everywhere] cells written at every corner stand in the same order at every corner."
    } elseif {[llength $reordered] == [llength $others]} {
        lappend lines "Ordered by average from the highest to the lowest, the [llength $everywhere] cells written at every corner stand in another order at each other corner than at $reference."
    } else {
        lappend lines "Ordered by average from the highest to the lowest, the [llength $everywhere] cells written at every corner stand in the order of $reference at [expr {[llength $others] - [llength $reordered]}] of the [llength $others] other corners, and in another order at [::galeak::findings series $reordered]."
    }

    lappend lines "" "## Worst and best states" ""
    lappend lines "The worst and the best state of each cell by its total, the `P_total` of its job's state table. States within the replay bound of each other (5 % of the larger value, and at least 1e-15 A times the cell's highest pin voltage) tie and are listed together. Each cell's extremes are given at $reference, and at another corner only where they differ from those of $reference, that is where no state is among the tied extremes at both corners. A cell that $reference leaves out is given at every corner that writes it." ""
    lappend lines "| cell | extreme | corner | states |" "|---|---|---|---|"
    set changed [dict create worst {} best {}]
    foreach cell $written {
        set short [::galeak::findings short_name $cell]
        foreach extreme {worst best} {
            set base {}
            if {[dict exists $values $reference written $cell]} {
                set item [dict get $values $reference written $cell]
                set base [dict get $item $extreme]
                lappend lines "| $short | $extreme | $reference | [Names $base [dict get $item totals]] |"
            } else {
                lappend lines "| $short | $extreme | $reference | left out |"
            }
            foreach corner $others {
                if {![dict exists $values $corner written $cell]} { continue }
                set item [dict get $values $corner written $cell]
                if {[differs $base [dict get $item $extreme]]} {
                    lappend lines "| $short | $extreme | $corner | [Names [dict get $item $extreme] [dict get $item totals]] |"
                    if {$short ni [dict get $changed $extreme]} {
                        dict lappend changed $extreme $short
                    }
                }
            }
        }
    }
    set steady [lmap cell $written {
        set short [::galeak::findings short_name $cell]
        expr {$short in [dict get $changed worst] || $short in [dict get $changed best] ? [continue] : $short}
    }]
    lappend lines ""
    lappend lines "The worst state differs from that of $reference at some corner for [llength [dict get $changed worst]] of the [llength $written] cells written, the best for [llength [dict get $changed best]]."
    if {[llength $steady]} {
        lappend lines "Both stay those of $reference at every corner for [::galeak::findings series $steady]."
    }

    lappend lines "" "## Current sums" ""
    lappend lines "From the current sums of each corner's measured jobs: the largest share of a state's largest source current that the state's source currents sum to, and the largest sum itself, each with the state it lies at. The current-sum rule refuses a state above 1 % or 1e-14 A. A state whose every source current lies under 1e-16 A is written as 0 under resolution, counted apart and not judged by the rule." ""
    lappend lines "| corner | largest share % | at | largest sum A | at | states | under resolution |" "|---|---|---|---|---|---|---|"
    foreach corner $names {
        set sums [dict get $values $corner sums]
        lappend lines "| $corner | [format %.3g [expr {100 * [dict get $sums share]}]] | [At [dict get $sums share_at]] | [format %.3g [dict get $sums sum]] | [At [dict get $sums sum_at]] | [dict get $sums states] | [dict get $sums under] |"
    }

    lappend lines "" "## Cells left out" ""
    set left {}
    foreach cell $cells {
        foreach corner $names {
            if {[dict exists $values $corner left $cell]} {
                lappend left "| [::galeak::findings short_name $cell] | $corner | [dict get $values $corner left $cell] |"
            }
        }
    }
    if {[llength $left]} {
        lappend lines "Each cell that a corner's library leaves out, with the rule its job broke and the figures, as the first line of the job's refusal." ""
        lappend lines "| cell | corner | refusal |" "|---|---|---|" {*}$left
    } else {
        lappend lines "No library leaves a cell out."
    }

    lappend lines "" "## Replay" ""
    lappend lines "From each corner's replay report: the entries of the written library within the replay bound of their replay, out of all entries, the largest spread between a replayed and a written entry as a current (their difference over the pin's voltage) with the entry it lies at, and the worst error as a fraction of the tighter of the two bounds." ""
    lappend lines "| corner | entries passed | largest spread A | at | worst error / bound |" "|---|---|---|---|---|"
    foreach corner $names {
        set replay [dict get $values $corner replay]
        lappend lines "| $corner | [dict get $replay passed] of [dict get $replay entries] | [dict get $replay spread] | [dict get $replay spread_at] | [dict get $replay worst] |"
    }

    lappend lines "" "## Shipped comparison" ""
    set resolution ""
    if {[llength [lmap corner $names {expr {[dict get $values $corner shipped under] ? $corner : [continue]}}]]} {
        set resolution " The entries under resolution, counted apart in the entries column, have only a bound on their error and count as larger than every finite error. Where one of them is a middle entry, the median is itself a bound and is given as more than its figure."
    }
    lappend lines "From each corner's comparison with the kit's shipped Liberty: the median of the absolute error, (shipped - measured) / measured, over the matched entries with a finite error.$resolution" ""
    lappend lines "| corner | median absolute error % | entries |" "|---|---|---|"
    set lacking {}
    foreach corner $names {
        set shipped [dict get $values $corner shipped]
        if {[dict get $shipped median] eq ""} {
            lappend lines "| $corner | none | 0 |"
            lappend lacking "At $corner [dict get $shipped reason], so that corner has no median."
        } else {
            set median [dict get $shipped median]
            if {[dict get $shipped more]} {
                set median "more than $median"
            }
            set entries [dict get $shipped entries]
            if {[dict get $shipped under]} {
                append entries " and [dict get $shipped under] under resolution"
            }
            lappend lines "| $corner | $median | $entries |"
        }
    }
    if {[llength $lacking]} {
        lappend lines "" {*}$lacking
    }
    return "[join $lines \n]\n"
}

package provide galeak::corners 0.1
