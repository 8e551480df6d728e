namespace eval ::galeak::pairing {
    namespace export twin job states ratio less corner choice report run
    namespace ensemble create
    variable kits {hd sky130_fd_sc_hd hdll sky130_fd_sc_hdll}
}

# the hd cell an hdll cell pairs with
proc ::galeak::pairing::twin {cell} {
    if {![regexp {^sky130_fd_sc_hdll__([A-Za-z0-9_]+)$} $cell - suffix]} {
        throw [list GALEAK PAIRING NAME $cell] "\"$cell\" is not a sky130_fd_sc_hdll cell"
    }
    return sky130_fd_sc_hd__lpflow_$suffix
}

# A job's outcome and table: a dict of cell, outcome (measured or
# refused), reason, pins (the table's current columns) and totals (state
# to P_total in W). A refused job has no pins and no totals.
proc ::galeak::pairing::job {folder cell} {
    lassign [::galeak::characterise outcome $folder] word message
    set result [dict create cell $cell outcome $word reason {} pins {} totals {}]
    if {$word eq "refused"} {
        set reason [lindex [split $message "\n"] 0]
        regsub {^\S+\.log: } $reason {} reason
        return [dict replace $result reason $reason]
    }
    set path [file join $folder states.csv]
    set rows [::galeak::writer read_table $path $cell]
    set pins [lsort [lsearch -all -inline -glob [dict keys [lindex $rows 0]] I_*]]
    if {![dict exists [lindex $rows 0] P_total]} {
        throw [list GALEAK PAIRING TABLE $cell] "$path has no P_total column"
    }
    set totals {}
    foreach row $rows {
        dict set totals [dict get $row state] [dict get $row P_total]
    }
    return [dict replace $result pins $pins totals $totals]
}

# a state written as a conjunction of literals, as a sorted list of
# input and value
proc ::galeak::pairing::Literals {state cell} {
    set result {}
    foreach literal [split $state &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $literal - bar name]} {
            throw [list GALEAK PAIRING STATE $cell] "$cell: state \"$state\" is not a conjunction of inputs"
        }
        lappend result [list $name [expr {$bar eq "" ? 1 : 0}]]
    }
    return [lsort -index 0 $result]
}

# The states of two measured jobs paired by the values they give their
# inputs, in the first job's order, as a list of the first's and the
# second's spelling. Jobs whose pins, inputs or states differ fail.
proc ::galeak::pairing::states {first second} {
    set names [list [dict get $first cell] [dict get $second cell]]
    if {[dict get $first pins] ne [dict get $second pins]} {
        throw [list GALEAK PAIRING PINS {*}$names] "[lindex $names 0] has the currents [join [dict get $first pins] {, }] and [lindex $names 1] has [join [dict get $second pins] {, }], so the two do not pair"
    }
    set keys {}
    set inputs {}
    foreach job [list $first $second] {
        set found {}
        set used {}
        dict for {state value} [dict get $job totals] {
            set literals [Literals $state [dict get $job cell]]
            dict set found $literals $state
            foreach literal $literals { dict set used [lindex $literal 0] 1 }
        }
        lappend keys $found
        lappend inputs [lsort [dict keys $used]]
    }
    if {[lindex $inputs 0] ne [lindex $inputs 1]} {
        throw [list GALEAK PAIRING INPUTS {*}$names] "[lindex $names 0] has the inputs [join [lindex $inputs 0] {, }] and [lindex $names 1] has [join [lindex $inputs 1] {, }], so the two do not pair"
    }
    lassign $keys ours theirs
    set only [list [lmap key [dict keys $ours] {expr {[dict exists $theirs $key] ? [continue] : [dict get $ours $key]}}] \
        [lmap key [dict keys $theirs] {expr {[dict exists $ours $key] ? [continue] : [dict get $theirs $key]}}]]
    if {[llength [lindex $only 0]] || [llength [lindex $only 1]]} {
        set parts {}
        foreach name $names list $only {
            if {[llength $list]} { lappend parts "[join $list {, }] only in $name" }
        }
        throw [list GALEAK PAIRING STATES {*}$names] "[lindex $names 0] and [lindex $names 1] do not pair: [join $parts {; }]"
    }
    return [lmap key [dict keys $ours] {list [dict get $ours $key] [dict get $theirs $key]}]
}

