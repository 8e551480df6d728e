namespace eval ::galeak::compare {
    namespace export universe match relative_error bounded_error median histogram errors report plot cell
    namespace ensemble create
    # the disagreement limit, with no absolute floor (design review, finding 7)
    variable limit 0.05
}

# Every assignment a cell can be in, over its inputs, its outputs and the
# latch's stored names: each input combination, and for a latch both stored
# values where the enable holds and the data's value where it is open.
proc ::galeak::compare::universe {cell} {
    set name [lindex $cell 1 0]
    set inputs {}
    set outputs {}
    foreach pin [::galeak::liberty groups $cell pin] {
        set direction [::galeak::liberty attribute $pin direction]
        if {$direction eq "input"} {
            lappend inputs [lindex $pin 1 0]
        } elseif {$direction eq "output"} {
            set function [::galeak::liberty attribute $pin function {}]
            if {$function eq ""} {
                throw [list GALEAK COMPARE FUNCTION $name] "$name output [lindex $pin 1 0] has no function"
            }
            lappend outputs [lindex $pin 1 0] [::galeak::logic parse $function]
        } else {
            throw [list GALEAK COMPARE PIN $name] "$name pin [lindex $pin 1 0] is $direction, which the comparison does not handle"
        }
    }
    set latches [::galeak::liberty groups $cell latch]
    if {[llength $latches] > 1 || [llength [::galeak::liberty groups $cell ff]]} {
        throw [list GALEAK COMPARE SEQUENTIAL $name] "$name has storage other than one latch, which the comparison does not handle"
    }
    set latch [lindex $latches 0]
    set result {}
    foreach values [::galeak::logic assignments $inputs] {
        set stored {{}}
        if {$latch ne ""} {
            set attributes [::galeak::liberty attributes $latch]
            if {[::galeak::logic evaluate [::galeak::logic parse [dict get $attributes enable]] $values]} {
                set stored [list [::galeak::logic evaluate [::galeak::logic parse [dict get $attributes data_in]] $values]]
            } else {
                set stored {0 1}
            }
        }
        foreach value $stored {
            set assignment $values
            if {$value ne ""} {
                lassign [lindex $latch 1] stored_name inverted_name
                dict set assignment $stored_name $value
                if {$inverted_name ne ""} { dict set assignment $inverted_name [expr {!$value}] }
            }
            foreach {output tree} $outputs {
                dict set assignment $output [::galeak::logic evaluate $tree $assignment]
            }
            lappend result $assignment
        }
    }
    return $result
}

proc ::galeak::compare::Selects {tree universe} {
    set selected {}
    set index 0
    foreach assignment $universe {
        if {[::galeak::logic evaluate $tree $assignment]} { lappend selected $index }
        incr index
    }
    return $selected
}

# (shipped - measured) / measured; empty when the measured value is zero
# and the shipped one is not
proc ::galeak::compare::relative_error {shipped measured} {
    foreach value [list $shipped $measured] {
        if {![::galeak::log finite $value]} {
            throw [list GALEAK COMPARE VALUE $value] "\"$value\" is not a finite number"
        }
    }
    if {$measured == 0} {
        return [expr {$shipped == 0 ? 0.0 : ""}]
    }
    return [expr {($shipped - $measured) / abs($measured)}]
}

# The error against a state under resolution, whose measured value lies
# from 0 to the bound. A shipped value in that range could equal it and
# agrees with error 0. Past it the error lies beyond (shipped - bound) /
# bound, away from zero, and is given as the list beyond and that figure.
proc ::galeak::compare::bounded_error {shipped bound} {
    foreach value [list $shipped $bound] {
        if {![::galeak::log finite $value]} {
            throw [list GALEAK COMPARE VALUE $value] "\"$value\" is not a finite number"
        }
    }
    if {$bound <= 0} {
        throw [list GALEAK COMPARE BOUND $bound] "bound $bound is not above 0"
    }
    if {$shipped >= 0 && $shipped <= $bound} {
        return 0.0
    }
    return [list beyond [expr {($shipped - $bound) / $bound}]]
}

proc ::galeak::compare::Beyond {error} {
    expr {[llength $error] == 2 && [lindex $error 0] eq "beyond"}
}

# a bound's figure, which must be a finite number away from zero
proc ::galeak::compare::Figure {error} {
    set value [lindex $error 1]
    if {![::galeak::log finite $value] || $value == 0} {
        throw [list GALEAK COMPARE VALUE $error] "\"$error\" is not a bound away from zero"
    }
    return $value
}

