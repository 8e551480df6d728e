source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch junctions]
set build [file join $project_root build]
set fallback_log [read_text [file join $cases_folder layout_fallback.log]]
set prefix sky130_fd_sc_hd__lpflow_

proc failure {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return [list passed $message]
    }
    list [lrange [dict get $options -errorcode] 0 2] $message
}

# the log's lines from first to last, numbered from 1
proc lines {text first last} {
    lrange [split $text "\n"] [expr {$first - 1}] [expr {$last - 1}]
}

proc spliced {text cuts} {
    set lines [split $text "\n"]
    foreach {first last replacement} $cuts {
        set lines [lreplace $lines [expr {$first - 1}] [expr {$last - 1}] {*}$replacement]
    }
    join $lines "\n"
}

# the layout run of isobufsrc_1 at ss, whose second op falls back to
# transient op on lines 101 to 108
test junctions-1.1 {a fallback fails its own op and keeps the others} -body {
    set parsed [galeak::log ops $fallback_log layout.log]
    list [dict keys [dict get $parsed failures]] [dict size [dict get $parsed blocks]] \
        [regexp {^layout.log:102: .*before line 107} [dict get $parsed failures 1]]
} -result {1 4 1}

test junctions-1.2 {the same log still fails a job as a whole} -body {
    lrange [failure galeak::log parse $fallback_log layout.log] 0 0
} -result {{GALEAK LOG FALLBACK}}

test junctions-1.3 {the fallback moved into the last op fails that op alone} -body {
    set moved [lines $fallback_log 101 108]
    set text [spliced $fallback_log [list 284 284 [concat [lines $fallback_log 284 284] $moved] 101 108 {}]]
    dict keys [dict get [galeak::log ops $text layout.log] failures]
} -result 3

test junctions-1.4 {a stepping failure that a completed method follows passes its op} -body {
    set text [spliced $fallback_log [list 104 108 {{Note: True gmin stepping completed}}]]
    dict size [dict get [galeak::log ops $text layout.log] failures]
} -result 0

test junctions-1.5 {a fallback after the last state fails the whole log} -body {
    set text [spliced $fallback_log [list 367 367 {{Note: Transient op started} {Note: Simulation executed from .control section}}]]
    lrange [failure galeak::log ops $text layout.log] 0 0
} -result {{GALEAK LOG FALLBACK}}

test junctions-1.6 {a nodeset warning fails the whole log} -body {
    set text [spliced $fallback_log [list 200 200 {{Warning: Nodeset on non-existent node x0.a_1}}]]
    lrange [failure galeak::log ops $text layout.log] 0 0
} -result {{GALEAK LOG WARNING}}

test junctions-1.7 {the line numbers of a later op count from the top of the log} -body {
    set moved [lines $fallback_log 101 108]
    set text [spliced $fallback_log [list 284 284 [concat [lines $fallback_log 284 284] $moved] 101 108 {}]]
    regexp -inline {layout.log:\d+} [dict get [galeak::log ops $text layout.log] failures 3]
} -result layout.log:278

# a description with one power pin fed by VPWR and VPB, at 1.8 V
set description {
    cell sample
    pg_pins {{name VPWR voltage 1.8} {name VPB voltage 1.8} {name VGND voltage 0} {name VNB voltage 0}}
    power {VPWR {supplies {VPWR VPB} used 1}}
}

proc row {when vpwr {vpb 0}} {
    dict create state $when I_VPWR $vpwr I_VPB $vpb I_VGND [expr {-$vpwr - $vpb}] I_VNB 0
}

proc entry {written layout} {
    lindex [galeak::junctions entries $::description [list [row A $written]] [list [row A $layout]]] 0
}

test junctions-2.1 {5.3 % above the written value is outside, 5.2 % inside} -body {
    list [dict get [entry 1e-12 1.053e-12] outside] [dict get [entry 1e-12 1.052e-12] outside]
} -result {1 0}

test junctions-2.2 {5.3 % below is outside, 4.9 % inside} -body {
    list [dict get [entry 1e-12 0.947e-12] outside] [dict get [entry 1e-12 0.951e-12] outside]
} -result {1 0}

