source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit sky130_fd_sc_hdll
set corner ff_100C_1v95
set cell sky130_fd_sc_hdll__isobufsrc_16
set paths [galeak::kit paths $kit $corner]
set cdl [dict get $paths cdl]
set states {!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP}
set supplies {VGND VNB VPB VPWR}
set folder [scratch conversion]
set hdll_cells [lsearch -all -inline -not [split [read_text [file join $project_root cells hdll.txt]] "\n"] {}]
set garbled [file join $cases_folder hdll_garbled.cdl]

# The hand deck's model lines must be those of the kit's section ff. The
# kit's include paths are relative to the model file's folder, so the
# copy that runs has them made absolute here.
proc hand_deck {} {
    set models [dict get $::paths models]
    set text [read_text $models]
    if {![regexp {\n\.lib ff\n(.*?)\n\.endl} $text - section]} {
        error "$models has no section ff"
    }
    set wanted [lmap line [split $section "\n"] {
        expr {[regexp {^\.(param|include) } $line] ? [string trim $line] : [continue]}
    }]
    set deck [read_text [file join $::cases_folder hdll_isobufsrc_16.sp]]
    set given [lmap line [split $deck "\n"] {
        expr {[regexp {^\.(param|include) } $line] ? [string trim $line] : [continue]}
    }]
    if {$given ne $wanted} {
        error "the hand deck's model lines are not those of section ff of $models"
    }
    set directory [file dirname $models]
    set copy [file join $::folder hand hdll_isobufsrc_16.sp]
    write_text $copy [regsub -all -line {^\.include (\S+)$} $deck ".include $directory/\\1"]
    return $copy
}

# The current each supply draws in each state of the hand deck, positive
# out of the supply, as a dict of state and pin.
proc hand_currents {} {
    if {[info exists ::hand]} { return $::hand }
    set deck [hand_deck]
    set log [file join [file dirname $deck] hand.log]
    run_ngspice $deck -o $log
    set text [read_text $log]
    if {[regexp -line {.*(stepping failed|Transient op|Timestep too small|rror).*} $text line]} {
        error "$log: $line"
    }
    set state {}
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^state (\S+)\s*$} $line - state]} { continue }
        if {[regexp {^i\(v(\w+)\) = (\S+)\s*$} $line - pin value]} {
            dict set result $state [string toupper $pin] [expr {-$value}]
        }
    }
    foreach state $::states {
        foreach pin $::supplies {
            if {![dict exists $result $state $pin] || ![string is double -strict [dict get $result $state $pin]]} {
                error "$log gives no current of $pin in state $state"
            }
        }
    }
    set ::hand $result
    return $result
}

# each supply's current against the hand deck's, relative to the hand
# value, and the largest of them, which the run prints
proc against_hand {label state currents} {
    set hand [dict get [hand_currents] $state]
    set largest {0.0 {}}
    set result {}
    foreach pin $::supplies {
        set difference [expr {abs([dict get $currents $pin] - [dict get $hand $pin]) / abs([dict get $hand $pin])}]
        if {$difference > [lindex $largest 0]} { set largest [list $difference $pin] }
        dict set result $pin [expr {$difference <= 1e-3}]
    }
    puts "$label $state: largest relative difference [format %.3g [lindex $largest 0]] at [lindex $largest 1]"
    return $result
}

# the characterisation's job of the cell at ff, its rows keyed by state
proc job_rows {} {
    if {![info exists ::job]} {
        set table [galeak::characterise job $::project_root $::kit $::corner $::cell [dict create build $::folder]]
        set ::job {}
        foreach row [galeak::writer read_table $table $::cell] {
            dict set ::job [dict get $row state] $row
        }
    }
    return $::job
}

set index 0
foreach state $states {
    incr index
    test conversion-1.$index "the characterisation of $cell at ff in state $state is within 0.1 % of the hand deck on every supply" -body {
        set row [dict get [job_rows] $state]
        against_hand conversion-1 $state [dict create VGND [dict get $row I_VGND] VNB [dict get $row I_VNB] \
            VPB [dict get $row I_VPB] VPWR [dict get $row I_VPWR]]
    } -result {VGND 1 VNB 1 VPB 1 VPWR 1}
}

