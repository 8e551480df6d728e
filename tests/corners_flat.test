source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch corners_flat]
set kit sky130_fd_sc_hd
set model_file [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set kit_netlist [file join $env(PDK_ROOT) sky130A libs.ref $kit spice $kit.spice]
set build [file join $project_root build]
set isobufsrc_1 ${kit}__lpflow_isobufsrc_1
set tap_1 ${kit}__lpflow_lsbuf_lh_isowell_tap_1
# The written value is the job's cut sum of device terminal currents, the
# flat figure a source current. For the LOWLVPWR entries of
# lsbuf_lh_isowell_tap_1 at ss_n40C_1v28 the two lie 1.25e-3 apart at A
# and 1.31e-3 at !A, over this limit, and both cases stand in
# signoff/pending.
set limit 1e-3

proc kit_liberty {corner} {
    file join $::env(PDK_ROOT) sky130A libs.ref $::kit lib ${::kit}__$corner.lib
}

proc written_library {corner} {
    file join $::build lib $corner ${::kit}__${corner}_galeak.lib
}

# every voltage_map entry of a Liberty text and its nom_temperature, read
# with this file's own code
proc levels {text source} {
    set result {}
    foreach {- name voltage} [regexp -all -inline {voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([^\s,)]+)\s*\)} $text] {
        if {![finite $voltage]} {
            error "$source: voltage_map of $name is \"$voltage\""
        }
        dict set result $name $voltage
    }
    if {[dict size $result] == 0} {
        error "$source has no voltage_map"
    }
    if {![regexp {nom_temperature\s*:\s*([^\s;]+)\s*;} $text - temperature] || ![finite $temperature]} {
        error "$source has no nom_temperature"
    }
    dict set result temperature $temperature
    return $result
}

# The deck's .temp and each source on a pg pin against the kit's Liberty.
# A source is named v and its node, and a node that is no pg pin of the
# cell is an input.
proc deck_levels {deck corner pg_pins} {
    set kit [levels [read_text [kit_liberty $corner]] [kit_liberty $corner]]
    set problems {}
    set temperatures [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $deck]
    if {[llength $temperatures] != 2} {
        lappend problems "the deck has [expr {[llength $temperatures] / 2}] .temp lines"
    } elseif {[lindex $temperatures 1] != [dict get $kit temperature]} {
        lappend problems "the deck is at [lindex $temperatures 1] C, the corner at [dict get $kit temperature] C"
    }
    foreach pin $pg_pins {
        set node [string tolower $pin]
        if {![regexp -line "^v$node $node 0 dc (\\S+)\\s*\$" $deck - voltage]} {
            lappend problems "the deck has no source on $pin"
        } elseif {![dict exists $kit $pin]} {
            lappend problems "the kit's voltage_map has no $pin"
        } elseif {![finite $voltage] || $voltage != [dict get $kit $pin]} {
            lappend problems "$pin is at $voltage V, the voltage_map at [dict get $kit $pin] V"
        }
    }
    return $problems
}

proc deck_text {name corner} {
    set process [dict get [galeak::kit corner [file join $::project_root corners] $corner] process]
    fill [read_text [file join $::cases_folder $name.sp]] [list @models@ [join [section $::model_file $process] "\n"]]
}

# A flat deck of tests/cases filled with its corner's model lines and run
# in its own folder. Returns the log that ngspice wrote.
proc flat_run {name corner} {
    set run [file join $::folder $name]
    set path [file join $run $name.sp]
    set log [file join $run $name.log]
    write_text $path [deck_text $name $corner]
    file delete -force $log
    set ::env(OMP_NUM_THREADS) 1
    run_ngspice $path -o $log
    solved $log
}

# Piped, ngspice's stdout and stderr interleave out of order, so a run is
# judged from the log that ngspice wrote itself, by the job's log rules.
proc solved {log} {
    set text [read_text $log]
    galeak::log converged $text $log
    return $text
}

# a copy of a flat log with lines put into its op, before its results
proc flat_copy {text name lines} {
    set all [split $text "\n"]
    set results [lsearch -glob $all {No. of Data Rows*}]
    if {$results < 0} {
        error "the flat log has no results"
    }
    set path [file join $::folder copies $name]
    write_text $path [join [linsert $all $results {*}$lines] "\n"]
    return $path
}