test junctions-2.3 {near the floor 1.1e-15 A apart is outside, 0.9e-15 A inside} -body {
    list [dict get [entry 2e-15 3.1e-15] outside] [dict get [entry 2e-15 2.9e-15] outside]
} -result {1 0}

test junctions-2.4 {a current under the write floor is compared as written, 0} -body {
    set found [entry 0.9e-15 1.5e-15]
    list [dict get $found written] [dict get $found percent] [dict get $found outside]
} -result {0.0 {} 1}

test junctions-2.5 {the body pin is charged to its power pin and the sign is layout less kit} -body {
    set found [lindex [galeak::junctions entries $description [list [row A 1e-12 2e-12]] [list [row A 1e-12 1.5e-12]]] 0]
    list [dict get $found written] [format %.6g [dict get $found layout]] [format %.6g [dict get $found difference]] \
        [format %.4g [dict get $found percent]]
} -result {3e-12 2.5e-12 -5e-13 -16.67}

test junctions-2.6 {a state that failed on the layout has no entry} -body {
    llength [galeak::junctions entries $description [list [row A 1e-12] [row !A 2e-12]] [list [row !A 2e-12]]]
} -result 1

test junctions-2.7 {a layout row without a body current fails} -body {
    set bad [dict create state A I_VPWR 1e-12]
    expr {[lindex [failure galeak::junctions entries $description [list [row A 1e-12]] [list $bad]] 0] ne "passed"}
} -result 1

proc outside {cell difference} {
    dict create cell $cell difference $difference outside 1
}

test junctions-3.1 {the largest difference wins in either order} -body {
    set small [outside a 2e-13]
    set large [outside b 3e-13]
    list [dict get [galeak::junctions largest [list $small $large]] cell] \
        [dict get [galeak::junctions largest [list $large $small]] cell]
} -result {b b}

test junctions-3.2 {a larger fall beats a smaller rise in either order} -body {
    set rise [outside a 2e-13]
    set fall [outside b -3e-13]
    list [dict get [galeak::junctions largest [list $rise $fall]] cell] \
        [dict get [galeak::junctions largest [list $fall $rise]] cell]
} -result {b b}

test junctions-3.3 {an entry inside the bound is never the largest} -body {
    set inside [dict create cell a difference 4e-12 outside 0]
    set small [outside b 1e-14]
    list [dict get [galeak::junctions largest [list $inside $small]] cell] \
        [galeak::junctions largest [list $inside]] \
        [dict get [galeak::junctions summary [list $inside $small]] outside]
} -result {b {} 1}

set pending_path [file join $folder pending]
set failed_state [list [dict create cell ${prefix}isobufsrc_1 state !A&SLEEP rule FALLBACK message x relaxed measured]]

test junctions-4.1 {failed states need their corner's row} -body {
    write_text $pending_path "galeak:liberty:x/*/present  a reason\n"
    lindex [failure galeak::junctions pending $pending_path ss_n40C_1v44 $failed_state] 0
} -result {GALEAK JUNCTIONS PENDING}

test junctions-4.2 {the row stands for the failed states} -body {
    write_text $pending_path "layout:junctions:ss_n40C_1v44/failed  9 states find no DC solution\n"
    galeak::junctions pending $pending_path ss_n40C_1v44 $failed_state
} -result {}

test junctions-4.3 {a row with nothing failed under it fails} -body {
    write_text $pending_path "layout:junctions:tt_025C_1v80/failed  nothing\n"
    lindex [failure galeak::junctions pending $pending_path tt_025C_1v80 {}] 0
} -result {GALEAK JUNCTIONS PENDING}

test junctions-4.4 {a row with no reason fails} -body {
    write_text $pending_path "layout:junctions:ss_n40C_1v44/failed\n"
    lindex [failure galeak::junctions pending $pending_path ss_n40C_1v44 $failed_state] 0
} -result {GALEAK JUNCTIONS PENDING}

test junctions-4.5 {a missing pending list fails} -body {
    lindex [failure galeak::junctions pending [file join $folder nothing] ss_n40C_1v44 {}] 0
} -result {GALEAK JUNCTIONS PENDING}

set view_folder [file join $folder view]

proc saved_view {files} {
    file delete -force $::view_folder
    dict for {name text} $files {
        write_text [file join $::view_folder $name] $text
    }
    galeak::junctions view $::view_folder
}