proc ::galeak::compare::Status {error} {
    variable limit
    expr {$error eq "" || [Beyond $error] || abs($error) > $limit ? "disagrees" : "agrees"}
}

# The states under resolution of a cell of galeak's library, each of
# which it must hold at no more than the bound, since it writes them as 0.
# Returns whether every state of the cell is under resolution.
proc ::galeak::compare::Resolved {library cell under bound} {
    set name [lindex $cell 1 0]
    set values {}
    foreach entry [::galeak::liberty leakage $library $cell] {
        set when [dict get $entry when]
        if {![dict exists $values $when]} { dict set values $when 0.0 }
        dict set values $when [expr {[dict get $values $when] + [dict get $entry value]}]
    }
    foreach when $under {
        set label [expr {$when eq "" ? "(no input)" : "\"$when\""}]
        if {![dict exists $values $when]} {
            throw [list GALEAK COMPARE RESOLUTION $name] "$name: state $label is under resolution in its state table but not in galeak's library"
        }
        if {abs([dict get $values $when]) > $bound} {
            throw [list GALEAK COMPARE RESOLUTION $name] "$name: state $label is under resolution but galeak's library gives it [dict get $values $when] W, more than the bound $bound W"
        }
    }
    return [expr {[llength $under] > 0 && [llength [lmap when [dict keys $values] {expr {$when in $under ? [continue] : $when}}]] == 0}]
}

# Shipped states matched to measured ones by the assignments their when
# strings select. Both are lists of findings states. Returns rows of
# shipped, measured (the when strings, empty where there is no twin),
# shipped_value, measured_value, error and status: agrees, disagrees,
# unmatched (shipped, no measured twin) or unshipped (measured only).
# under names the measured states under resolution, whose rows also hold
# the bound and take their error from bounded_error.
proc ::galeak::compare::match {universe shipped measured {under {}} {bound {}}} {
    set selections {}
    foreach state $measured {
        lappend selections [Selects [dict get $state tree] $universe]
    }
    set used {}
    set rows {}
    foreach state $shipped {
        set selected [Selects [dict get $state tree] $universe]
        set twin [expr {[llength $selected] ? [lsearch -exact $selections $selected] : -1}]
        set row [dict create shipped [dict get $state when] shipped_value [dict get $state total] \
            measured {} measured_value {} error {}]
        if {$twin < 0} {
            dict set row status unmatched
        } else {
            dict set used $twin 1
            set other [lindex $measured $twin]
            if {[dict get $other when] in $under} {
                set error [bounded_error [dict get $state total] $bound]
                dict set row bound $bound
            } else {
                set error [relative_error [dict get $state total] [dict get $other total]]
            }
            dict set row measured [dict get $other when]
            dict set row measured_value [dict get $other total]
            dict set row error $error
            dict set row status [Status $error]
        }
        lappend rows $row
    }
    set index 0
    foreach state $measured {
        if {![dict exists $used $index]} {
            lappend rows [dict create shipped {} shipped_value {} measured [dict get $state when] \
                measured_value [dict get $state total] error {} status unshipped]
        }
        incr index
    }
    return $rows
}

# The median of absolute errors. An error beyond a bound counts as larger
# than every finite error. Where a middle entry is such an error, the
# median is itself a bound, given as beyond and its figure.
proc ::galeak::compare::median {values} {
    if {[llength $values] == 0} {
        throw {GALEAK COMPARE EMPTY} "no errors to take the median of"
    }
    set finite {}
    set bounds {}
    foreach value $values {
        if {[Beyond $value]} {
            lappend bounds [Figure $value]
        } elseif {[::galeak::log finite $value]} {
            lappend finite $value
        } else {
            throw [list GALEAK COMPARE VALUE $value] "\"$value\" is not a finite error"
        }
    }
    set sorted [lsort -real $finite]
    set largest [expr {[llength $sorted] ? [lindex $sorted end] : 0.0}]
    foreach bound [lsort -real $bounds] {
        lappend sorted [expr {max($bound, $largest)}]
    }
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set result [lindex $sorted $middle]
    } else {
        set result [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
    }
    if {$middle >= [llength $finite]} {
        return [list beyond $result]
    }
    return $result
}

proc ::galeak::compare::Bin {error} {
    set size [expr {abs($error)}]
    if {$size < 0.01} {
        return 0
    }
    set bin [expr {int(floor(log10($size) + 1e-12)) + 3}]
    if {$error < 0} { set bin [expr {-min($bin, 2)}] }
    return $bin
}