# the lines of a real op that fell back to transient op
proc fallback_lines {} {
    set lines [split [read_text [file join $::cases_folder transient_op.log]] "\n"]
    set first [lsearch -exact $lines {Note: Starting dynamic gmin stepping}]
    set last [lsearch -exact $lines {Note: Transient op finished successfully}]
    if {$first < 0 || $last < $first} {
        error "transient_op.log holds no op that fell back to transient op"
    }
    lrange $lines $first $last
}

proc printed {output name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)$" $output - value]} {
        error "the flat deck printed no $name"
    }
    if {![finite $value]} {
        error "the flat deck printed $name = $value"
    }
    return $value
}

# The power that a pin draws through its sources, whose ngspice currents
# flow into them. The writer charges a power pin with its n-well, so VPWR
# takes the VPB source too.
proc drawn {output sources voltage} {
    set current 0.0
    foreach source $sources {
        set current [expr {$current - [printed $output "i($source)"]}]
    }
    expr {$current * $voltage}
}

proc agrees {value reference} {
    if {![finite $value] || ![finite $reference]} {
        error "\"$value\" against \"$reference\" is not a pair of numbers"
    }
    expr {[relative $value $reference] <= $::limit}
}

# a written library with one group of a cell changed, under the scratch folder
proc edited {corner cell pattern replacement name} {
    set text [read_text [written_library $corner]]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0 || ![regsub -start $start $pattern $text $replacement text]} {
        error "no $pattern in $cell"
    }
    set path [file join $::folder edited $name.lib]
    write_text $path $text
    return $path
}

# the devices of a subcircuit as lists of name, four nets, model, width
# and length in um, with names and nets in lower case
proc devices {lines} {
    set result {}
    foreach line $lines {
        set sizes {}
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} { continue }
        set device [lrange $words 0 5]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([wl])=([0-9.e+-]+)(u?)$} $word - key number micro]} {
                error "device [lindex $words 0] has a parameter $word"
            }
            dict set sizes $key [expr {$micro eq "u" ? $number * 1e-6 : $number}]
        }
        lappend device [format %.4f [dict get $sizes w]] [format %.4f [dict get $sizes l]]
        lappend result $device
    }
    lsort -index 0 -dictionary $result
}

proc kit_devices {cell} {
    set lines {}
    set inside 0
    foreach line [split [read_text $::kit_netlist] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [devices $lines]
        }
        if {$inside} { lappend lines $line }
    }
    error "$::kit_netlist has no subcircuit $cell"
}

proc flat_devices {name} {
    devices [lmap line [split [read_text [file join $::cases_folder $name.sp]] "\n"] {
        expr {[regexp {^x\d+ } $line] ? $line : [continue]}
    }]
}

# the solver options and model lines of a deck, to set beside the job's
proc setup {text} {
    set options {}
    foreach line [regexp -all -inline -line {^\.options .*$} $text] {
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set options $key $value
        }
    }
    set kept {}
    foreach key {gmin abstol reltol vntol} {
        if {![dict exists $options $key]} {
            error "the deck sets no $key"
        }
        dict set kept $key [dict get $options $key]
    }
    set models [lmap line [split $text "\n"] {
        expr {[regexp {^\.(param|include) } $line] && ![string match *$::kit.spice $line] && ![string match */bodies.sp $line] ? [string trim $line] : [continue]}
    }]
    list $kept $models
}

proc job_deck {corner cell} {
    read_text [file join $::build $corner $cell leakage.sp]
}

set isobufsrc_deck isobufsrc_1_tt_100C_1v80_flat
set tap_deck lsbuf_lh_isowell_tap_1_ss_n40C_1v28_flat
set isobufsrc_log [flat_run $isobufsrc_deck tt_100C_1v80]
set tap_log [flat_run $tap_deck ss_n40C_1v28]

test corners_flat-1.1 {the flat deck of isobufsrc_1 at tt_100C_1v80 holds the kit's six devices} -body {
    set flat [flat_devices $isobufsrc_deck]
    list [llength $flat] [expr {$flat eq [kit_devices $isobufsrc_1]}]
} -result {6 1}