# The replay of a one-cell library written from the job above, run with
# the replay's own converter and deck; its rows keyed by state.
proc replay_rows {} {
    if {![info exists ::replayed]} {
        job_rows
        set cells [file join $::folder one.txt]
        set pending [file join $::folder pending]
        set library [file join $::folder one.lib]
        write_text $cells "$::cell\n"
        write_text $pending ""
        lassign [run_galeak $::env(PDK_ROOT) liberty $::corner -kit $::kit -cells $cells -build $::folder \
            -output $library -pending $pending] status line
        if {$status != 0} {
            error "bin/galeak liberty failed: $line"
        }
        set result [galeak::replay run $::project_root $library \
            [dict create kit $::kit build $::folder output [file join $::folder one.md]]]
        write_text [file join $::folder one.md] [dict get $result text]
        set ::replayed {}
        foreach row [dict get $result rows] {
            dict set ::replayed [dict get $row when] $row
        }
    }
    return $::replayed
}

set index 0
foreach state $states {
    incr index
    test conversion-2.$index "the replay of the converted $cell at ff in state $state is within 0.1 % of the hand deck on every supply" -body {
        against_hand conversion-2 $state [dict get [replay_rows] $state branches]
    } -result {VGND 1 VNB 1 VPB 1 VPWR 1}
}

test conversion-2.5 {the replay ran from the body copy of its own converted netlist, which names the CDL it came from} -body {
    replay_rows
    set replay_folder [file join $folder replay $corner $cell]
    set netlist [file normalize [file join $replay_folder netlist.sp]]
    list [lindex [split [read_text $netlist] "\n"] 0] \
        [regexp -line "^\\.include [string map {. \\.} [file join $replay_folder bodies.sp]]\$" [read_text [file join $replay_folder replay.sp]]] \
        [string match "* from $netlist, *" [read_text [file join $replay_folder bodies.sp]]] \
        [regexp {The kit ships its netlist as CDL only, so the replay converted the subcircuit of its one cell from `sky130_fd_sc_hdll\.cdl` with its own code} \
            [read_text [file join $folder one.md]]]
} -result [list "* $cell converted by galeak replay from $cdl" 1 1 1]

# The device count and the summed w times m times mult of each model, read
# from the text of a subcircuit; a card in the CDL begins with M and one
# in the converted netlist with X.
proc device_sums {text cell} {
    regsub -all {\n\+} $text " " text
    set lines [split $text "\n"]
    set first [lsearch -regexp $lines "(?i)^\\.subckt $cell "]
    set last [lsearch -regexp -start $first $lines {(?i)^\.ends}]
    if {$first < 0 || $last < 0} {
        error "no subcircuit $cell"
    }
    set sums {}
    foreach line [lrange $lines $first+1 $last-1] {
        if {![regexp -nocase {^[mx]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $line - model parameters]} { continue }
        regsub {^sky130_fd_pr__} $model {} model
        foreach key {m w mult} {
            if {![regexp "(?:^|\\s)$key=(\\S+)" $parameters - $key]} {
                error "$cell: no $key in \"$line\""
            }
        }
        if {![dict exists $sums "$model count"]} {
            dict set sums "$model count" 0
            dict set sums "$model width" 0
        }
        dict incr sums "$model count"
        dict set sums "$model width" [format %.6g [expr {[dict get $sums "$model width"] + $w * $m * $mult}]]
    }
    return [lsort -stride 2 $sums]
}

test conversion-3.1 {each of the nine hdll cells keeps its device count and its summed w times m times mult per model} -body {
    set text [read_text $cdl]
    set differing [lmap name $hdll_cells {
        set before [device_sums $text $name]
        set after [device_sums [galeak::replay converted $cdl $name] $name]
        expr {$before eq $after && [llength $before] ? [continue] : "$name: $before against $after"}
    }]
    list [llength $hdll_cells] $differing
} -result {9 {}}

test conversion-3.2 {a converted card keeps the CDL's numbers as written and drops topography, area and perim} -body {
    lrange [split [galeak::replay converted $cdl $cell] "\n"] 0 1
} -result [list ".subckt $cell A SLEEP VGND VNB VPB VPWR X" \
    "XMMP0 VPWR Ab sndPA VPB sky130_fd_pr__pfet_01v8_hvt m=16 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28"]

test conversion-3.3 {continuation lines are joined, *.PININFO is skipped and spaces around = are read} -body {
    galeak::replay converted $garbled replay_good
} -result {.subckt replay_good A SLEEP VGND VNB VPB VPWR X
XMMP0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMN0 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=3
.ends replay_good
}

proc garbled_card {name} {
    if {[catch {galeak::replay converted $::garbled $name} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] [string map [list $::garbled FILE] $message]]
    }
    return converted
}

