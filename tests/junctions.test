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

proc unresolved_row {row} {
    dict merge [dict map {name value} $row {expr {$name eq "state" ? $value : 0}}] {note {under resolution}}
}

test junctions-2.8 {a layout state under resolution is not compared and keeps the kit's written value} -body {
    set found [galeak::junctions entries $description [list [row A 1e-12] [row !A 2e-12 1e-12]] [list [row A 1e-12] [unresolved_row [row !A 0]]]]
    lmap entry $found {dict map {name value} [dict filter $entry key state written layout outside under twin] {
        expr {$name eq "written" ? [format %.3g $value] : $value}
    }}
} -result {{state A written 1e-12 layout 1e-12 outside 0 under 0} {state !A written 3e-12 layout {} outside 0 under 1 twin measured}}

test junctions-2.9 {a kit state under resolution too is its twin's} -body {
    set found [galeak::junctions entries $description [list [unresolved_row [row A 0]]] [list [unresolved_row [row A 0]]]]
    lmap entry $found {dict filter $entry key written under twin}
} -result {{written 0.0 under 1 twin {under resolution}}}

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

test junctions-3.4 {the summary counts each state under resolution once and compares none of it} -body {
    set inside [dict create cell a state A difference 4e-12 outside 0 under 0]
    set far [outside a 2e-13]
    set first [dict create cell a state !A pin VPWR under 1 twin measured outside 0 difference {}]
    set second [dict replace $first pin KAPWR]
    set other [dict create cell b state {} under 1 twin none outside 0]
    set summary [galeak::junctions summary [list $first $inside $second $far $other]]
    list [dict get $summary compared] [dict get $summary outside] [dict get $summary under] \
        [dict get $summary largest cell]
} -result {2 1 2 a}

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

test junctions-4.6 {states under resolution are no failed states, so a corner with them alone has no row} -body {
    set cells [list [dict create cell ${prefix}decapkapwr_3 view [dict create rows {} under {{state {} pin VPB current 1.7e-17}} failed {} relaxed {}]]]
    write_text $pending_path "layout:junctions:tt_025C_1v80/failed  the decaps\n"
    set listed [lindex [failure galeak::junctions pending $pending_path tt_025C_1v80 [galeak::junctions failures $cells]] 0]
    write_text $pending_path "galeak:liberty:x/*/present  a reason\n"
    list [galeak::junctions failures $cells] $listed \
        [galeak::junctions pending $pending_path tt_025C_1v80 [galeak::junctions failures $cells]]
} -result {{} {GALEAK JUNCTIONS PENDING} {}}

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

set noted_table "state,I_VGND,I_VNB,I_VPB,I_VPWR,I_inputs,P_VPWR,P_total,V_X,note\nA,-1e-12,0,0,1e-12,0,1.8e-12,1.8e-12,0,\n!A,0,0,0,0,0,0,0,1.8,under resolution\n"
set branch_header "state,pin,branch,terminal,cut\n"
set branch_rows [dict create \
    VGND "!A,VGND,1e-18,1e-18,1e-18\n" \
    VNB "!A,VNB,-3e-17,-3e-17,-3e-17\n" \
    VPB "!A,VPB,0,0,0\n" \
    VPWR "!A,VPWR,2e-17,2e-17,2e-17\n" \
    measured "A,VPWR,1e-12,1e-12,1e-12\nA,VGND,-1e-12,-1e-12,-1e-12\n"]

# the branch table with its pins in the order given
proc branches {pins} {
    set text $::branch_header
    foreach pin $pins {
        append text [dict get $::branch_rows $pin]
    }
    return $text
}

set noted_sums "state,sum,largest,note\nA,0,1e-12,\n!A,-1e-18,2.5e-17,under resolution\n"

proc noted_view {args} {
    set files [dict create outcome.txt "measured\n" states.csv $::noted_table failed.csv $::no_failures \
        branches.csv [branches {measured VGND VNB VPB VPWR}] sums.csv $::noted_sums]
    saved_view [dict merge $files $args]
}