set good_table "state,I_VGND,I_VNB,I_VPB,I_VPWR,I_inputs,P_VPWR,P_total,V_X\nA,-1e-12,0,0,1e-12,0,1.8e-12,1.8e-12,0\n"
set no_failures "state,rule,message,relaxed\n"

test junctions-5.1 {a view without an outcome fails} -body {
    lindex [failure saved_view [dict create states.csv $good_table failed.csv $no_failures]] 0
} -result {GALEAK JUNCTIONS MISSING}

test junctions-5.2 {a garbled outcome fails} -body {
    lindex [failure saved_view [dict create outcome.txt "measure\n" states.csv $good_table failed.csv $no_failures]] 0
} -result {GALEAK JUNCTIONS OUTCOME}

test junctions-5.3 {a value that is no number fails} -body {
    set table [string map {1.8e-12,1.8e-12 nan,1.8e-12} $good_table]
    lindex [failure saved_view [dict create outcome.txt "measured\n" states.csv $table failed.csv $no_failures]] 0
} -result {GALEAK JUNCTIONS TABLE}

test junctions-5.4 {a failed state without its relaxed table fails} -body {
    set failed "$no_failures!A,FALLBACK,ngspice fell back,measured\n"
    lindex [failure saved_view [dict create outcome.txt "measured\n" states.csv $good_table failed.csv $failed]] 0
} -result {GALEAK JUNCTIONS MISSING}

test junctions-5.5 {a failed extraction is read as such} -body {
    saved_view [dict create outcome.txt "unextracted\nmagic wrote no netlist\n"]
} -result {unextracted {magic wrote no netlist}}

test junctions-5.6 {a cut table fails} -body {
    set table [string range $good_table 0 end-12]
    lindex [failure saved_view [dict create outcome.txt "measured\n" states.csv $table failed.csv $no_failures]] 0
} -result {GALEAK JUNCTIONS TABLE}

# the runs of make reports
proc layout_view {corner cell} {
    galeak::junctions view [file join $::build $corner $::prefix$cell layout]
}

proc failed_states {view} {
    lmap item [dict get $view failed] {list [dict get $item state] [dict get $item rule] [dict get $item relaxed]}
}

test junctions-6.1 {isobufsrc_1 at ss: the two states that find no DC solution fail and the others are kept} -body {
    set view [layout_view ss_n40C_1v44 isobufsrc_1]
    list [failed_states $view] [lmap row [dict get $view rows] {dict get $row state}] \
        [lmap row [dict get $view relaxed] {dict get $row state}]
} -result {{{!A&SLEEP FALLBACK measured} {A&SLEEP FALLBACK measured}} {!A&!SLEEP A&!SLEEP} {!A&SLEEP A&SLEEP}}

# With vntol 1e-12 every op of the layout latch at ss falls back, and at
# the relaxed gmin D&!SLEEP_B&!Q settles to the wrong stored value.
test junctions-6.2 {the layout latch at ss loses every state, and at the relaxed gmin the level rule catches the wrong stored value} -body {
    set view [layout_view ss_n40C_1v44 inputisolatch_1]
    list [llength [dict get $view rows]] [lsort -unique [lmap item [failed_states $view] {lindex $item 1}]] \
        [lsearch -inline -index 0 [failed_states $view] D&!SLEEP_B&!Q]
} -result {0 FALLBACK {D&!SLEEP_B&!Q FALLBACK LEVEL}}

test junctions-6.3 {clkinvkapwr_4 at ss lies under the resolution on the layout, and breaks the current-sum rule at the relaxed gmin} -body {
    set view [layout_view ss_n40C_1v44 clkinvkapwr_4]
    failed_states $view
} -result {{!A RESOLUTION SUM}}

test junctions-6.4 {at tt and ff only the decaps fail} -body {
    set failed {}
    foreach corner {tt_025C_1v80 ff_100C_1v95} {
        foreach cell [galeak::kit cells [file join $project_root cells lpflow.txt]] {
            set view [galeak::junctions view [file join $build $corner $cell layout]]
            if {[llength [dict get $view failed]]} {
                lappend failed [string map [list $prefix {}] $cell]
            }
        }
    }
    lsort -unique $failed
} -result {decapkapwr_12 decapkapwr_3 decapkapwr_4 decapkapwr_6 decapkapwr_8}