test corners_flat-1.2 {the flat deck of isobufsrc_1 sits at the temperature and supplies of the kit's Liberty at tt_100C_1v80} -body {
    deck_levels [read_text [file join $cases_folder $isobufsrc_deck.sp]] tt_100C_1v80 {VPWR VPB VGND VNB}
} -result {}

test corners_flat-1.3 {the flat deck of isobufsrc_1 sets the job's gmin, abstol, reltol and vntol and loads the job's model lines at tt_100C_1v80} -body {
    set flat [setup [deck_text $isobufsrc_deck tt_100C_1v80]]
    set job [setup [job_deck tt_100C_1v80 $isobufsrc_1]]
    list [lindex $flat 0] [expr {[llength [lindex $flat 1]] > 0 && [lindex $flat 1] eq [lindex $job 1]}] \
        [expr {[lindex $flat 0] eq [lindex $job 0]}]
} -result {{gmin 1e-18 abstol 1e-16 reltol 1e-6 vntol 1e-12} 1 1}

test corners_flat-1.4 {the flat deck of isobufsrc_1 is in state A&!SLEEP, with X at VPWR} -body {
    expr {abs([printed $isobufsrc_log v(x)] - 1.8) < 0.1 * 1.8}
} -result 1

test corners_flat-1.5 {isobufsrc_1 at tt_100C_1v80: the written VPWR entry of A&!SLEEP equals the flat deck within 1e-3} -body {
    set flat [drawn $isobufsrc_log {vvpwr vvpb} 1.8]
    set written [written_entry [written_library tt_100C_1v80] $isobufsrc_1 VPWR A&!SLEEP]
    list [format %.6g $written] [format %.6g $flat] [format %.3g [relative $written $flat]] [agrees $written $flat]
} -match glob -result {* * * 1}

test corners_flat-1.6 {the check fails the flat value doubled or halved, and the written VPWR entries of isobufsrc_1's other three states} -body {
    set flat [drawn $isobufsrc_log {vvpwr vvpb} 1.8]
    set result [list [agrees [expr {2 * $flat}] $flat] [agrees [expr {0.5 * $flat}] $flat]]
    foreach when {!A&!SLEEP !A&SLEEP A&SLEEP} {
        lappend result [agrees [written_entry [written_library tt_100C_1v80] $isobufsrc_1 VPWR $when] $flat]
    }
    set result
} -result {0 0 0 0 0}

test corners_flat-2.1 {the flat deck of lsbuf_lh_isowell_tap_1 at ss_n40C_1v28 holds the kit's sixteen devices} -body {
    set flat [flat_devices $tap_deck]
    list [llength $flat] [expr {$flat eq [kit_devices $tap_1]}]
} -result {16 1}

test corners_flat-2.2 {the flat deck of lsbuf_lh_isowell_tap_1 sits at the temperature and supplies of the kit's Liberty at ss_n40C_1v28} -body {
    deck_levels [read_text [file join $cases_folder $tap_deck.sp]] ss_n40C_1v28 {LOWLVPWR VPWR VPB VGND}
} -result {}

test corners_flat-2.3 {the flat deck of lsbuf_lh_isowell_tap_1 sets the job's gmin, abstol, reltol and vntol and loads the job's model lines at ss_n40C_1v28} -body {
    set flat [setup [deck_text $tap_deck ss_n40C_1v28]]
    set job [setup [job_deck ss_n40C_1v28 $tap_1]]
    list [lindex $flat 0] [expr {[llength [lindex $flat 1]] > 0 && [lindex $flat 1] eq [lindex $job 1]}] \
        [expr {[lindex $flat 0] eq [lindex $job 0]}]
} -result {{gmin 1e-18 abstol 1e-16 reltol 1e-6 vntol 1e-12} 1 1}

test corners_flat-2.4 {the flat deck of lsbuf_lh_isowell_tap_1 is in state A, with A at LOWLVPWR and X at VPWR} -body {
    list [expr {abs([printed $tap_log v(x)] - 1.28) < 0.1 * 1.28}] [regexp -line {^va a 0 dc 1\.28$} [read_text [file join $cases_folder $tap_deck.sp]]]
} -result {1 1}