test junctions-5.7 {a table without the note column has no state under resolution} -body {
    set view [saved_view [dict create outcome.txt "measured\n" states.csv $good_table failed.csv $no_failures]]
    list [llength [dict get $view rows]] [dict get $view under]
} -result {1 {}}

test junctions-5.8 {a state under resolution is read with the pin of its largest branch current, in either order} -body {
    set forward [noted_view branches.csv [branches {VGND VNB VPB VPWR measured}]]
    set backward [noted_view branches.csv [branches {measured VPWR VPB VNB VGND}]]
    list [lmap row [dict get $forward rows] {dict get $row state}] [dict get $forward under] [dict get $backward under]
} -result {{A !A} {{state !A pin VNB current -3e-17 largest 2.5e-17}} {{state !A pin VNB current -3e-17 largest 2.5e-17}}}

test junctions-5.9 {a garbled note fails} -body {
    set table [string map {{under resolution} {under resolutoin}} $noted_table]
    lindex [failure noted_view states.csv $table] 0
} -result {GALEAK JUNCTIONS TABLE}

test junctions-5.10 {a note under resolution on a state with a current fails} -body {
    set table [string map {!A,0,0,0,0, !A,0,0,0,1e-18,} $noted_table]
    lindex [failure noted_view states.csv $table] 0
} -result {GALEAK JUNCTIONS TABLE}

test junctions-5.11 {a state under resolution without its branch currents fails} -body {
    set files [dict create outcome.txt "measured\n" states.csv $noted_table failed.csv $no_failures]
    list [lindex [failure saved_view $files] 0] \
        [lindex [failure noted_view branches.csv [branches measured]] 0]
} -result {{GALEAK JUNCTIONS MISSING} {GALEAK JUNCTIONS TABLE}}

test junctions-5.12 {a branch table with a garbled header fails} -body {
    lindex [failure noted_view branches.csv [string map {terminal,cut cut,terminal} [branches {measured VNB}]]] 0
} -result {GALEAK JUNCTIONS TABLE}

test junctions-5.13 {a terminal or cut sum of 1.01e-16 A fails a state under resolution, 0.99e-16 A passes} -body {
    set results {}
    foreach row {{!A,VNB,-3e-17,1.01e-16,-3e-17} {!A,VNB,-3e-17,-3e-17,-1.01e-16} {!A,VNB,-3e-17,0.99e-16,-0.99e-16}} {
        set text "$branch_header[dict get $branch_rows measured]$row\n"
        lappend results [lindex [failure noted_view branches.csv $text] 0]
    }
    set results
} -result {{GALEAK JUNCTIONS TABLE} {GALEAK JUNCTIONS TABLE} passed}

test junctions-5.15 {a state under resolution without its current sums, or with a largest source current of 1.01e-16 A, fails} -body {
    set files [dict create outcome.txt "measured\n" states.csv $noted_table failed.csv $no_failures \
        branches.csv [branches {measured VGND VNB VPB VPWR}]]
    list [lindex [failure saved_view $files] 0] \
        [lindex [failure noted_view sums.csv [string map {2.5e-17 1.01e-16} $noted_sums]] 0] \
        [lindex [failure noted_view sums.csv [string map {2.5e-17 0.99e-16} $noted_sums]] 0]
} -result {{GALEAK JUNCTIONS MISSING} {GALEAK JUNCTIONS TABLE} passed}

test junctions-5.14 {the table at the relaxed gmin is read with its note} -body {
    set failed "$no_failures!A,FALLBACK,ngspice fell back,measured\n"
    set relaxed [string map [list "A,-1e-12,0,0,1e-12,0,1.8e-12,1.8e-12,0,\n" {}] $noted_table]
    set view [saved_view [dict create outcome.txt "measured\n" states.csv $good_table failed.csv $failed relaxed.csv $relaxed]]
    lmap row [dict get $view relaxed] {dict get $row note}
} -result {{under resolution}}

# the runs of make reports
proc layout_view {corner cell} {
    galeak::junctions view [file join $::build $corner $::prefix$cell layout]
}

proc failed_states {view} {
    lmap item [dict get $view failed] {list [dict get $item state] [dict get $item rule] [dict get $item relaxed]}
}

