source [file join [file dirname [file normalize [info script]]] common.tcl]

set measured_library [galeak::liberty read [file join $cases_folder findings.lib]]
set shipped_library [galeak::liberty read [file join $cases_folder shipped.lib]]

proc states_of {library name} {
    galeak::findings states $library [galeak::liberty find_group $library cell $name]
}

proc rows {} {
    set cell [galeak::liberty find_group $::shipped_library cell two_pins]
    galeak::compare match [galeak::compare universe $cell] [states_of $::shipped_library two_pins] \
        [states_of $::measured_library two_pins]
}

proc summary {rows} {
    lmap row $rows {
        list [dict get $row shipped] [dict get $row measured] [dict get $row status]
    }
}

test compare-1.1 {a when written in another order matches its twin} -body {
    set row [lindex [rows] 0]
    list [dict get $row shipped] [dict get $row measured] [dict get $row error] [dict get $row status]
} -result {!B&A A&!B 0.0 agrees}

test compare-1.2 {shipped and measured states without a twin are listed, not dropped} -body {
    summary [rows]
} -result {{!B&A A&!B agrees} {!A !A disagrees} {A {} unmatched} {{} A&B unshipped}}

test compare-1.3 {a shipped cell that galeak did not measure keeps every entry as unmatched} -body {
    set cell [galeak::liberty find_group $shipped_library cell two_pins]
    summary [galeak::compare match [galeak::compare universe $cell] [states_of $shipped_library two_pins] {}]
} -result {{!B&A {} unmatched} {!A {} unmatched} {A {} unmatched}}

test compare-1.4 {the kit's latch entry naming Q matches galeak's transparent state without it} -body {
    set paths [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80]
    set name sky130_fd_sc_hd__lpflow_inputisolatch_1
    set library [galeak::liberty read [dict get $paths liberty] [list $name]]
    set universe [galeak::compare universe [galeak::liberty find_group $library cell $name]]
    set shipped {}
    foreach when {D&SLEEP_B&Q D&SLEEP_B&!Q !D&!SLEEP_B&Q} {
        lappend shipped [dict create when $when tree [galeak::logic parse $when] total 1e-12]
    }
    set measured {}
    foreach when {D&SLEEP_B !D&!SLEEP_B&Q} {
        lappend measured [dict create when $when tree [galeak::logic parse $when] total 1e-12]
    }
    list [llength $universe] [summary [galeak::compare match $universe $shipped $measured]]
} -result {6 {{D&SLEEP_B&Q D&SLEEP_B agrees} {D&SLEEP_B&!Q {} unmatched} {!D&!SLEEP_B&Q !D&!SLEEP_B&Q agrees}}}

# shipped value against a measured 1 pW, and the status it gets
proc status_at {shipped} {
    set state [dict create when A tree {var A} total 1e-12]
    set row [lindex [galeak::compare match {{A 1}} [list [dict replace $state total $shipped]] [list $state]] 0]
    dict get $row status
}

test compare-1.5 {an error just past 5 % disagrees, just inside agrees, either way} -body {
    list [status_at 1.0499e-12] [status_at 1.0501e-12] [status_at 0.9501e-12] [status_at 0.9499e-12]
} -result {agrees disagrees agrees disagrees}

test compare-1.6 {a measured zero gives no finite error unless the shipped value is zero too} -body {
    list [galeak::compare relative_error 1e-12 0] [galeak::compare relative_error 0 0] \
        [format %.6g [galeak::compare relative_error 1.5e-12 1e-12]]
} -result {{} 0.0 0.5}

test compare-1.7 {a garbled value fails} -body {
    galeak::compare relative_error 1e-12 abc
} -returnCodes error -result {"abc" is not a finite number}

test compare-2.1 {the median of absolute errors, by hand} -body {
    # sorted 0.05 0.1 0.2 0.3: the mean of the middle two is 0.15
    list [galeak::compare median {0.1 0.3 0.2 0.05}] [galeak::compare median {0.3 0.1 0.2}]
} -result {0.15000000000000002 0.2}

test compare-2.2 {the histogram of signed errors in decades, by hand} -body {
    # -0.5 is -50 %, bin -2; -0.02 bin -1; 0.003 bin 0; 0.04 bin 1; 0.5 twice bin 2; 5.5 bin 3
    galeak::compare histogram {-0.5 -0.02 0.003 0.04 0.5 5.5 0.5}
} -result {-2 1 -1 1 0 1 1 1 2 2 3 1}

test compare-2.3 {decade edges fall in the upper bin, and -100 % in the lowest} -body {
    list [galeak::compare histogram {0.1}] [galeak::compare histogram {0.0999}] \
        [galeak::compare histogram {0.01}] [galeak::compare histogram {0.00999}] \
        [galeak::compare histogram {-1.0}] [galeak::compare histogram {1.0}]
} -result {{0 0 1 0 2 1} {0 0 1 1} {0 0 1 1} {0 1} {-2 1 -1 0 0 0} {0 0 1 0 2 0 3 1}}