proc ::galeak::pairing::Finite {value} {
    if {![::galeak::log finite $value]} {
        throw [list GALEAK PAIRING VALUE $value] "\"$value\" is not a finite number"
    }
}

# hdll over hd
proc ::galeak::pairing::ratio {hdll hd} {
    Finite $hdll
    Finite $hd
    if {$hd == 0} {
        throw {GALEAK PAIRING ZERO} "an hd value of 0 gives no ratio"
    }
    return [expr {double($hdll) / $hd}]
}

# The library that leaks less, hd or hdll, or tie where the two values lie
# within the replay bound of each other at the corner's supply.
proc ::galeak::pairing::less {hd hdll voltage} {
    if {[::galeak::bound agree $hd $hdll $voltage]} {
        return tie
    }
    return [expr {$hdll < $hd ? "hdll" : "hd"}]
}

# One pair at one corner from its three jobs: the hd twin, the hdll cell
# with stress and without. A dict of refused (a list of cell and reason),
# or of rows, each a dict of state, hd, hdll, unstressed (W), ratio,
# unstressed_ratio, less and unstressed_less.
proc ::galeak::pairing::corner {hd hdll unstressed voltage} {
    set refused {}
    foreach job [list $hd $hdll $unstressed] label {{} {} { without stress}} {
        if {[dict get $job outcome] eq "refused"} {
            lappend refused [list "[dict get $job cell]$label" [dict get $job reason]]
        }
    }
    if {[llength $refused]} {
        return [dict create refused $refused]
    }
    set pairs [states $hd $hdll]
    set again [states $hdll $unstressed]
    set rows {}
    foreach pair $pairs {
        lassign $pair hdState hdllState
        set index [lsearch -exact -index 0 $again $hdllState]
        set hdValue [dict get $hd totals $hdState]
        set hdllValue [dict get $hdll totals $hdllState]
        set unstressedValue [dict get $unstressed totals [lindex $again $index 1]]
        lappend rows [dict create state $hdState hd $hdValue hdll $hdllValue unstressed $unstressedValue \
            ratio [ratio $hdllValue $hdValue] \
            unstressed_ratio [ratio $unstressedValue $hdValue] \
            less [less $hdValue $hdllValue $voltage] unstressed_less [less $hdValue $unstressedValue $voltage]]
    }
    return [dict create rows $rows]
}