# With one source per pin A&SLEEP found no DC solution too.
test junctions-6.1 {isobufsrc_1 at ss: the state that finds no DC solution fails and the others are kept} -body {
    set view [layout_view ss_n40C_1v44 isobufsrc_1]
    list [failed_states $view] [lmap row [dict get $view rows] {dict get $row state}] \
        [lmap row [dict get $view relaxed] {dict get $row state}]
} -result {{{!A&SLEEP FALLBACK measured}} {!A&!SLEEP A&!SLEEP A&SLEEP} !A&SLEEP}

# The case holds that every state of the layout latch at ss fails and that
# D&!SLEEP_B&!Q settles to the wrong stored value at the relaxed gmin. In
# the runs !D&!SLEEP_B&Q is measured and the relaxed D&!SLEEP_B&!Q keeps
# its stored value, and the case stands in signoff/pending.
test junctions-6.2 {the layout latch at ss loses every state, and at the relaxed gmin the level rule catches the wrong stored value} -body {
    set view [layout_view ss_n40C_1v44 inputisolatch_1]
    list [llength [dict get $view rows]] [lsort -unique [lmap item [failed_states $view] {lindex $item 1}]] \
        [lsearch -inline -index 0 [failed_states $view] D&!SLEEP_B&!Q]
} -result {0 FALLBACK {D&!SLEEP_B&!Q FALLBACK LEVEL}}

test junctions-6.3 {clkinvkapwr_4 at ss lies under the resolution on the layout and does not fail} -body {
    set view [layout_view ss_n40C_1v44 clkinvkapwr_4]
    list [failed_states $view] [lmap item [dict get $view under] {dict get $item state}]
} -result {{} !A}

test junctions-6.4 {at tt and ff no state fails, and the decaps lie under the resolution} -body {
    set failed {}
    set under {}
    foreach corner {tt_025C_1v80 ff_100C_1v95} {
        foreach cell [galeak::kit cells [file join $project_root cells lpflow.txt]] {
            set view [galeak::junctions view [file join $build $corner $cell layout]]
            if {[llength [dict get $view failed]]} {
                lappend failed [string map [list $prefix {}] $cell]
            }
            if {[llength [dict get $view under]]} {
                lappend under [string map [list $prefix {}] $cell]
            }
        }
    }
    list [lsort -unique $failed] [lsort -unique $under]
} -result {{} {decapkapwr_12 decapkapwr_3 decapkapwr_4 decapkapwr_6 decapkapwr_8}}

test junctions-6.5 {seven states of seven cells find no DC solution at ss outside the latch} -body {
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
} -result {7 7}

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