test conversion-3.4 {a card with three nodes or five before its model fails, naming the file, cell and card} -body {
    list [garbled_card replay_missing_node] [garbled_card replay_extra_node] [garbled_card replay_node_after]
} -result {{{GALEAK REPLAY CDL} {FILE: replay_missing_node: card "MMN0 X A VGND nfet_01v8 m=1 w=0.65 l=0.15 mult=1" has 4 names before its parameters, not four nodes and a model}} {{GALEAK REPLAY CDL} {FILE: replay_extra_node: card "MMN0 X A VGND VNB VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1" has 6 names before its parameters, not four nodes and a model}} {{GALEAK REPLAY CDL} {FILE: replay_node_after: card "MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 VNB" has "VNB" after its parameters}}}

test conversion-3.5 {a value that is not a plain number fails, a unit too} -body {
    list [garbled_card replay_bad_width] [garbled_card replay_unit_width]
} -result {{{GALEAK REPLAY CDL} {FILE: replay_bad_width: card "MMN0 X A VGND VNB nfet_01v8 m=1 w=abc l=0.15 mult=1" has w "abc", which is not a number}} {{GALEAK REPLAY CDL} {FILE: replay_unit_width: card "MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65u l=0.15 mult=1" has w "0.65u", which is not a number}}}

test conversion-3.6 {an unknown parameter, a parameter given twice and a card without l fail} -body {
    list [garbled_card replay_unknown_parameter] [garbled_card replay_twice] [garbled_card replay_no_length]
} -result {{{GALEAK REPLAY CDL} {FILE: replay_unknown_parameter: card "MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 nf=2" has parameter nf, which the replay does not convert}} {{GALEAK REPLAY CDL} {FILE: replay_twice: card "MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 w=0.42" gives w twice}} {{GALEAK REPLAY CDL} {FILE: replay_no_length: card "MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 mult=1" has no l}}}

test conversion-3.7 {a resistor card, a subcircuit instance and an M card of a resistor model fail} -body {
    list [garbled_card replay_resistor] [garbled_card replay_instance] [garbled_card replay_model]
} -result {{{GALEAK REPLAY CDL} {FILE: replay_resistor: card "RR0 A X 1000" is not a MOSFET}} {{GALEAK REPLAY CDL} {FILE: replay_instance: card "XI0 A X VGND VNB sky130_fd_sc_hdll__inv_1" is not a MOSFET}} {{GALEAK REPLAY CDL} {FILE: replay_model: card "MR0 A X VGND VNB res_generic_po w=0.35 l=1.0" has model res_generic_po, neither an nfet nor a pfet}}}

test conversion-3.8 {a CDL without the subcircuit, one without .ENDS and a missing CDL file fail} -body {
    list [garbled_card nocell] [garbled_card replay_unended] \
        [catch {galeak::replay converted [file join $folder nofile.cdl] $cell} message] [string match {CDL netlist "*nofile.cdl" is missing or unreadable} $message]
} -result {{{GALEAK REPLAY NETLIST} {FILE has no subcircuit nocell}} {{GALEAK REPLAY NETLIST} {FILE: subcircuit replay_unended has no .ends}} 1 1}

test conversion-3.9 {the replay calls no netlist proc of the characterisation's kit code} -body {
    lsort -unique [regexp -all -inline {galeak::kit \w+} [read_text [file join $project_root lib galeak replay.tcl]]]
} -result {{galeak::kit corner} {galeak::kit paths}}

# The nine jobs at ff into a scratch build, written to a library and
# replayed by bin/galeak, about 11 s on this machine.
test conversion-4.1 {bin/galeak replay passes every entry of a library of the nine hdll cells and says it converted them} -body {
    set build [scratch conversion_library]
    foreach name $hdll_cells {
        galeak::characterise job $project_root $kit $corner $name [dict create build $build]
    }
    write_text [file join $build pending] ""
    set library [file join $build hdll.lib]
    set report [file join $build replay.md]
    set written [run_galeak $env(PDK_ROOT) liberty $corner -kit $kit -cells [file join $project_root cells hdll.txt] \
        -build $build -output $library -pending [file join $build pending]]
    set replayed [run_galeak $env(PDK_ROOT) replay $library -kit $kit -build $build -output $report]
    list [lindex $written 0] $replayed \
        [regexp {converted the subcircuit of each of its 9 cells from `sky130_fd_sc_hdll\.cdl` with its own code} [read_text $report]]
} -result [list 0 [list 0 "[file join $project_root build tests conversion_library replay.md]: 36 of 36 entries pass, 0 cells did not run"] 1]

cleanupTests