test compare-2.4 {no errors or a garbled error fail} -body {
    list [catch {galeak::compare median {}} one] $one [catch {galeak::compare histogram {}} two] $two \
        [catch {galeak::compare histogram {0.1 nan}} three] $three
} -result {1 {no errors to take the median of} 1 {no errors to count} 1 {"nan" is not a finite error}}

set folder [scratch compare]
set library [file join $project_root build lib tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80_galeak.lib]

test compare-3.1 {a missing shipped Liberty fails} -body {
    set kit [file join $folder kit sky130A libs.ref sky130_fd_sc_hd]
    file mkdir $kit
    run_galeak [file join $folder kit] compare tt_025C_1v80 -library $library -output [file join $folder missing.md]
} -match glob -result {1 {galeak: shipped Liberty "*/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" is missing or unreadable}}

test compare-3.2 {a missing galeak library fails and writes no report} -body {
    set output [file join $folder no_library.md]
    list {*}[run_galeak $env(PDK_ROOT) compare tt_025C_1v80 -library [file join $folder none.lib] -output $output] \
        [file exists $output]
} -match glob -result {1 {galeak: Liberty file "*/none.lib" is missing or unreadable} 0}

test compare-3.3 {kit cells without galeak entries, and a cell the kit lacks, are listed} -body {
    set cells [file join $folder cells.txt]
    write_text $cells "sky130_fd_sc_hd__inv_1\nsky130_fd_sc_hd__nocell_1\n"
    # jobs that say they measured, for cells that the library does not hold
    foreach cell {inv_1 nocell_1} {
        set job [file join $folder build tt_025C_1v80 sky130_fd_sc_hd__$cell]
        write_text [file join $job outcome.txt] "measured\n"
        write_text [file join $job states.csv] "state,I_VPWR\nA,1e-12\n"
    }
    set output [file join $folder unmeasured.md]
    run_galeak $env(PDK_ROOT) compare tt_025C_1v80 -cells $cells -library $library -output $output -build [file join $folder build]
    set text [read_text $output]
    list [regexp -all -line {^\| (inv_1 \| `!?A` \|  \| [0-9.]+ \|  \|  \| no measured twin|nocell_1 \| .*not in the kit's Liberty) \|$} $text] \
        [regexp -line {^0 of 0 matched entries disagree\.$} $text] [regexp -line {has no median} $text]
} -result {3 1 1}

test compare-3.4 {the tt report lists clkinvkapwr_4 !A as a disagreement} -body {
    set output [file join $folder tt.md]
    run_galeak $env(PDK_ROOT) compare tt_025C_1v80 -library $library -output $output
    set text [read_text $output]
    list [regexp -line {^\| lpflow_clkinvkapwr_4 \| `!A` \| `!A` \| 1\.895 \| 0\.(2[89][0-9]*|30[0-9]*) \| \+[0-9.]+ \| disagrees \|$} $text] \
        [regexp -line {^- lpflow_clkinvkapwr_4 `!A` } $text]
} -result {1 1}

# design review finding 7: the kit's ss value of this entry is 0.01887 pW
test compare-3.5 {the ss report against the ss kit Liberty lists isobufsrc_1 A&SLEEP as a disagreement} -body {
    set output [file join $folder ss.md]
    run_galeak $env(PDK_ROOT) compare ss_n40C_1v44 -output $output \
        -library [file join $project_root build lib ss_n40C_1v44 sky130_fd_sc_hd__ss_n40C_1v44_galeak.lib]
    set text [read_text $output]
    list [regexp {sky130_fd_sc_hd__ss_n40C_1v44\.lib} $text] \
        [regexp -line {^\| lpflow_isobufsrc_1 \| `A&SLEEP` \| `A&SLEEP` \| 0\.01887 \| 0\.2[0-9]* \| -[0-9.]+ \| disagrees \|$} $text] \
        [regexp -line {^- lpflow_isobufsrc_1 `A&SLEEP` } $text]
} -result {1 1 1}

test compare-2.5 {a cell left out of galeak's library is named outside the median} -body {
    set cells [list [dict create cell sky130_fd_sc_hd__inverter rows [list \
        [dict create shipped A measured A shipped_value 1.1e-12 measured_value 1e-12 status disagrees error 0.1] \
        [dict create shipped !A measured !A shipped_value 1e-12 measured_value 1e-12 status agrees error 0.0]]] \
        [dict create cell sky130_fd_sc_hd__lpflow_decapkapwr_3 left {state (no input): sum rule}]]
    set text [galeak::compare report tt_025C_1v80 kit.lib $cells "make report"]
    list [galeak::compare errors $cells] [regexp {outside the median and the histogram:\n\n- lpflow_decapkapwr_3 \(state \(no input\): sum rule\)} $text] \
        [regexp -line {^The median absolute error at tt_025C_1v80 is 5.0 %, over the 2 matched entries} $text] \
        [regexp -line {^\| lpflow_decapkapwr_3 } $text]
} -result {{0.1 0.0} 1 1 0}

cleanupTests