test junctions-8.2 {the tt report has no failed state and lists the decaps under resolution} -body {
    set text [read_text [file join $build reports tt_025C_1v80 junctions.md]]
    set failed [regexp -all -line -inline {^\| (\S+) \| (?:`[^`]*`|\(no input\)) \| (?:no DC solution|resolution|current sum|output level|pin agreement) \|} $text]
    set under [regexp -all -line -inline {^\| (\S+) \| (?:`[^`]*`|\(no input\)) \| \S+ \| \S+ \S+ A \| under resolution too \|$} $text]
    list [lsort -unique [lmap {- cell} $failed {set cell}]] [lsort -unique [lmap {- cell} $under {set cell}]] \
        [regexp -line {^\| states under resolution on the extraction, not counted \| 5 \|$} $text] \
        [regexp -line {^Every state of every extraction passed the job's rules\.$} $text]
} -result {{} {lpflow_decapkapwr_12 lpflow_decapkapwr_3 lpflow_decapkapwr_4 lpflow_decapkapwr_6 lpflow_decapkapwr_8} 1 1}

# the junction view of one cell run on its extraction into the scratch
# folder, once for every test below
proc scratch_view {corner cell} {
    set run [file join $::folder runs $corner $cell]
    if {![file exists [file join $run outcome.txt]]} {
        set netlist [file join $::build layout $::prefix$cell $::prefix$cell.spice]
        galeak::junctions run $::project_root sky130_fd_sc_hd $corner $::prefix$cell $netlist $run
    }
    return $run
}

# A state's row of states.csv as written, its place in the view, and
# whether every source current in the run's log lies under the resolution,
# with the largest of them
proc unresolved_state {corner cell when} {
    set run [scratch_view $corner $cell]
    set row [row_of [galeak::writer read_table [file join $run states.csv] $cell] $when]
    set view [galeak::junctions view $run]
    set log [file join $run leakage.log]
    set blocks [galeak::log parse [read_text $log] $log]
    set currents {}
    dict for {key block} $blocks {
        if {[dict get $block when] ne $when} { continue }
        dict for {name value} [dict get $block values] {
            if {[string match i(*) $name]} { lappend currents $value }
        }
    }
    if {[llength $currents] == 0} { error "$log has no source current of state $when" }
    set largest [tcl::mathfunc::max {*}[lmap value $currents {expr {abs($value)}}]]
    list [dict values [dict filter $row key I_* P_* note]] \
        [lmap item [dict get $view under] {dict get $item state}] \
        [lmap item [dict get $view failed] {dict get $item state}] \
        [expr {$largest < 1e-16}] [format %.3g $largest]
}

test junctions-9.1 {clkinvkapwr_4 !A on its extraction at ss is written as 0 under resolution, every source current under 1e-16 A} -body {
    unresolved_state ss_n40C_1v44 clkinvkapwr_4 !A
} -result {{0 0 0 0 0 0 0 0 0 {under resolution}} !A {} 1 1.73e-17}

test junctions-9.2 {bleeder_1 !SHORT on its extraction at ss is written as 0 under resolution, every source current under 1e-16 A} -body {
    unresolved_state ss_n40C_1v44 bleeder_1 !SHORT
} -result {{0 0 0 0 0 0 0 {under resolution}} !SHORT {} 1 1.66e-18}

# the two views beside the kit-netlist jobs of make reports
proc scratch_cells {corner names} {
    lmap cell $names {
        set folder_kit [file join $::build $corner $::prefix$cell]
        lassign [galeak::characterise saved $folder_kit] saved
        set view [galeak::junctions view [scratch_view $corner $cell]]
        set rows [galeak::writer read_table [file join $folder_kit states.csv] $::prefix$cell]
        dict create cell $::prefix$cell view $view description $saved \
            entries [galeak::junctions entries $saved $rows [dict get $view rows]]
    }
}

test junctions-9.3 {the ss report of the two cells lists both states under resolution, their written values uncompared, and counts neither} -body {
    set cells [scratch_cells ss_n40C_1v44 {clkinvkapwr_4 bleeder_1}]
    set text [galeak::junctions report ss_n40C_1v44 1.44 $cells "a test"]
    list [regexp -line {^\| lpflow_clkinvkapwr_4 \| `!A` \| \S+ \| \S+ \S+ A \| written KAPWR \S+ A, VPWR 0 A, left uncompared \|$} $text] \
        [regexp -line {^\| lpflow_bleeder_1 \| `!SHORT` \| \S+ \| \S+ \S+ A \| written VPWR \S+ A, left uncompared \|$} $text] \
        [regexp -all -line {^\| lpflow_\S+ \| `(?:!A|!SHORT)` \| (?:KAPWR|VPWR) \|} $text] \
        [regexp -all -line {^\| lpflow_\S+ \| `(?:A|SHORT)` \| (?:KAPWR|VPWR) \|} $text] \
        [regexp -line {^\| entries compared \| 3 \|$} $text] \
        [regexp -line {^\| states under resolution on the extraction, not counted \| 2 \|$} $text] \
        [regexp -line {^\| states that fail on the extraction, not counted \| 0 \|$} $text] \
        [llength [galeak::junctions failures $cells]]
} -result {1 1 0 3 1 1 1 0}

# a hand-made cell of the sample description, named with the kit prefix
proc hand_cell {view kit} {
    dict create cell ${::prefix}sample view $view description $::description \
        entries [galeak::junctions entries $::description $kit [dict get $view rows]]
}

test junctions-10.1 {a report of a hand-made view lists its state under resolution apart and leaves it out of the counts} -body {
    set view [noted_view]
    set text [galeak::junctions report tt_025C_1v80 1.8 [list [hand_cell $view [list [row A 1.2e-12] [row !A 2e-12]]]] "a test"]
    list [regexp -line {^\| lpflow_sample \| `!A` \| 2.5e-17 \| VNB -3e-17 A \| written VPWR 2e-12 A, left uncompared \|$} $text] \
        [regexp -all -line {^\| lpflow_sample \| `[^`]*` \| VPWR \|} $text] \
        [regexp -line {^\| lpflow_sample \| `A` \| VPWR \| 1.2e-12 \| 1e-12 \| -2e-13 \| -16.7 \| yes \|$} $text] \
        [regexp -line {^\| entries compared \| 1 \|$} $text] \
        [regexp -line {^\| entries whose layout value lies outside the replay bound of the written value \| 1 \|$} $text] \
        [regexp -line {^\| states under resolution on the extraction, not counted \| 1 \|$} $text] \
        [regexp -line {^\| states that fail on the extraction, not counted \| 0 \|$} $text] \
        [regexp -line {^Every state of every extraction passed the job's rules\.$} $text]
} -result {1 1 1 1 1 1 1 1}

test junctions-10.2 {a kit state under resolution too, and a cell left out of the library, are listed and counted} -body {
    set view [noted_view]
    set twin [hand_cell $view [list [row A 1.2e-12] [unresolved_row [row !A 0]]]]
    set left [dict create cell ${prefix}other view $view description $description left "left out of the library: a reason"]
    set text [galeak::junctions report tt_025C_1v80 1.8 [list $twin $left] "a test"]
    list [regexp -line {^\| lpflow_sample \| `!A` \| 2.5e-17 \| VNB -3e-17 A \| under resolution too \|$} $text] \
        [regexp -line {^\| lpflow_other \| `!A` \| 2.5e-17 \| VNB -3e-17 A \| no written value \|$} $text] \
        [regexp -line {^\| entries compared \| 1 \|$} $text] \
        [regexp -line {^\| states under resolution on the extraction, not counted \| 2 \|$} $text]
} -result {1 1 1 1}

test junctions-10.3 {a report without a state under resolution says so} -body {
    set view [saved_view [dict create outcome.txt "measured\n" states.csv $good_table failed.csv $no_failures]]
    set text [galeak::junctions report tt_025C_1v80 1.8 [list [hand_cell $view [list [row A 1e-12]]]] "a test"]
    list [regexp -line {^No state of any extraction lies under the resolution of 1e-16 A\.$} $text] \
        [regexp -line {^\| states under resolution on the extraction, not counted \| 0 \|$} $text]
} -result {1 1}

test junctions-10.4 {a failed state that lies under resolution at the relaxed gmin is shown so} -body {
    set failed "$no_failures!A,FALLBACK,ngspice fell back,measured\n"
    set relaxed [string map [list "A,-1e-12,0,0,1e-12,0,1.8e-12,1.8e-12,0,\n" {}] $noted_table]
    set view [saved_view [dict create outcome.txt "measured\n" states.csv $good_table failed.csv $failed relaxed.csv $relaxed]]
    set text [galeak::junctions report tt_025C_1v80 1.8 [list [hand_cell $view [list [row A 1e-12] [row !A 2e-12]]]] "a test"]
    list [regexp -line {^\| lpflow_sample \| `!A` \| no DC solution \| ngspice fell back \| under resolution \|$} $text] \
        [regexp -line {^\| states under resolution on the extraction, not counted \| 0 \|$} $text] \
        [regexp -line {^\| states that fail on the extraction, not counted \| 1 \|$} $text]
} -result {1 1 1}

test junctions-10.5 {a twin that is neither measured, under resolution nor none fails the report} -body {
    set view [noted_view]
    set cell [hand_cell $view [list [row A 1.2e-12] [row !A 2e-12]]]
    dict set cell entries [lmap entry [dict get $cell entries] {
        expr {[dict get $entry under] ? [dict replace $entry twin measure] : $entry}
    }]
    lindex [failure galeak::junctions report tt_025C_1v80 1.8 [list $cell] "a test"] 0
} -result {GALEAK JUNCTIONS TWIN}

cleanupTests
