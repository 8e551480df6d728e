source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch replay_steps]
set first_library [file join $cases_folder replay_first.lib]
set corner tt_025C_1v80
set paths [galeak::kit paths sky130_fd_sc_hd $corner]
set process [dict get [galeak::kit corner [file join $project_root corners] $corner] process]

# the replay of the six cells of cells/first.txt, its rows by cell
proc replayed_first {} {
    if {![info exists ::first_rows]} {
        set result [galeak::replay run $::project_root $::first_library \
            [dict create kit sky130_fd_sc_hd build [file join $::folder first] output [file join $::folder first.md]]]
        if {[llength [dict get $result misses]]} {
            error "the replay of $::first_library missed: [join [dict get $result misses] {; }]"
        }
        set ::first_rows {}
        foreach row [dict get $result rows] {
            dict lappend ::first_rows [dict get $row cell] $row
        }
    }
    return $::first_rows
}

# The decks tests/cases/replay_multi_CELL.sp, and the latch's write deck,
# were written by the landed replay of commit c2933e1 from
# replay_first.lib. That code solved one .op holding one instance per
# state. Their model lines and the paths of the kit's files are
# placeholders, filled here.
proc landed_deck {name target} {
    set lines [galeak::replay model_lines [dict get $::paths models] $::process]
    write_text $target [string map [list @models@ [join $lines "\n"] @netlist@ [dict get $::paths spice] \
        @model_file@ [dict get $::paths models]] [read_text [file join $::cases_folder $name]]]
}

# the cell of replay_first.lib with its devices, as the replay reads it
proc first_cell {name} {
    set library [galeak::liberty read $::first_library]
    set cell [galeak::replay library_cell $library [galeak::liberty find_group $library cell $name]]
    dict set cell devices [galeak::replay devices [dict get $::paths spice] $name]
    return $cell
}

# Each state's drawn currents from the landed deck of a cell, held to the
# replay's own rules. The landed code numbered the instances in the order
# of the states.
proc landed_drawn {name} {
    regsub {^sky130_fd_sc_hd__lpflow_} $name {} short
    set run [file join $::folder landed $short]
    landed_deck replay_multi_$short.sp [file join $run replay.sp]
    run_ngspice [file join $run replay.sp] -o [file join $run replay.log]
    set text [read_text [file join $run replay.log]]
    galeak::replay check_log $text [file join $run replay.log]
    set printed {}
    foreach {- vector value} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)\s*$} $text] {
        dict set printed [string tolower $vector] $value
    }
    set cell [first_cell $name]
    set ports [galeak::replay port_order [dict get $::paths spice] $name]
    set result {}
    set index 0
    dict for {when state} [galeak::replay states $cell] {
        incr index
        set checked [galeak::replay check_results $cell $ports $index [dict merge $state [dict create when $when]] $printed]
        dict set result $when [dict get $checked drawn]
    }
    return $result
}

# entries of the one-instance replay within the bound of the landed
# deck's power, and all entries; the largest relative difference is printed
proc against_landed {name} {
    set cell [first_cell $name]
    set drawn [landed_drawn $name]
    set agreed 0
    set rows [dict get [replayed_first] $name]
    set largest 0.0
    foreach row $rows {
        set landed [galeak::replay entry_power $cell [dict get $row pin] [dict get $drawn [dict get $row when]]]
        set replayed [dict get $row replayed]
        set agree 1
        foreach term [galeak::bound terms $landed $replayed [dict get $row voltage]] {
            if {![dict get $term agree]} { set agree 0 }
        }
        incr agreed $agree
        set largest [expr {max($largest, [relative $landed $replayed])}]
    }
    puts "replay_steps-1 $name: largest relative difference [format %.3g $largest] from the landed deck"
    list $agreed [llength $rows]
}

# the entries of each cell in replay_first.lib
set entries {isobufsrc_1 4 isobufsrc_8 4 inputiso0p_1 4 inputiso1n_1 4 inputisolatch_1 6 clkinvkapwr_4 4}
set number 0
foreach name $first_cells {
    incr number
    set count [dict get $entries [regsub {^sky130_fd_sc_hd__lpflow_} $name {}]]
    test replay_steps-1.$number "$name at tt: each of its $count entries replayed on one instance per .op is within the replay bound of the landed multi-instance deck" -body {
        against_landed $name
    } -result [list $count $count]
}