# Counts of signed relative errors in decades of their size. Bin 0 holds
# errors under 1 % either way; bin +k holds errors from 10^(k-3) to
# 10^(k-2), bin -k the same below zero. No error falls below -100 %, so
# bin -2 ends at -100 % included. An error beyond a bound falls in the
# outermost bin of its sign that any entry reaches, its own included.
# Returns a dict of bin to count over every bin from the lowest to the
# highest found.
proc ::galeak::compare::histogram {errors} {
    set bins {}
    foreach error $errors {
        if {[Beyond $error]} {
            set bin [Bin [Figure $error]]
        } elseif {[::galeak::log finite $error]} {
            set bin [Bin $error]
        } else {
            throw [list GALEAK COMPARE VALUE $error] "\"$error\" is not a finite error"
        }
        lappend bins $bin
    }
    if {[llength $bins] == 0} {
        throw {GALEAK COMPARE EMPTY} "no errors to count"
    }
    set low [tcl::mathfunc::min 0 {*}$bins]
    set high [tcl::mathfunc::max 0 {*}$bins]
    set counts {}
    foreach error $errors bin $bins {
        if {[Beyond $error]} {
            set bin [expr {[Figure $error] < 0 ? $low : $high}]
        }
        dict incr counts $bin
    }
    set result {}
    for {set bin $low} {$bin <= $high} {incr bin} {
        dict set result $bin [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
    }
    return $result
}

# The errors of the matched entries of every cell that the median and the
# histogram count: each finite error, and beyond and its figure for an
# entry under resolution past its bound. A cell compared by its
# cell_leakage_power alone counts only where every state of it is under
# resolution.
proc ::galeak::compare::errors {cells} {
    set result {}
    foreach item $cells {
        if {[dict exists $item none]} {
            if {[dict exists $item bound] && [dict get $item status] in {agrees disagrees}} {
                lappend result [dict get $item error]
            }
            continue
        }
        if {![dict exists $item rows]} { continue }
        foreach row [dict get $item rows] {
            if {[dict get $row status] in {agrees disagrees} && [dict get $row error] ne ""} {
                lappend result [dict get $row error]
            }
        }
    }
    return $result
}

# a cell's cell_leakage_power in W, or empty where it has none
proc ::galeak::compare::CellValue {library cell} {
    set value [::galeak::liberty attribute $cell cell_leakage_power {}]
    if {$value eq ""} { return "" }
    if {![::galeak::log finite $value]} {
        throw [list GALEAK COMPARE VALUE [lindex $cell 1 0]] "[lindex $cell 1 0]: cell_leakage_power \"$value\" is not a finite number"
    }
    return [expr {$value * [::galeak::liberty unit_scale [::galeak::liberty attribute $library leakage_power_unit] W]}]
}

# One cell's item for the report. A kit cell with leakage_power groups
# gives rows (from match). A kit cell without them is compared by its
# cell_leakage_power alone: none (the kit's value in W), measured (galeak's
# cell_leakage_power in W, empty where galeak's library lacks the cell),
# error and status (agrees, disagrees or unmeasured), and bound where
# every state of the cell is under resolution. A kit cell with neither
# fails, since the kit then says nothing to compare with. under names the
# states of the cell's state table under resolution, and bound is the
# most that galeak's value of such a state can be, in W.
proc ::galeak::compare::cell {kitLibrary name library {under {}} {bound {}}} {
    if {[llength $under] || $bound ne ""} {
        if {![::galeak::log finite $bound] || $bound <= 0} {
            throw [list GALEAK COMPARE BOUND $name] "$name: bound \"$bound\" is not a finite number above 0"
        }
    }
    set kitCell [::galeak::liberty find_group $kitLibrary cell $name]
    set cell {}
    if {[catch {::galeak::liberty find_group $library cell $name} found details]} {
        if {[lrange [dict get $details -errorcode] 0 2] ne {GALEAK LIBERTY GROUP}} {
            return -options $details $found
        }
    } else {
        set cell $found
    }
    set whole 0
    if {$cell ne ""} {
        set whole [Resolved $library $cell $under $bound]
    } elseif {[llength $under]} {
        throw [list GALEAK COMPARE RESOLUTION $name] "$name has states under resolution in its state table but is not in galeak's library"
    }
    if {[llength [::galeak::liberty groups $kitCell leakage_power]]} {
        set measured {}
        if {$cell ne ""} { set measured [::galeak::findings states $library $cell] }
        return [dict create cell $name rows [match [universe $kitCell] \
            [::galeak::findings states $kitLibrary $kitCell] $measured $under $bound]]
    }
    set shipped [CellValue $kitLibrary $kitCell]
    if {$shipped eq ""} {
        throw [list GALEAK COMPARE SHIPPED $name] "$name in the kit's Liberty has neither cell_leakage_power nor a leakage_power group"
    }
    set item [dict create cell $name none $shipped measured {} error {} status unmeasured]
    if {$cell eq ""} { return $item }
    set measured [CellValue $library $cell]
    if {$measured eq ""} {
        throw [list GALEAK COMPARE MEASURED $name] "$name in galeak's library has no cell_leakage_power"
    }
    if {$whole} {
        if {abs($measured) > $bound} {
            throw [list GALEAK COMPARE RESOLUTION $name] "$name: every state is under resolution but galeak's library gives a cell_leakage_power of $measured W, more than the bound $bound W"
        }
        set error [bounded_error $shipped $bound]
        return [dict replace $item measured $measured error $error status [Status $error] bound $bound]
    }
    set error [relative_error $shipped $measured]
    return [dict replace $item measured $measured error $error status [Status $error]]
}

# the histogram as a PNG drawn by gnuplot
proc ::galeak::compare::plot {errors cornerName path} {
    if {[auto_execok gnuplot] eq ""} {
        throw {GALEAK TOOL MISSING gnuplot} "gnuplot is not on PATH (bin/setup installs it)"
    }
    file mkdir [file dirname $path]
    set data ""
    dict for {bin number} [histogram $errors] {
        append data "\"[BinLabel $bin]\" $number\n"
    }
    set channel [open $path.dat w]
    puts -nonewline $channel $data
    close $channel
    set script [join [list \
        "set terminal png size 900,500 noenhanced" \
        "set output '$path.tmp'" \
        "set title 'Shipped against galeak leakage at $cornerName'" \
        "set xlabel 'signed error, (shipped - measured) / measured'" \
        "set ylabel 'entries'" \
        "set style fill solid 0.6" \
        "set boxwidth 0.8" \
        "set yrange \[0:*\]" \
        "set xtics rotate by -30" \
        "plot '$path.dat' using 0:2:xtic(1) with boxes notitle"] "\n"]
    exec gnuplot << $script 2>@1
    file delete $path.dat
    file rename -force $path.tmp $path
    return $path
}

proc ::galeak::compare::BinLabel {bin} {
    if {$bin == 0} { return "-1 % to +1 %" }
    set inner [expr {10 ** (abs($bin) - 1)}]
    set outer [expr {10 ** abs($bin)}]
    if {$bin < 0} { return "-$outer % to -$inner %" }
    return "+$inner % to +$outer %"
}

proc ::galeak::compare::Percent {error} {
    if {$error eq ""} { return "no finite error" }
    if {[Beyond $error]} {
        set value [Figure $error]
        return "[expr {$value < 0 ? "<" : ">"}] [format %+.1f [expr {100.0 * $value}]]"
    }
    return [format %+.1f [expr {100.0 * $error}]]
}

# the result of an entry under resolution, which says why one agrees
proc ::galeak::compare::Resolution {status shipped} {
    if {$status eq "agrees" && $shipped != 0} {
        return "agrees, shipped within the bound"
    }
    return "$status, under resolution"
}

proc ::galeak::compare::Picowatts {value} {
    if {$value eq ""} { return "" }
    return [format %.4g [expr {$value * 1e12}]]
}

# The comparison report. cells is a list of the items of cell, or dicts of
# cell and missing (a reason the cell has no rows) or cell and left (the
# reason galeak's library leaves it out). plot is the path of the histogram
# PNG, or empty where none is asked for.
proc ::galeak::compare::report {cornerName shipped cells command {plot {}}} {
    variable limit
    set prefixes [lsort -unique [lmap item $cells {
        set name [dict get $item cell]
        string range $name 0 end-[string length [::galeak::findings short_name $name]]
    }]]
    set prefixes [lsearch -all -inline -not -exact $prefixes ""]
    set lines [list "# Shipped leakage at $cornerName" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    set naming ""
    if {[llength $prefixes] == 1} {
        set naming " Cells are named without the kit prefix `[lindex $prefixes 0]`."
    } elseif {[llength $prefixes] > 1} {
        set naming " Cells are named without their kit prefix."
    }
    lappend lines "Each `leakage_power` entry of the kit's Liberty `$shipped` is compared with the total over power pins of galeak's state with the same logic. States are matched by the input and output assignments their `when` strings select, never by spelling.$naming The error is (shipped - measured) / measured. An entry disagrees when its error exceeds [format %g [expr {100 * $limit}]] % either way, with no absolute floor. This report gates nothing." ""
    set errors [errors $cells]
    set entries {}
    set disagreements {}
    set unmatched {}
    set left {}
    set none {}
    set quiet {}
    set bounds {}
    set count 0
    foreach item $cells {
        set cell [::galeak::findings short_name [dict get $item cell]]
        if {[dict exists $item left]} {
            lappend left "$cell ([dict get $item left])"
            continue
        }
        if {[dict exists $item none]} {
            lappend none $item
            continue
        }
        if {[dict exists $item missing]} {
            lappend entries "| $cell | | | | | | [dict get $item missing] |"
            lappend unmatched "$cell ([dict get $item missing])"
            continue
        }
        foreach row [dict get $item rows] {
            set status [dict get $row status]
            set shipped_when [expr {[dict get $row shipped] eq "" ? "" : "`[dict get $row shipped]`"}]
            set measured_when [expr {[dict get $row measured] eq "" ? "" : "`[dict get $row measured]`"}]
            set result [dict get {agrees agrees disagrees disagrees unmatched "no measured twin" unshipped "not shipped"} $status]
            set measured [Picowatts [dict get $row measured_value]]
            if {[dict exists $row bound]} {
                lappend bounds [dict get $row bound]
                set result [Resolution $status [dict get $row shipped_value]]
                set measured "under [Picowatts [dict get $row bound]]"
            }
            set error [dict get $row error]
            set shown ""
            if {$status in {agrees disagrees}} { set shown [Percent $error] }
            lappend entries "| $cell | $shipped_when | $measured_when | [Picowatts [dict get $row shipped_value]] | $measured | $shown | $result |"
            if {$status in {agrees disagrees}} { incr count }
            if {$status eq "disagrees"} {
                lappend disagreements "$cell `[dict get $row shipped]` ([Percent $error] %)"
            } elseif {$status in {unmatched unshipped}} {
                lappend unmatched "$cell $shipped_when$measured_when ($result)"
            }
        }
    }
    lappend lines "## Entries" ""
    if {[llength $entries]} {
        lappend lines "| cell | shipped when | galeak when | shipped pW | measured pW | error % | result |" "|---|---|---|---|---|---|---|" {*}$entries
    } elseif {[llength $none]} {
        lappend lines "The kit's Liberty has no `leakage_power` entry for any cell compared here."
    } else {
        lappend lines "No cell is compared."
    }
    set whole [lmap item $none {expr {[dict exists $item bound] ? [dict get $item bound] : [continue]}}]
    lappend bounds {*}$whole
    set bounds [lsort -real -unique $bounds]
    if {[llength $bounds]} {
        lappend lines "" "A state under resolution is one that galeak writes as 0, since every source current in it lies below what the solver resolves. Its measured value is then at most the write floor times VDD, [join [lmap bound $bounds {Picowatts $bound}] { or }] pW at $cornerName, and is shown as under that figure. The error of such an entry is a bound. Where the kit ships more than the bound, the error is positive and at least (shipped - bound) / bound, shown after `>`, so the kit's value exceeds galeak's by more than that figure and the entry disagrees. Where the kit ships from 0 up to the bound, galeak's value could equal the kit's, so the entry agrees with an error of 0 and counts with that error among the finite ones. An entry past its bound counts in the median as larger than every finite error."
        if {[llength [lmap error $errors {expr {[Beyond $error] && [Figure $error] < 0 ? 1 : [continue]}}]]} {
            lappend lines "" "Where the kit ships less than 0, the error is negative and lies below (shipped - bound) / bound, shown after `<`, and the entry disagrees."
        }
    }
    if {[llength $none]} {
        set outside "These cells stay outside the median and the histogram."
        if {[llength $whole]} {
            set outside "These cells stay outside the median and the histogram, apart from those whose every state is under resolution, which count in both."
        }
        lappend lines "" "## Cells without shipped entries" ""
        lappend lines "The kit's Liberty gives these cells a `cell_leakage_power` and no `leakage_power` group. Each is compared as one value with the `cell_leakage_power` of galeak's library, the mean of its states' totals, under the same limit. Where the kit's value is 0.0 the kit ships no leakage for the cell. $outside" ""
        lappend lines "| cell | shipped cell_leakage_power pW | galeak cell_leakage_power pW | error % | result |" "|---|---|---|---|---|"
        foreach item $none {
            set cell [::galeak::findings short_name [dict get $item cell]]
            set value [dict get $item none]
            set shown [expr {$value == 0 ? "0.0, the kit ships no leakage" : [Picowatts $value]}]
            set status [dict get $item status]
            set result [dict get {agrees agrees disagrees disagrees unmeasured "not in galeak's library"} $status]
            set measured [Picowatts [dict get $item measured]]
            if {[dict exists $item bound]} {
                set result [Resolution $status $value]
                set measured "under [Picowatts [dict get $item bound]]"
            }
            set error ""
            if {$status in {agrees disagrees}} { set error [Percent [dict get $item error]] }
            lappend lines "| $cell | $shown | $measured | $error | $result |"
            if {$status eq "disagrees"} {
                set shipped_text [expr {$value == 0 ? "0.0 (the kit ships no leakage)" : "[Picowatts $value] pW"}]
                set against "galeak's $measured pW"
                if {[dict exists $item bound]} { append against " ($error %)" }
                lappend quiet "$cell `cell_leakage_power`, shipped $shipped_text against $against"
            } elseif {$status eq "unmeasured"} {
                lappend unmatched "$cell `cell_leakage_power` ($result)"
            }
        }
    }
    lappend lines "" "## Disagreements"
    if {[llength $entries]} {
        lappend lines "" "[llength $disagreements] of $count matched entries disagree."
    }
    if {[llength $disagreements]} {
        lappend lines ""
        foreach item $disagreements { lappend lines "- $item" }
    }
    if {[llength $none]} {
        lappend lines "" "[llength $quiet] of [llength $none] cells without shipped entries disagree in `cell_leakage_power`."
        if {[llength $quiet]} {
            lappend lines ""
            foreach item $quiet { lappend lines "- $item" }
        }
    }
    if {[llength $unmatched]} {
        lappend lines "" "Entries without a twin:" ""
        foreach item $unmatched { lappend lines "- $item" }
    }
    if {[llength $left]} {
        lappend lines "" "Cells left out of galeak's library at $cornerName, outside the median and the histogram:" ""
        foreach item $left { lappend lines "- $item" }
    }
    lappend lines "" "## Median" ""
    if {[llength $errors] == 0} {
        if {[llength $entries]} {
            lappend lines "No matched entry has a finite error, so $cornerName has no median and no histogram."
        } elseif {[llength $none]} {
            lappend lines "No compared cell has a shipped `leakage_power` entry, so $cornerName has no median and no histogram."
        } else {
            lappend lines "No cell is compared, so $cornerName has no median and no histogram."
        }
        if {$plot ne ""} {
            lappend lines "" "The histogram `[file tail $plot]` is not drawn, as it would count no entry, and a copy left by an earlier run is removed."
        }
        return "[join $lines \n]\n"
    }
    set magnitudes {}
    set beyond 0
    foreach error $errors {
        if {[Beyond $error]} {
            lappend magnitudes [list beyond [expr {abs([Figure $error])}]]
            incr beyond
        } else {
            lappend magnitudes [expr {abs($error)}]
        }
    }
    set middle [median $magnitudes]
    set shown [format %.1f [expr {100.0 * [lindex $middle end]}]]
    if {[Beyond $middle]} {
        set shown "more than $shown"
    }
    set over "over the [expr {[llength $errors] - $beyond}] matched entries with a finite error"
    if {$beyond} {
        append over " and $beyond [expr {$beyond == 1 ? "entry" : "entries"}] under resolution"
    }
    lappend lines "The median absolute error at $cornerName is $shown %, $over."
    if {[Beyond $middle]} {
        lappend lines "" "A middle entry is under resolution, so the median is itself a bound."
    }
    lappend lines "" "## Histogram" ""
    set placed ""
    if {$beyond} {
        set placed " An entry under resolution past its bound stands in the outermost decade of its sign that any entry reaches, as its error lies further out than its figure."
    }
    lappend lines "Signed errors in decades of their size, one `#` per entry.$placed" ""
    lappend lines "| error | entries | |" "|---|---|---|"
    dict for {bin number} [histogram $errors] {
        lappend lines "| [BinLabel $bin] | $number | [string repeat # $number] |"
    }
    return "[join $lines \n]\n"
}

package provide galeak::compare 0.1
