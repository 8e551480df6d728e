source [file join [file dirname [file normalize [info script]]] common.tcl]

set pairs [file join $cases_folder pairing]

proc case_job {name {cell {}}} {
    if {$cell eq ""} { set cell $name }
    galeak::pairing job [file join $::pairs $name] $cell
}

proc case_rows {{voltage 1.8}} {
    dict get [galeak::pairing corner [case_job hd] [case_job hdll] [case_job unstressed] $voltage] rows
}

proc row_at {rows state} {
    foreach row $rows {
        if {[dict get $row state] eq $state} { return $row }
    }
    error "no state $state"
}

test pairing-1.1 {an hdll cell pairs with the hd lpflow cell of the same suffix} -body {
    list [galeak::pairing twin sky130_fd_sc_hdll__isobufsrc_16] \
        [catch {galeak::pairing twin sky130_fd_sc_hd__lpflow_isobufsrc_16} message] $message
} -result {sky130_fd_sc_hd__lpflow_isobufsrc_16 1 {"sky130_fd_sc_hd__lpflow_isobufsrc_16" is not a sky130_fd_sc_hdll cell}}

test pairing-1.2 {the ratio of A&SLEEP from the two state tables, by hand} -body {
    # P_total of A&SLEEP is 3.0e-13 W in hdll/states.csv, 4.0e-13 W in hd/states.csv
    # and 4.0e-13 W in unstressed/states.csv
    set row [row_at [case_rows] A&SLEEP]
    list [expr {[dict get $row ratio] == 3.0e-13 / 4.0e-13}] [expr {[dict get $row unstressed_ratio] == 4.0e-13 / 4.0e-13}] \
        [dict get $row hd] [dict get $row hdll] [dict get $row unstressed]
} -result {1 1 4.0e-13 3.0e-13 4.0e-13}

test pairing-1.3 {states spelled in another order pair by the values they give their inputs} -body {
    set rows [dict get [galeak::pairing corner [case_job hd] [case_job spelled] [case_job unstressed] 1.8] rows]
    set row [row_at $rows !A&SLEEP]
    list [llength $rows] [dict get $row hdll] [dict get $row unstressed]
} -result {4 2.5e-13 1.5e-13}

test pairing-1.4 {the library that leaks less, in both orders} -body {
    list [galeak::pairing less 4e-13 3e-13 1.8] [galeak::pairing less 3e-13 4e-13 1.8]
} -result {hdll hd}

test pairing-1.5 {values 4.9 % apart tie and 5.1 % apart do not, in both orders} -body {
    list [galeak::pairing less 1e-12 0.951e-12 1.8] [galeak::pairing less 1e-12 0.949e-12 1.8] \
        [galeak::pairing less 0.951e-12 1e-12 1.8] [galeak::pairing less 0.949e-12 1e-12 1.8]
} -result {tie hdll tie hd}

test pairing-1.6 {each state's choice with stress and without} -body {
    lmap row [case_rows] {list [dict get $row state] [dict get $row less] [dict get $row unstressed_less]}
} -result {{!A&!SLEEP hdll hdll} {!A&SLEEP hd hdll} {A&!SLEEP hdll hdll} {A&SLEEP hdll tie}}

test pairing-1.7 {the worst state and the mean can choose different libraries, either way} -body {
    # worst: hd 5.0 against hdll 4.0 pW; mean: hd (0.5 + 5.0) / 2 = 2.75 against hdll (2.0 + 4.0) / 2 = 3.0 pW
    set rows [list [dict create hd 0.5e-12 hdll 2.0e-12 unstressed 2.0e-12] [dict create hd 5.0e-12 hdll 4.0e-12 unstressed 4.0e-12]]
    set one [galeak::pairing choice $rows 1.8]
    # the same with the libraries exchanged
    set swapped [lmap row $rows {dict create hd [dict get $row hdll] hdll [dict get $row hd] unstressed [dict get $row hd]}]
    set two [galeak::pairing choice $swapped 1.8]
    list [dict get $one worst less] [dict get $one mean less] [expr {[dict get $one mean hd] == (0.5e-12 + 5.0e-12) / 2}] \
        [dict get $two worst less] [dict get $two mean less]
} -result {hdll hd 1 hd hdll}