test corners_flat-2.5 {lsbuf_lh_isowell_tap_1 at ss_n40C_1v28: the written LOWLVPWR entry of A equals the flat deck within 1e-3} -body {
    set flat [drawn $tap_log vlowlvpwr 1.28]
    set written [written_entry [written_library ss_n40C_1v28] $tap_1 LOWLVPWR A]
    list [format %.6g $written] [format %.6g $flat] [format %.3g [relative $written $flat]] [agrees $written $flat]
} -match glob -result {* * * 1}

test corners_flat-2.6 {the check fails the flat value doubled or halved, and the written LOWLVPWR entry of !A} -body {
    set flat [drawn $tap_log vlowlvpwr 1.28]
    list [agrees [expr {2 * $flat}] $flat] [agrees [expr {0.5 * $flat}] $flat] \
        [agrees [written_entry [written_library ss_n40C_1v28] $tap_1 LOWLVPWR !A] $flat]
} -result {0 0 0}

# The same deck with A low. The written entry is the cut sum around the
# pin, and at ss its difference from the source current is near 1e-17 A,
# about 1e-3 of the entry. This case is a listed miss in signoff/pending.
test corners_flat-2.7 {lsbuf_lh_isowell_tap_1 at ss_n40C_1v28: the written LOWLVPWR entry of !A equals the flat deck with A low within 1e-3} -body {
    set name ${tap_deck}_low
    set run [file join $folder $name]
    set text [deck_text $tap_deck ss_n40C_1v28]
    if {![regsub -line {^va a 0 dc 1\.28$} $text {va a 0 dc 0} text]} {
        error "no source of A at 1.28 V in $tap_deck"
    }
    write_text [file join $run $name.sp] $text
    file delete -force [file join $run $name.log]
    set env(OMP_NUM_THREADS) 1
    run_ngspice [file join $run $name.sp] -o [file join $run $name.log]
    set log [solved [file join $run $name.log]]
    set flat [drawn $log vlowlvpwr 1.28]
    set written [written_entry [written_library ss_n40C_1v28] $tap_1 LOWLVPWR !A]
    list [expr {[printed $log v(x)] < 0.1 * 1.28}] [format %.6g $written] [format %.6g $flat] [format %.3g [relative $written $flat]] [agrees $written $flat]
} -match glob -result {1 * * * 1}

test corners_flat-3.1 {a value just past 1e-3 of the reference fails and one just inside passes, in both orders} -body {
    list [agrees 1.0011 1.0] [agrees 1.0 1.0011] [agrees 1.0009 1.0] [agrees 1.0 1.0009]
} -result {0 0 1 1}

test corners_flat-3.2 {a flat run that printed no VPB current fails} -body {
    drawn [regsub -line {^i\(vvpb\) = .*$} $isobufsrc_log {}] {vvpwr vvpb} 1.8
} -returnCodes error -result {the flat deck printed no i(vvpb)}

test corners_flat-3.3 {a flat run that printed a garbled LOWLVPWR current fails} -body {
    drawn [regsub -line {^(i\(vlowlvpwr\) = ).*$} $tap_log {\1nan}] vlowlvpwr 1.28
} -returnCodes error -result {the flat deck printed i(vlowlvpwr) = nan}