test junctions-6.5 {twelve states of eight cells find no DC solution at ss outside the latch} -body {
    set count 0
    set cells {}
    foreach cell [galeak::kit cells [file join $project_root cells lpflow.txt]] {
        if {[string match *latch* $cell]} { continue }
        set view [galeak::junctions view [file join $build ss_n40C_1v44 $cell layout]]
        foreach item [dict get $view failed] {
            if {[dict get $item rule] eq "FALLBACK"} {
                incr count
                lappend cells $cell
            }
        }
    }
    list $count [llength [lsort -unique $cells]]
} -result {12 8}

# a second simulation of one entry: the flat deck of both netlists of
# isobufsrc_1 at ff in A&SLEEP, where the layout's junctions leak more
# than the default
proc flat_entry {} {
    set corner [galeak::kit corner [file join $::project_root corners] ff_100C_1v95]
    set models [dict get [galeak::kit paths sky130_fd_sc_hd ff_100C_1v95] models]
    set text [string map [list @models@ [join [galeak::kit model_section $models ff] "\n"] \
        @temp@ [dict get $corner temp] @vdd@ [dict get $corner vdd]] \
        [read_text [file join $::cases_folder isobufsrc_1_layout_flat.sp]]]
    set path [file join $::folder flat isobufsrc_1_layout_flat.sp]
    write_text $path $text
    set ::env(OMP_NUM_THREADS) 1
    set output [run_ngspice $path]
    foreach pattern {{stepping failed} {Transient op} {Timestep too small}} {
        if {[string first $pattern $output] >= 0} { error "the flat deck printed \"$pattern\"" }
    }
    set values {}
    foreach name {i(vlvpwr) i(vlvpb) i(vkvpwr) i(vkvpb)} {
        if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)$" $output - value]} {
            error "the flat deck printed no $name"
        }
        dict set values $name $value
    }
    dict create layout [expr {-[dict get $values i(vlvpwr)] - [dict get $values i(vlvpb)]}] \
        kit [expr {-[dict get $values i(vkvpwr)] - [dict get $values i(vkvpb)]}]
}

test junctions-7.1 {the A&SLEEP entry at ff against a flat deck of both netlists} -body {
    set flat [flat_entry]
    set folder_kit [file join $build ff_100C_1v95 ${prefix}isobufsrc_1]
    lassign [galeak::characterise saved $folder_kit] saved
    set rows [galeak::writer read_table [file join $folder_kit states.csv] isobufsrc_1]
    set view [galeak::junctions view [file join $folder_kit layout]]
    set found [lsearch -inline -index 1 [galeak::junctions entries $saved $rows [dict get $view rows]] A&SLEEP]
    set difference [expr {[dict get $flat layout] - [dict get $flat kit]}]
    list [expr {abs([dict get $found layout] / [dict get $flat layout] - 1) < 1e-3}] \
        [expr {abs([dict get $found written] / [dict get $flat kit] - 1) < 1e-3}] \
        [expr {abs([dict get $found difference] / $difference - 1) < 1e-2}] \
        [expr {$difference > 0}]
} -result {1 1 1 1}

test junctions-8.1 {the ss report lists the failed state and its pending row} -body {
    set text [read_text [file join $build reports ss_n40C_1v44 junctions.md]]
    list [regexp -line {^\| lpflow_isobufsrc_1 \| `!A&SLEEP` \| no DC solution \|} $text] \
        [regexp {`layout:junctions:ss_n40C_1v44/failed`} $text] \
        [regexp -line {^\| entries whose layout value lies outside the replay bound of the written value \| \d+ \|$} $text]
} -result {1 1 1}

test junctions-8.2 {the tt report has no failed state outside the decaps} -body {
    set text [read_text [file join $build reports tt_025C_1v80 junctions.md]]
    set failed [regexp -all -line -inline {^\| (\S+) \| (?:`[^`]*`|\(no input\)) \| (?:no DC solution|resolution|current sum|output level|pin agreement) \|} $text]
    lsort -unique [lmap {- cell} $failed {set cell}]
} -result {lpflow_decapkapwr_12 lpflow_decapkapwr_3 lpflow_decapkapwr_4 lpflow_decapkapwr_6 lpflow_decapkapwr_8}

cleanupTests