# The worst state and the mean over states of each column, and the
# library that leaks less by each: a dict of worst and mean, each a dict of
# hd, hdll, unstressed, less and unstressed_less.
proc ::galeak::pairing::choice {rows voltage} {
    set result {}
    foreach column {hd hdll unstressed} {
        set values [lmap row $rows {dict get $row $column}]
        dict set result worst $column [tcl::mathfunc::max {*}$values]
        dict set result mean $column [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    foreach measure {worst mean} {
        set values [dict get $result $measure]
        dict set result $measure less [less [dict get $values hd] [dict get $values hdll] $voltage]
        dict set result $measure unstressed_less [less [dict get $values hd] [dict get $values unstressed] $voltage]
    }
    return $result
}

proc ::galeak::pairing::Picowatts {value} {
    return [format %.4g [expr {$value * 1e12}]]
}

proc ::galeak::pairing::Ratio {value} {
    return [format %.3g $value]
}

proc ::galeak::pairing::Less {less unstressed} {
    if {$unstressed eq $less} { return $less }
    return "$less (without stress $unstressed)"
}

# the choice for one pair at the cold corner, in a line
proc ::galeak::pairing::Advice {pair cold voltage} {
    set names "[::galeak::findings short_name [dict get $pair hd]] and [::galeak::findings short_name [dict get $pair hdll]]"
    set found [dict get $pair corners $cold]
    if {[dict exists $found refused]} {
        return "$names: no choice at $cold, since a job was refused there."
    }
    set choice [choice [dict get $found rows] $voltage]
    set worst [dict get $choice worst]
    set mean [dict get $choice mean]
    set figures "by the worst state ([Picowatts [dict get $worst hdll]] against [Picowatts [dict get $worst hd]] pW) and by the mean over states ([Picowatts [dict get $mean hdll]] against [Picowatts [dict get $mean hd]] pW)"
    set area "at an area ratio of [Ratio [dict get $pair area_ratio]]"
    set by [list [dict get $worst less] [dict get $mean less]]
    switch -- [join $by] {
        {hdll hdll} - {hd hd} { set text "$names: use [lindex $by 0], which leaks less at $cold $figures $area." }
        {tie tie} { set text "$names: either library at $cold, as the two tie $figures $area." }
        default {
            set text "$names: at $cold the choice depends on the measure, [lindex $by 0] by the worst state and [lindex $by 1] by the mean ($figures, hdll first) $area."
        }
    }
    append text " This rests on the hdll netlist with sa, sb and sd as the kit draws them and the hd netlist without them."
    set other [list [dict get $worst unstressed_less] [dict get $mean unstressed_less]]
    if {$other eq $by} {
        append text " The hdll netlist without them gives the same choice."
    } else {
        set words [lmap choice $other {expr {$choice eq "tie" ? "a tie" : $choice}}]
        append text " The hdll netlist without them gives [lindex $words 0] by the worst state and [lindex $words 1] by the mean."
    }
    return $text
}

# The report. pairs is a list of dicts of hd, hdll, hd_area, hdll_area,
# area_ratio and corners (corner name to the result of corner). voltages
# gives each corner's supply and cold names the corner of the advice.
proc ::galeak::pairing::report {pairs voltages cold command} {
    set corners [dict keys $voltages]
    set lines [list "Generated by galeak; do not edit. Remake with `$command`." ""]
    lappend lines "# hd and hdll isolation cells" ""
    lappend lines "Each isolation cell of sky130_fd_sc_hdll is paired with its sky130_fd_sc_hd twin of the same function, named with `lpflow_` before the same suffix. Both are characterised by galeak at [::galeak::findings series $corners], and each state's leakage is the total over the cell's power pins from the job's state table. Cells are named without their kit prefix. Values are in pW, and a ratio is hdll over hd." ""
    lappend lines "## Netlist conventions" ""
    lappend lines "The two kits ship their netlists in different forms, and the hdll cells are characterised twice so that the stress parameters can be told apart from the library." ""
    lappend lines "| column | netlist | sa, sb and sd |" "|---|---|---|"
    lappend lines "| hd | the hd kit's SPICE netlist | absent, so the BSIM4 stress model is off |"
    lappend lines "| hdll | the hdll kit's CDL, converted by galeak | kept as the kit draws them |"
    lappend lines "| hdll without stress | the same CDL, converted with `-stress off` | dropped, so the BSIM4 stress model is off |"
    lappend lines "" "The library that leaks less is chosen by the hdll column. Two values tie when they lie within the replay bound of each other (5 % of the larger value, and at least 1e-15 A times the corner's supply). Where the column without stress would choose otherwise, its choice is given in brackets." ""
    lappend lines "## Choice for an always-on isolation cell" ""
    lappend lines "An always-on isolation cell leaks in every state it holds while its domain is off. Each pair is chosen at the cold corner, $cold, by the worst state and by the mean over states, hdll first in each figure." ""
    foreach pair $pairs {
        lappend lines "- [Advice $pair $cold [dict get $voltages $cold]]"
    }
    lappend lines "" "## Pairs" ""
    lappend lines "Areas are the SIZE of each cell's MACRO in its kit's LEF, in square micrometres." ""
    lappend lines "| hd | hdll | hd area | hdll area | area hdll/hd |" "|---|---|---|---|---|"
    foreach pair $pairs {
        lappend lines "| [::galeak::findings short_name [dict get $pair hd]] | [::galeak::findings short_name [dict get $pair hdll]] | [format %.4g [dict get $pair hd_area]] | [format %.4g [dict get $pair hdll_area]] | [Ratio [dict get $pair area_ratio]] |"
    }
    set refused {}
    set changed {}
    foreach name $corners {
        lappend lines "" "## States at $name" ""
        set rows {}
        foreach pair $pairs {
            set hdll [::galeak::findings short_name [dict get $pair hdll]]
            set found [dict get $pair corners $name]
            if {[dict exists $found refused]} {
                foreach item [dict get $found refused] {
                    lassign $item cell reason
                    lappend refused "[::galeak::findings short_name $cell] at $name: $reason"
                }
                lappend rows "| $hdll | | | | | | | refused, see below |"
                continue
            }
            foreach row [dict get $found rows] {
                lappend rows "| $hdll | `[dict get $row state]` | [Picowatts [dict get $row hd]] | [Picowatts [dict get $row hdll]] | [Picowatts [dict get $row unstressed]] | [Ratio [dict get $row ratio]] | [Ratio [dict get $row unstressed_ratio]] | [Less [dict get $row less] [dict get $row unstressed_less]] |"
                if {[dict get $row less] ne [dict get $row unstressed_less]} {
                    lappend changed "| $name | $hdll | `[dict get $row state]` | [dict get $row less] | [dict get $row unstressed_less] |"
                }
            }
        }
        lappend lines "| hdll | state | hd | hdll | hdll without stress | hdll/hd | without stress hdll/hd | leaks less |" "|---|---|---|---|---|---|---|---|" {*}$rows
    }
    lappend lines "" "## Where stress changes the choice" ""
    if {[llength $changed] == 0} {
        lappend lines "In every state compared the hdll columns with and without stress choose the same library."
    } else {
        lappend lines "In these states the hdll column without stress chooses another library than the hdll column." ""
        lappend lines "| corner | hdll | state | with stress | without stress |" "|---|---|---|---|---|" {*}$changed
    }
    lappend lines "" "## Refused jobs" ""
    if {[llength $refused] == 0} {
        lappend lines "No job was refused."
    } else {
        lappend lines "A state of these jobs broke a measurement rule, so their pair has no rows at that corner." ""
        foreach item $refused { lappend lines "- $item" }
    }
    return "[join $lines \n]\n"
}

# The report from the jobs under build and unstressed. options holds
# cells (the hdll cell list), build, unstressed and corners.
proc ::galeak::pairing::run {root options command} {
    variable kits
    set voltages {}
    set cold {}
    set coldest {}
    foreach name [dict get $options corners] {
        set corner [::galeak::kit corner [file join $root corners] $name]
        dict set voltages $name [dict get $corner vdd]
        if {$cold eq "" || [dict get $corner temp] < $coldest} {
            set cold $name
            set coldest [dict get $corner temp]
        }
    }
    set first [lindex [dict keys $voltages] 0]
    set lefs [dict create hd [dict get [::galeak::kit paths [dict get $kits hd] $first] lef] \
        hdll [dict get [::galeak::kit paths [dict get $kits hdll] $first] lef]]
    set pairs {}
    foreach hdll [::galeak::kit cells [dict get $options cells]] {
        set hd [twin $hdll]
        set hdArea [::galeak::kit area [dict get $lefs hd] $hd]
        set hdllArea [::galeak::kit area [dict get $lefs hdll] $hdll]
        set pair [dict create hd $hd hdll $hdll hd_area $hdArea hdll_area $hdllArea \
            area_ratio [ratio $hdllArea $hdArea] corners {}]
        dict for {name voltage} $voltages {
            set jobs {}
            foreach folder [list [dict get $options build] [dict get $options build] [dict get $options unstressed]] cell [list $hd $hdll $hdll] {
                lappend jobs [job [file join $folder $name $cell] $cell]
            }
            dict set pair corners $name [corner {*}$jobs $voltage]
        }
        lappend pairs $pair
    }
    return [report $pairs $voltages $cold $command]
}

package provide galeak::pairing 0.1