# Run with the kit's spinit, the write deck ends 1.93e-6 V away from the
# landed preset of xs2.a_381_47#, and the case stands in signoff/pending.
test replay_steps-1.7 {the landed latch deck's presets are the last point of its committed write deck} -body {
    set run [file join $folder landed write]
    landed_deck replay_multi_inputisolatch_1_write.sp [file join $run write.sp]
    run_ngspice [file join $run write.sp] -o [file join $run write.log]
    galeak::replay check_log [read_text [file join $run write.log]] write.log
    set last [galeak::replay read_raw [file join $run write.raw]]
    set presets [regexp -all -inline -line {^\.nodeset v\((\S+)\)=(\S+)$} [read_text [file join $cases_folder replay_multi_inputisolatch_1.sp]]]
    set apart 0
    foreach {- node value} $presets {
        if {![dict exists $last $node] || abs([dict get $last $node] - $value) > 1e-6} { incr apart }
    }
    list [expr {[llength $presets] / 3}] $apart
} -result {36 0}

# A job at a corner of design review finding 31, written to a library of
# its one cell and replayed. Returns the replay's result and the cell's
# replay folder.
proc corner_replay {corner cell} {
    set build [scratch replay_steps_$corner]
    run_job $build $cell [dict create corner $corner folder [file join $build $corner $cell]]
    write_text [file join $build cells.txt] "$cell\n"
    write_text [file join $build pending] ""
    lassign [run_galeak $::env(PDK_ROOT) liberty $corner -cells [file join $build cells.txt] -build $build \
        -output [file join $build one.lib] -pending [file join $build pending]] status line
    if {$status != 0} {
        error "bin/galeak liberty failed: $line"
    }
    set result [galeak::replay run $::project_root [file join $build one.lib] \
        [dict create kit sky130_fd_sc_hd build $build output [file join $build replay.md]]]
    list $result [file join $build replay $corner $cell]
}

# every line of the logs in a folder where a DC method failed or ngspice fell back
proc failed_steps {folder} {
    set lines {}
    foreach log [lsort [glob -directory $folder *.log]] {
        foreach line [split [read_text $log] "\n"] {
            if {[regexp {stepping failed|Transient op|Timestep too small} $line]} {
                lappend lines "[file tail $log]: $line"
            }
        }
    }
    return $lines
}

# each row's output level against the level its state gives, in units of VDD
proc shown_levels {result vdd} {
    lmap row [dict get $result rows] {
        dict map {output value} [dict get $row levels] {expr {round($value / $vdd)}}
    }
}

test replay_steps-2.1 {isobufsrc_16 at ff_n40C_1v56 replays with no stepping failure, each state at its level, within the bound of the job} -body {
    lassign [corner_replay ff_n40C_1v56 sky130_fd_sc_hd__lpflow_isobufsrc_16] result cell_folder
    foreach row [dict get $result rows] {
        puts "replay_steps-2.1 [dict get $row when]: replayed [format %.6g [dict get $row replayed]] W against the job's [format %.6g [dict get $row written]] W"
    }
    list [dict get $result summary] [failed_steps $cell_folder] [lmap row [dict get $result rows] {dict get $row when}] [shown_levels $result 1.56]
} -result {{4 of 4 entries pass, 0 cells did not run} {} {!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP} {{X 0} {X 0} {X 1} {X 0}}}

test replay_steps-2.2 {the latch's !D&!SLEEP_B&!Q at ff_n40C_1v76 replays with no stepping failure, Q at its stored 0, within the bound of the job} -body {
    lassign [corner_replay ff_n40C_1v76 sky130_fd_sc_hd__lpflow_inputisolatch_1] result cell_folder
    set row [lindex [lmap row [dict get $result rows] {
        expr {[dict get $row when] eq "!D&!SLEEP_B&!Q" ? $row : [continue]}
    }] 0]
    puts "replay_steps-2.2 !D&!SLEEP_B&!Q: replayed [format %.6g [dict get $row replayed]] W against the job's [format %.6g [dict get $row written]] W, Q at [format %.4g [dict get $row levels Q]] V"
    list [dict get $row when] [dict get $row kind] [expr {round([dict get $row levels Q] / 1.76)}] [dict get $row pass] \
        [failed_steps $cell_folder] [dict get $result summary]
} -result {!D&!SLEEP_B&!Q held 0 1 {} {6 of 6 entries pass, 0 cells did not run}}

test replay_steps-3.1 {a combinational cell is one instance stepped by alter, an .op and its prints per state, with no write} -body {
    replayed_first
    set cell_folder [file join $folder first replay $corner sky130_fd_sc_hd__lpflow_isobufsrc_1]
    set deck [read_text [file join $cell_folder replay.sp]]
    list [llength [regexp -all -inline -line {^xs\S* } $deck]] [llength [regexp -all -inline -line {^op$} $deck]] \
        [regexp -all -inline -line {^alter .*$} $deck] [regexp -all -inline -line {^echo .*$} $deck] \
        [lsort [lmap path [glob -directory $cell_folder *] {file tail $path}]]
} -result {1 4 {{alter v1_a dc=0} {alter v1_sleep dc=1.8} {alter v1_a dc=1.8} {alter v1_sleep dc=0} {alter v1_a dc=1.8} {alter v1_sleep dc=1.8}} {{echo "galeak replay state 1 !A&!SLEEP"} {echo "galeak replay state 2 !A&SLEEP"} {echo "galeak replay state 3 A&!SLEEP"} {echo "galeak replay state 4 A&SLEEP"}} {bodies.sp replay.log replay.sp}}