test pairing-1.8 {a zero or garbled value has no ratio} -body {
    list [catch {galeak::pairing ratio 1e-12 0} one] $one [catch {galeak::pairing ratio abc 1e-12} two] $two
} -result {1 {an hd value of 0 gives no ratio} 1 {"abc" is not a finite number}}

test pairing-2.1 {a pair whose states differ fails} -body {
    galeak::pairing corner [case_job hd] [case_job missing_state] [case_job unstressed] 1.8
} -returnCodes error -result {hd and missing_state do not pair: A&SLEEP only in hd}

test pairing-2.2 {a pair whose inputs differ fails} -body {
    galeak::pairing corner [case_job hd] [case_job other_inputs] [case_job unstressed] 1.8
} -returnCodes error -result {hd has the inputs A, SLEEP and other_inputs has A, SLEEP_B, so the two do not pair}

test pairing-2.3 {a job that says measured but has no table fails} -body {
    case_job no_table
} -returnCodes error -match glob -result {*/pairing/no_table/outcome.txt says measured, but */pairing/no_table has no states.csv}

test pairing-2.4 {a job folder without an outcome fails} -body {
    case_job nothing_here
} -returnCodes error -match glob -result {*/pairing/nothing_here has no outcome.txt (its job failed or did not run)}

test pairing-2.5 {a garbled state and a table without P_total fail} -body {
    list [catch {galeak::pairing corner [case_job hd] [case_job garbled_state] [case_job unstressed] 1.8} one] $one \
        [catch {case_job no_total} two] [string match {*/no_total/states.csv has no P_total column} $two]
} -result {1 {garbled_state: state "!A|SLEEP" is not a conjunction of inputs} 1 1}

test pairing-2.6 {a refused job is stated with its reason and gives no rows} -body {
    set found [galeak::pairing corner [case_job hd] [case_job refused] [case_job unstressed] 1.44]
    dict get $found
} -result {refused {{refused {state A&SLEEP: made-up reason for the pairing tests}}}}

# a report of one made-up pair, at one corner or two
proc case_report {corners} {
    set pair [dict create hd sky130_fd_sc_hd__lpflow_isobufsrc_1 hdll sky130_fd_sc_hdll__isobufsrc_1 \
        hd_area 6.256 hdll_area 6.256 area_ratio 1.0 corners {}]
    set voltages {}
    foreach {name hdll} $corners {
        dict set voltages $name 1.8
        dict set pair corners $name [galeak::pairing corner [case_job hd] [case_job $hdll] [case_job unstressed] 1.8]
    }
    galeak::pairing report [list $pair] $voltages [lindex $corners end-1] "make pairing (bin/galeak pairing)"
}