test corners_flat-3.4 {a flat run that fell back to transient op fails} -body {
    solved [flat_copy $tap_log fallback.log [fallback_lines]]
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -match glob -result {*/fallback.log:*: ngspice fell back ("Warning: Dynamic gmin stepping failed") and no stepping method completed before line * ("Note: Transient op started")}

test corners_flat-3.5 {a flat run that wrote no log fails} -body {
    solved [file join $folder copies nothing.log]
} -returnCodes error -match glob -result {couldn't open "*/nothing.log": no such file or directory}

test corners_flat-3.6 {a missing library fails and names its path} -body {
    written_entry [file join $folder nolibrary.lib] $isobufsrc_1 VPWR A&!SLEEP
} -returnCodes error -match glob -result {Liberty file "*/nolibrary.lib" is missing or unreadable}

test corners_flat-3.7 {a library without the VPWR group of A&!SLEEP fails} -body {
    set path [edited tt_100C_1v80 $isobufsrc_1 {"VPWR";(\s+when : "A&!SLEEP";)} {"VGND";\1} no_group]
    written_entry $path $isobufsrc_1 VPWR A&!SLEEP
} -returnCodes error -result "$isobufsrc_1 has 0 VPWR groups at A&!SLEEP"

test corners_flat-3.8 {a library whose LOWLVPWR value of A is garbled fails} -body {
    set path [edited ss_n40C_1v28 $tap_1 {("LOWLVPWR";\s+when : "A";\s+value : )[^;]+;} {\1"0.026x";} garbled]
    written_entry $path $tap_1 LOWLVPWR A
} -returnCodes error -result "$tap_1: a leakage_power value is \"0.026x\""

test corners_flat-3.9 {a deck at another temperature, with a supply off the voltage map, or without a source on a pin is reported} -body {
    set deck [read_text [file join $cases_folder $tap_deck.sp]]
    list [deck_levels [string map {".temp -40" ".temp 25"} $deck] ss_n40C_1v28 VPWR] \
        [deck_levels [string map {"vvpwr vpwr 0 dc 1.28" "vvpwr vpwr 0 dc 1.44"} $deck] ss_n40C_1v28 VPWR] \
        [deck_levels $deck ss_n40C_1v28 VNB]
} -result {{{the deck is at 25 C, the corner at -40.000000000 C}} {{VPWR is at 1.44 V, the voltage_map at 1.2800000000 V}} {{the deck has no source on VNB}}}

test corners_flat-3.10 {a deck without its model lines leaves a placeholder, which fails} -body {
    fill [read_text [file join $cases_folder $tap_deck.sp]] {}
} -returnCodes error -result {placeholder @models@ has no value}

test corners_flat-3.11 {a deck that sets no vntol fails} -body {
    setup [string map {" vntol=1e-12" ""} [read_text [file join $cases_folder $tap_deck.sp]]]
} -returnCodes error -result {the deck sets no vntol}

# A scratch build at ss_n40C_1v28 with one refused and one measured job,
# each copied from the real build, and bin/galeak liberty run on it under
# the configuration of the 13 other corners. Every job of the real build
# is measured since the body sources, so the test writes the refusal of
# clkinvkapwr_16 itself and takes its state table away.
set refused ${kit}__lpflow_clkinvkapwr_16
set measured ${kit}__lpflow_clkinvkapwr_4
set scratch_build [file join $folder refused build]
set scratch_cells [file join $folder refused cells.txt]
foreach cell [list $refused $measured] {
    file mkdir [file join $scratch_build ss_n40C_1v28]
    if {[file isdirectory [file join $build ss_n40C_1v28 $cell]]} {
        file copy [file join $build ss_n40C_1v28 $cell] [file join $scratch_build ss_n40C_1v28 $cell]
    }
}
write_text [file join $scratch_build ss_n40C_1v28 $refused outcome.txt] "refused\nstate !A: a refusal written by the test\n"
file delete [file join $scratch_build ss_n40C_1v28 $refused states.csv]
write_text $scratch_cells "$refused\n$measured\n"

proc liberty_with {name rows} {
    set pending [file join $::folder refused $name.pending]
    set output [file join $::folder refused $name.lib]
    write_text $pending $rows
    file delete -force $output
    set result [run_galeak $::env(PDK_ROOT) liberty ss_n40C_1v28 -cells $::scratch_cells -build $::scratch_build \
        -pending $pending -name galeak_corners -output $output]
    lappend result [file exists $output]
}

set other "plan:corners:hd  another row\ngaleak_corners:liberty:${kit}__lpflow_decapkapwr_3/*/present  no input and one state\n"

test corners_flat-4.1 {the scratch build holds clkinvkapwr_16 refused by the test and the measured clkinvkapwr_4 at ss_n40C_1v28} -body {
    list [lindex [galeak::characterise outcome [file join $scratch_build ss_n40C_1v28 $refused]] 0] \
        [lindex [galeak::characterise outcome [file join $scratch_build ss_n40C_1v28 $measured]] 0]
} -result {refused measured}

test corners_flat-4.2 {a refused cell with no galeak_corners row fails the library and names the cell, the corner and the row} -body {
    liberty_with none $other
} -match glob -result [list 1 "galeak: $refused is left out at ss_n40C_1v28 but stands in no pending row galeak_corners:liberty:$refused/ss_n40C_1v28/present (its job: *)" 0]

test corners_flat-4.3 {a row under the first corners' configuration galeak only still fails} -body {
    liberty_with wrong_name "${other}galeak:liberty:$refused/ss_n40C_1v28/present  its currents do not sum to zero\n"
} -match glob -result [list 1 "galeak: $refused is left out at ss_n40C_1v28 but stands in no pending row galeak_corners:liberty:$refused/ss_n40C_1v28/present (its job: *)" 0]

test corners_flat-4.4 {a galeak_corners row for another corner still fails} -body {
    liberty_with wrong_corner "${other}galeak_corners:liberty:$refused/ss_n40C_1v44/present  its currents do not sum to zero\n"
} -match glob -result [list 1 "galeak: $refused is left out at ss_n40C_1v28 but stands in no pending row galeak_corners:liberty:$refused/ss_n40C_1v28/present (its job: *)" 0]

test corners_flat-4.5 {with the galeak_corners row of its corner the library is written, without the refused cell} -body {
    set result [liberty_with right "${other}galeak_corners:liberty:$refused/ss_n40C_1v28/present  its currents do not sum to zero\n"]
    set library [galeak::liberty read [file join $folder refused right.lib]]
    list {*}[lreplace $result 1 1 [file tail [lindex $result 1]]] [lmap cell [galeak::liberty groups $library cell] {lindex $cell 1 0}]
} -result [list 0 right.lib 1 $measured]

test corners_flat-4.6 {a galeak_corners row for every corner also lets the library be written} -body {
    liberty_with every "${other}galeak_corners:liberty:$refused/*/present  its currents do not sum to zero\n"
} -match glob -result {0 */every.lib 1}

test corners_flat-4.7 {the right row without a reason fails} -body {
    liberty_with no_reason "${other}galeak_corners:liberty:$refused/ss_n40C_1v28/present\n"
} -match glob -result [list 1 "galeak: */no_reason.pending: row for $refused at ss_n40C_1v28 gives no reason" 0]

test corners_flat-4.8 {a galeak_corners row for the measured cell fails} -body {
    liberty_with measured_row "${other}galeak_corners:liberty:$refused/ss_n40C_1v28/present  its currents do not sum to zero\ngaleak_corners:liberty:$measured/ss_n40C_1v28/present  no reason to stand here\n"
} -result [list 1 "galeak: $measured is measured at ss_n40C_1v28 but still stands in the pending row galeak_corners:liberty:$measured/ss_n40C_1v28/present" 0]

test corners_flat-4.9 {a missing pending file fails} -body {
    set output [file join $folder refused missing.lib]
    list {*}[run_galeak $env(PDK_ROOT) liberty ss_n40C_1v28 -cells $scratch_cells -build $scratch_build \
        -pending [file join $folder refused nothing.pending] -name galeak_corners -output $output] [file exists $output]
} -match glob -result {1 {galeak: pending list "*/nothing.pending" is missing or unreadable} 0}

test corners_flat-4.10 {a refused outcome that gives no reason fails, even with its row} -body {
    set job [file join $folder refused garbled_build ss_n40C_1v28]
    file mkdir $job
    file copy -force [file join $scratch_build ss_n40C_1v28 $measured] $job
    write_text [file join $job $refused outcome.txt] "refused\n"
    set output [file join $folder refused garbled.lib]
    set pending [file join $folder refused garbled.pending]
    write_text $pending "galeak_corners:liberty:$refused/ss_n40C_1v28/present  its currents do not sum to zero\n"
    list {*}[run_galeak $env(PDK_ROOT) liberty ss_n40C_1v28 -cells $scratch_cells -build [file dirname $job] \
        -pending $pending -name galeak_corners -output $output] [file exists $output]
} -match glob -result {1 {galeak: */outcome.txt is neither "measured" nor "refused" with a reason} 0}

cleanupTests