test replay_steps-3.2 {the latch steps its transparent states, and each held state has its own Gear write and its own preset .op on one instance} -body {
    replayed_first
    set cell_folder [file join $folder first replay $corner sky130_fd_sc_hd__lpflow_inputisolatch_1]
    set stepped [read_text [file join $cell_folder replay.sp]]
    set held {}
    foreach number {1 2 3 4} {
        set write [read_text [file join $cell_folder write_$number.sp]]
        set deck [read_text [file join $cell_folder held_$number.sp]]
        lappend held [list [llength [regexp -all -inline -line {^xs\S* } $write]] [regexp -line {^\.options .* method=gear$} $write] \
            [llength [regexp -all -inline -line {^xs\S* } $deck]] [llength [regexp -all -inline -line {^op$} $deck]] \
            [llength [regexp -all -inline -line {^\.nodeset } $deck]] [regexp -inline -line {^echo .*$} $deck]]
    }
    list [regexp -all -inline -line {^echo .*$} $stepped] $held
} -result {{{echo "galeak replay state 1 !D&SLEEP_B"} {echo "galeak replay state 2 D&SLEEP_B"}} {{1 1 1 1 9 {{echo "galeak replay state 1 !D&!SLEEP_B&!Q"}}} {1 1 1 1 9 {{echo "galeak replay state 1 !D&!SLEEP_B&Q"}}} {1 1 1 1 9 {{echo "galeak replay state 1 D&!SLEEP_B&!Q"}}} {1 1 1 1 9 {{echo "galeak replay state 1 D&!SLEEP_B&Q"}}}}}

test replay_steps-3.3 {every deck of the replay sets vntol to 1e-12} -body {
    replayed_first
    # bodies.sp holds the cell's subcircuit, not a deck
    set decks [lsearch -all -inline -not [glob -directory [file join $folder first replay $corner sky130_fd_sc_hd__lpflow_inputisolatch_1] *.sp] */bodies.sp]
    lsort -unique [lmap deck [concat [file join $project_root decks replay.sp] $decks] {
        regexp -line {^\.options .*\mvntol=1e-12\M} [read_text $deck]
    }]
} -result 1

# The stepped log of isobufsrc_1 with a stepping failure and perhaps a
# completion put after the Doing analysis line of the ops named.
proc stepped_log {failure completion} {
    replayed_first
    set lines [split [read_text [file join $::folder first replay $::corner sky130_fd_sc_hd__lpflow_isobufsrc_1 replay.log]] "\n"]
    set result {}
    set op 0
    foreach line $lines {
        lappend result $line
        if {[string match {Doing analysis at *} $line]} {
            incr op
            if {$op == $failure} { lappend result "Warning: Dynamic gmin stepping failed" }
            if {$op == $completion} { lappend result "Note: True gmin stepping completed" }
        }
    }
    if {[catch {galeak::replay check_log [join $result "\n"] replay.log} message]} {
        return [regsub {^replay\.log:\d+: } $message {}]
    }
    return passes
}

test replay_steps-3.4 {each op of the stepped log is judged apart: a failure is forgiven only by a completion in its own op} -body {
    list [stepped_log 1 0] [stepped_log 1 2] [stepped_log 1 1] [stepped_log 3 3] [stepped_log 3 2]
} -match glob -result {{Warning: Dynamic gmin stepping failed, and no DC method completed before its results were printed at line *} {Warning: Dynamic gmin stepping failed, and no DC method completed before its results were printed at line *} passes passes {Warning: Dynamic gmin stepping failed, and no DC method completed before its results were printed at line *}}

test replay_steps-4.1 {a cell with no input replays its one state, under the resolution, and its written 0 passes} -body {
    set result [galeak::replay run $project_root [file join $cases_folder replay_decap.lib] \
        [dict create kit sky130_fd_sc_hd build [file join $folder decap] output [file join $folder decap.md]]]
    set deck [read_text [file join $folder decap replay $corner sky130_fd_sc_hd__lpflow_decapkapwr_3 replay.sp]]
    list [regexp -all -inline -line {^(?:op|alter .*|echo .*)$} $deck] [dict get $result summary] [dict get $result misses]
} -result {{op {echo "galeak replay state 1"}} {2 of 2 entries pass, 0 cells did not run} {}}

cleanupTests