test pairing-3.1 {the report opens with its generated line and heading, and lists where stress changes the choice} -body {
    set text [case_report {tt_025C_1v80 hdll}]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] \
        [regexp -line {^\| isobufsrc_1 \| `A&SLEEP` \| 0\.4 \| 0\.3 \| 0\.4 \| 0\.75 \| 1 \| hdll \(without stress tie\) \|$} $text] \
        [regexp -line {^\| tt_025C_1v80 \| isobufsrc_1 \| `!A&SLEEP` \| hd \| hdll \|$} $text] \
        [regexp -line {^- lpflow_isobufsrc_1 and isobufsrc_1: use hdll, which leaks less at tt_025C_1v80 by the worst state \(0\.3 against 0\.4 pW\) and by the mean over states \(0\.235 against 0\.285 pW\) at an area ratio of 1\. This rests on the hdll netlist with sa, sb and sd as the kit draws them and the hd netlist without them\. The hdll netlist without them gives a tie by the worst state and hdll by the mean\.$} $text] \
        [regexp -line {^No job was refused\.$} $text]
} -result {{Generated by galeak; do not edit. Remake with `make pairing (bin/galeak pairing)`.} {# hd and hdll isolation cells} 1 1 1 1}

test pairing-3.2 {a refused job is named in the report and its corner has no choice} -body {
    set text [case_report {tt_025C_1v80 hdll ss_n40C_1v44 refused}]
    list [regexp -line {^- refused at ss_n40C_1v44: state A&SLEEP: made-up reason for the pairing tests$} $text] \
        [regexp -line {^\| isobufsrc_1 \| \| \| \| \| \| \| refused, see below \|$} $text] \
        [regexp -line {^- lpflow_isobufsrc_1 and isobufsrc_1: no choice at ss_n40C_1v44, since a job was refused there\.$} $text]
} -result {1 1 1}

# jobs of one real pair whose tables are the cases, at the three corners
proc case_build {folder hdll} {
    foreach corner {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44} {
        foreach {build name cell} [list build hd sky130_fd_sc_hd__lpflow_isobufsrc_1 build $hdll sky130_fd_sc_hdll__isobufsrc_1 \
                unstressed unstressed sky130_fd_sc_hdll__isobufsrc_1] {
            set job [file join $folder $build $corner $cell]
            file mkdir $job
            foreach file [glob -directory [file join $::pairs $name] *] {
                file copy -force $file $job
            }
        }
    }
    write_text [file join $folder cells.txt] "sky130_fd_sc_hdll__isobufsrc_1\n"
}

set folder [scratch pairing]

test pairing-4.1 {the command writes the report with the kit's areas and the cold corner's choice} -body {
    case_build $folder hdll
    set output [file join $folder hd_hdll.md]
    set result [run_galeak $env(PDK_ROOT) pairing -cells [file join $folder cells.txt] -build [file join $folder build] \
        -unstressed [file join $folder unstressed] -output $output]
    set text [read_text $output]
    list $result [regexp -line {^\| lpflow_isobufsrc_1 \| isobufsrc_1 \| 6\.256 \| 6\.256 \| 1 \|$} $text] \
        [regexp -line {^- lpflow_isobufsrc_1 and isobufsrc_1: use hdll, which leaks less at ss_n40C_1v44 } $text] \
        [llength [regexp -all -inline -line {^## States at } $text]]
} -match glob -result {{0 */pairing/hd_hdll.md} 1 1 3}

test pairing-4.2 {the command fails on a pair whose states differ and leaves no report} -body {
    set other [file join $folder other]
    case_build $other missing_state
    set output [file join $other hd_hdll.md]
    list {*}[run_galeak $env(PDK_ROOT) pairing -cells [file join $other cells.txt] -build [file join $other build] \
        -unstressed [file join $other unstressed] -output $output] [file exists $output]
} -result {1 {galeak: sky130_fd_sc_hd__lpflow_isobufsrc_1 and sky130_fd_sc_hdll__isobufsrc_1 do not pair: A&SLEEP only in sky130_fd_sc_hd__lpflow_isobufsrc_1} 0}

# The ratio that design review finding 21 names, from the built report of
# make pairing and the two jobs' state tables of make lib and make hdll.
test pairing-5.1 {isobufsrc_16 A&SLEEP at ff in the built report is hdll over hd from the two state tables} -body {
    set report [read_text [file join $project_root build reports hd_hdll.md]]
    set section [string range $report [string first "## States at ff_100C_1v95" $report] end]
    regexp -line {^\| isobufsrc_16 \| `A&SLEEP` \| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \|} $section - hd hdll unstressed ratio
    set totals {}
    foreach cell {sky130_fd_sc_hd__lpflow_isobufsrc_16 sky130_fd_sc_hdll__isobufsrc_16} {
        foreach line [split [read_text [file join $project_root build ff_100C_1v95 $cell states.csv]] "\n"] {
            set fields [split $line ,]
            if {[lindex $fields 0] eq "A&SLEEP"} {
                # P_total is the eighth column of both tables
                lappend totals [lindex $fields 7]
            }
        }
    }
    lassign $totals hd_total hdll_total
    list [format %.3g [expr {$hdll_total / $hd_total}]] [string trim $ratio] \
        [format %.4g [expr {$hd_total * 1e12}]] [string trim $hd]
} -result {0.208 0.208 7397 7397}

cleanupTests
