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
        write_text [file join $job states.csv] "state,I_VPWR,note\nA,1e-12,\n"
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

set kit_none [galeak::liberty read [file join $cases_folder shipped_none.lib]]
set measured_none [galeak::liberty read [file join $cases_folder measured_none.lib]]

proc item_of {name} {
    galeak::compare cell $::kit_none $name $::measured_none
}

test compare-4.1 {a kit cell with 0.0 and no leakage_power group is compared by its cell value} -body {
    set item [item_of quiet]
    list [dict get $item none] [dict get $item measured] [dict get $item error] [dict get $item status] [dict exists $item rows]
} -result {0.0 1.25e-13 -1.0 disagrees 0}

test compare-4.2 {a kit cell with 0.0 and leakage_power groups is compared entry by entry} -body {
    summary [dict get [item_of grouped_zero] rows]
} -result {{A A disagrees} {!A !A agrees}}

test compare-4.3 {a kit cell with neither cell_leakage_power nor a leakage_power group fails} -body {
    item_of silent
} -returnCodes error -result {silent in the kit's Liberty has neither cell_leakage_power nor a leakage_power group}

test compare-4.4 {a cell value without groups 4.5 % over agrees, 5.5 % over disagrees} -body {
    # 0.00209 nW is 2.09 pW against 2.0 pW; 0.00211 nW is 2.11 pW
    lmap name {below_limit past_limit} {
        set item [item_of $name]
        list [format %.3f [dict get $item error]] [dict get $item status]
    }
} -result {{0.045 agrees} {0.055 disagrees}}

test compare-4.5 {a garbled cell_leakage_power fails} -body {
    item_of garbled
} -returnCodes error -result {garbled: cell_leakage_power "zero" is not a finite number}

test compare-4.6 {a cell without groups that galeak's library lacks is listed, not dropped} -body {
    set library [galeak::liberty parse {library ("empty") { leakage_power_unit : "1pW"; }}]
    set item [galeak::compare cell $kit_none quiet $library]
    set text [galeak::compare report ss_n40C_1v44 kit.lib [list $item] "make report"]
    list [dict get $item status] [regexp -line {^\| quiet \| 0\.0, the kit ships no leakage \|  \|  \| not in galeak's library \|$} $text] \
        [regexp -line {^- quiet `cell_leakage_power` \(not in galeak's library\)$} $text]
} -result {unmeasured 1 1}

test compare-4.7 {cells with and without groups: the median and histogram cover the shipped entries only} -body {
    set cells [list [item_of grouped] [item_of quiet]]
    set text [galeak::compare report tt_025C_1v80 kit.lib $cells "make report"]
    # grouped: A 1 pW against 1 pW is 0 %, !A 3 pW against 2 pW is +50 %
    list [lmap error [galeak::compare errors $cells] {format %.6f $error}] \
        [regexp -line {^The median absolute error at tt_025C_1v80 is 25\.0 %, over the 2 matched entries with a finite error\.$} $text] \
        [regexp -line {^\| -1 % to \+1 % \| 1 \| # \|$} $text] [regexp -line {^\| \+10 % to \+100 % \| 1 \| # \|$} $text] \
        [regexp -line {^\| quiet \| 0\.0, the kit ships no leakage \| 0\.125 \| -100\.0 \| disagrees \|$} $text] \
        [regexp -line {^\| quiet \| `} $text] \
        [regexp -line {^1 of 2 matched entries disagree\.$} $text] \
        [regexp -line {^- quiet `cell_leakage_power`, shipped 0\.0 \(the kit ships no leakage\) against galeak's 0\.125 pW$} $text]
} -result {{0.000000 0.500000} 1 1 1 1 0 1 1}

test compare-4.8 {only cells without groups: no entry table, no median, no histogram, no plot} -body {
    set text [galeak::compare report ss_n40C_1v44 kit.lib [list [item_of quiet]] "make report" reports/shipped.png]
    list [galeak::compare errors [list [item_of quiet]]] \
        [regexp -line {^\| cell \| shipped when } $text] [regexp {## Histogram} $text] [regexp {matched entries disagree} $text] \
        [regexp -line {^The kit's Liberty has no `leakage_power` entry for any cell compared here\.$} $text] \
        [regexp -line {^No compared cell has a shipped `leakage_power` entry, so ss_n40C_1v44 has no median and no histogram\.$} $text] \
        [regexp -line {^The histogram `shipped\.png` is not drawn, as it would count no entry} $text]
} -result {{} 0 0 0 1 1 1}

# a kit tree holding only an hdll Liberty made of the cases
proc hdll_kit {folder corner names} {
    set text [read_text [file join $::cases_folder shipped_none.lib]]
    foreach name $names {
        set text [string map [list "(\"$name\")" "(\"sky130_fd_sc_hdll__$name\")"] $text]
    }
    set path [file join $folder sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__$corner.lib.gz]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip [encoding convertto utf-8 $text]]
    close $channel
}

# jobs that say they measured, for the cells of measured_none.lib
proc measured_jobs {build corner names} {
    set text [read_text [file join $::cases_folder measured_none.lib]]
    foreach name $names {
        write_text [file join $build $corner sky130_fd_sc_hdll__$name outcome.txt] "measured\n"
        write_text [file join $build $corner sky130_fd_sc_hdll__$name states.csv] "state,P_total,note\nA,1e-12,\n"
        set text [string map [list "(\"$name\")" "(\"sky130_fd_sc_hdll__$name\")"] $text]
    }
    write_text [file join $build measured.lib] $text
}

test compare-5.1 {the command plots the shipped entries of a mixed kit and lists the cell without them apart} -body {
    set kit [file join $folder mixed_kit]
    set build [file join $folder mixed_build]
    hdll_kit $kit tt_025C_1v80 {grouped quiet}
    measured_jobs $build tt_025C_1v80 {grouped quiet}
    set cells [file join $folder mixed_cells.txt]
    write_text $cells "sky130_fd_sc_hdll__grouped\nsky130_fd_sc_hdll__quiet\n"
    set output [file join $folder mixed.md]
    set plot [file join $folder mixed.png]
    list {*}[run_galeak $kit compare tt_025C_1v80 -kit sky130_fd_sc_hdll -cells $cells -build $build \
        -library [file join $build measured.lib] -output $output -plot $plot] \
        [file exists $plot] [regexp -line {^\| quiet \| 0\.0, the kit ships no leakage \| 0\.125 \| -100\.0 \| disagrees \|$} [read_text $output]] \
        [regexp -line {over the 2 matched entries} [read_text $output]]
} -match glob -result {0 */mixed.md 1 1 1}

test compare-5.2 {a kit cell with neither value fails the command and leaves no report} -body {
    set kit [file join $folder silent_kit]
    set build [file join $folder silent_build]
    hdll_kit $kit tt_025C_1v80 {silent}
    measured_jobs $build tt_025C_1v80 {silent}
    set cells [file join $folder silent_cells.txt]
    write_text $cells "sky130_fd_sc_hdll__silent\n"
    set output [file join $folder silent.md]
    list {*}[run_galeak $kit compare tt_025C_1v80 -kit sky130_fd_sc_hdll -cells $cells -build $build \
        -library [file join $build measured.lib] -output $output] [file exists $output]
} -result {1 {galeak: sky130_fd_sc_hdll__silent in the kit's Liberty has neither cell_leakage_power nor a leakage_power group} 0}

# The kit's hdll Liberty at ss_n40C_1v44 gives each of the nine isolation
# cells cell_leakage_power 0.0 and no leakage_power group.
test compare-5.3 {the ss hdll report names the nine cells the kit ships no leakage for, and draws no plot} -body {
    set build [file join $folder hdll_build]
    set names {inputiso0n_1 inputiso0p_1 inputiso1n_1 inputiso1p_1 isobufsrc_1 isobufsrc_2 isobufsrc_4 isobufsrc_8 isobufsrc_16}
    set cells [file join $folder hdll_cells.txt]
    write_text $cells [join [lmap name $names {string cat sky130_fd_sc_hdll__ $name}] \n]\n
    foreach name $names {
        galeak::characterise job $project_root sky130_fd_sc_hdll ss_n40C_1v44 sky130_fd_sc_hdll__$name [dict create build $build]
    }
    set pending [file join $folder empty_pending]
    write_text $pending ""
    set library [file join $folder hdll_ss.lib]
    set written [run_galeak $env(PDK_ROOT) liberty ss_n40C_1v44 -kit sky130_fd_sc_hdll -cells $cells -build $build \
        -output $library -pending $pending]
    set output [file join $folder hdll_ss.md]
    set plot [file join $folder hdll_ss.png]
    write_text $plot "a plot left by an earlier run"
    set result [run_galeak $env(PDK_ROOT) compare ss_n40C_1v44 -kit sky130_fd_sc_hdll -cells $cells -build $build \
        -library $library -output $output -plot $plot]
    set text [read_text $output]
    set rows [lmap name $names {
        regexp -line "^\\| $name \\| 0\\.0, the kit ships no leakage \\| \[0-9.e+-\]+ \\| -100\\.0 \\| disagrees \\|\$" $text
    }]
    list [lindex $written 0] [lindex $result 0] $rows [file exists $plot] \
        [regexp {sky130_fd_sc_hdll__ss_n40C_1v44\.lib\.gz} $text] \
        [regexp -line {^9 of 9 cells without shipped entries disagree in `cell_leakage_power`\.$} $text] \
        [regexp -line {^\| cell \| shipped when } $text] [regexp {## Histogram} $text] \
        [regexp -line {^No compared cell has a shipped `leakage_power` entry, so ss_n40C_1v44 has no median and no histogram\.$} $text] \
        [regexp -line {^The histogram `hdll_ss\.png` is not drawn} $text]
} -result {0 0 {1 1 1 1 1 1 1 1 1} 0 1 1 0 0 1 1}

# The bound of a state under resolution at tt is the write floor, 1e-15 A,
# times VDD, 1.8 V: 1.8e-15 W, printed as 0.0018 pW. The kit ships
# decapkapwr_3 at tt as 3.24e-3 nW to three digits, 3.24e-12 W, so its
# error is past (3.24e-12 - 1.8e-15) / 1.8e-15 = 1800 - 1 = 1799, that is
# +179900.0 %.
set kit_resolution [galeak::liberty read [file join $cases_folder compare_resolution_shipped.lib]]
set measured_resolution [galeak::liberty read [file join $cases_folder compare_resolution_measured.lib]]

proc resolved_item {name {under A}} {
    galeak::compare cell $::kit_resolution $name $::measured_resolution $under 1.8e-15
}

proc bound_of {error} {
    if {[lindex $error 0] eq "beyond"} {
        return [list beyond [format %.6g [lindex $error 1]]]
    }
    format %.6g $error
}

test compare-6.1 {a zero entry under resolution against a shipped 3.24e-3 nW gives the bound} -body {
    set item [resolved_item decap {{}}]
    set row [lindex [dict get [resolved_item gate] rows] 0]
    list [bound_of [galeak::compare bounded_error 3.24e-12 1.8e-15]] \
        [bound_of [dict get $item error]] [dict get $item status] [dict get $item bound] \
        [dict get $row shipped] [bound_of [dict get $row error]] [dict get $row status]
} -result {{beyond 1799} {beyond 1799} disagrees 1.8e-15 A {beyond 1799} disagrees}

test compare-6.2 {a shipped 0 against an entry under resolution agrees with error 0} -body {
    set item [resolved_item decap_zero {{}}]
    set row [lindex [dict get [resolved_item gate_zero] rows] 0]
    list [galeak::compare bounded_error 0 1.8e-15] [dict get $item error] [dict get $item status] \
        [dict get $row error] [dict get $row status]
} -result {0.0 0.0 agrees 0.0 agrees}

test compare-6.3 {a shipped value under the bound agrees, at the bound agrees, just past it disagrees} -body {
    # 1e-15 W gives (1e-15 - 1.8e-15) / 1.8e-15 = -0.444, a negative bound;
    # 1.80018e-15 W is 1.0001 times the bound, an error past 1e-4
    set item [resolved_item decap_within {{}}]
    list [galeak::compare bounded_error 1e-15 1.8e-15] [galeak::compare bounded_error 1.8e-15 1.8e-15] \
        [format %.3g [lindex [galeak::compare bounded_error 1.80018e-15 1.8e-15] 1]] \
        [dict get $item error] [dict get $item status]
} -result {0.0 0.0 0.0001 0.0 agrees}

test compare-6.4 {a shipped value under 0 against an entry under resolution lies below its bound and disagrees} -body {
    # (-1e-12 - 1.8e-15) / 1.8e-15 = -555.556 - 1 = -556.556, shown as -55655.6 %
    set row [lindex [dict get [resolved_item gate_negative] rows] 0]
    set text [galeak::compare report tt_025C_1v80 kit.lib [list [resolved_item gate_negative]] "make report"]
    list [bound_of [dict get $row error]] [dict get $row status] \
        [regexp -line {^\| gate_negative \| `A` \| `A` \| -1 \| under 0\.0018 \| < -55655\.6 \| disagrees, under resolution \|$} $text] \
        [regexp -line {^Where the kit ships less than 0, the error is negative} $text]
} -result {{beyond -556.556} disagrees 1 1}

test compare-6.5 {a garbled bound fails, in the cell and in the error} -body {
    list [catch {resolved_item gate} one] [catch {galeak::compare cell $kit_resolution gate $measured_resolution A abc} two] $two \
        [catch {galeak::compare cell $kit_resolution gate $measured_resolution A 0} three] $three \
        [catch {galeak::compare cell $kit_resolution gate $measured_resolution A} four] $four \
        [catch {galeak::compare bounded_error 3.24e-12 abc} five] $five \
        [catch {galeak::compare bounded_error 3.24e-12 -1.8e-15} six] $six
} -result {0 1 {gate: bound "abc" is not a finite number above 0} 1 {gate: bound "0" is not a finite number above 0} 1 {gate: bound "" is not a finite number above 0} 1 {"abc" is not a finite number} 1 {bound -1.8e-15 is not above 0}}

test compare-6.6 {a state under resolution that galeak's library lacks or holds above the bound fails} -body {
    # decap_loud holds 0.5 pW, 5e-13 W, above 1.8e-15 W
    list [catch {resolved_item gate B} one] $one [catch {resolved_item decap_loud {{}}} two] $two \
        [catch {galeak::compare cell $kit_resolution gate [galeak::liberty parse {library ("empty") { leakage_power_unit : "1pW"; }}] A 1.8e-15} three] $three
} -result {1 {gate: state "B" is under resolution in its state table but not in galeak's library} 1 {decap_loud: state (no input) is under resolution but galeak's library gives it 5e-13 W, more than the bound 1.8e-15 W} 1 {gate has states under resolution in its state table but is not in galeak's library}}

test compare-6.7 {the median moves up when an entry under resolution joins finite errors, in either order} -body {
    # sorted 0.05 0.1 0.2 0.3 give 0.15; the bound after them makes 0.2 the middle
    list [galeak::compare median {0.1 0.3 0.2 0.05}] \
        [galeak::compare median {0.1 0.3 0.2 0.05 {beyond 1799}}] [galeak::compare median {{beyond 1799} 0.1 0.3 0.2 0.05}]
} -result {0.15000000000000002 0.2 0.2}

test compare-6.8 {the median is a bound where a middle entry is under resolution} -body {
    # 0.1 0.2 and a bound: 0.2 is the middle; 0.1 and two bounds: the
    # middle is a bound, raised to 0.1 as it counts above every finite
    # error whether the 0.05 bound comes first or last; 0.3 and 1799 give
    # (0.3 + 1799) / 2 = 899.65
    list [galeak::compare median {0.1 0.2 {beyond 1799}}] [galeak::compare median {0.1 {beyond 1799} {beyond 1799}}] \
        [galeak::compare median {0.1 {beyond 1799} {beyond 0.05}}] [galeak::compare median {{beyond 0.05} {beyond 1799} 0.1}] \
        [bound_of [galeak::compare median {0.3 {beyond 1799}}]]
} -result {0.2 {beyond 1799} {beyond 0.1} {beyond 0.1} {beyond 899.65}}

test compare-6.9 {an entry under resolution falls in the top bin of its sign, or in its own bin where that is higher} -body {
    # 5.5 is bin 3 and a bound of 0.2 bin 2, so the bound joins bin 3;
    # 0.04 is bin 1 and 1799 bin 6, its own; 0.5 and 0.2 share bin 2;
    # -556.556 is bin -2, the lowest
    list [galeak::compare histogram {5.5 {beyond 0.2}}] [galeak::compare histogram {{beyond 0.2} 5.5}] \
        [galeak::compare histogram {0.04 {beyond 1799}}] [galeak::compare histogram {{beyond 1799} 0.04}] \
        [galeak::compare histogram {0.5 {beyond 0.2}}] \
        [galeak::compare histogram {5.5 {beyond -556.556}}] [galeak::compare histogram {{beyond -556.556} 5.5}]
} -result {{0 0 1 0 2 0 3 2} {0 0 1 0 2 0 3 2} {0 0 1 1 2 0 3 0 4 0 5 0 6 1} {0 0 1 1 2 0 3 0 4 0 5 0 6 1} {0 0 1 0 2 2} {-2 1 -1 0 0 0 1 0 2 0 3 1} {-2 1 -1 0 0 0 1 0 2 0 3 1}}

test compare-6.10 {a garbled bound fails the median and the histogram} -body {
    list [catch {galeak::compare median {0.1 {beyond abc}}} one] $one [catch {galeak::compare histogram {0.1 {beyond abc}}} two] $two \
        [catch {galeak::compare histogram {{beyond 0}}} three] $three
} -result {1 {"beyond abc" is not a bound away from zero} 1 {"beyond abc" is not a bound away from zero} 1 {"beyond 0" is not a bound away from zero}}

test compare-6.11 {the report gives the bound, the top bin and the entries under resolution in the median} -body {
    # gate: A past 1799, !A 3 pW against 2 pW is +50 %; gate_zero: 0 and 0;
    # decap past 1799; partial has one state under resolution and stays
    # outside. Sorted 0 0 0.5 and two bounds: the middle is 0.5. 0 twice in
    # bin 0, 0.5 in bin 2, both bounds in bin 6 (1799 is +179900 %).
    set cells [list [resolved_item gate] [resolved_item gate_zero] [resolved_item decap {{}}] [resolved_item partial]]
    set text [galeak::compare report tt_025C_1v80 kit.lib $cells "make report"]
    list [regexp -line {^\| gate \| `A` \| `A` \| 3\.24 \| under 0\.0018 \| > \+179900\.0 \| disagrees, under resolution \|$} $text] \
        [regexp -line {^\| gate_zero \| `A` \| `A` \| 0 \| under 0\.0018 \| \+0\.0 \| agrees, under resolution \|$} $text] \
        [regexp -line {^\| decap \| 3\.24 \| under 0\.0018 \| > \+179900\.0 \| disagrees, under resolution \|$} $text] \
        [regexp -line {^\| partial \| 2 \| 2 \| \+0\.0 \| agrees \|$} $text] \
        [regexp -line {^- gate `A` \(> \+179900\.0 %\)$} $text] \
        [regexp -line {^- decap `cell_leakage_power`, shipped 3\.24 pW against galeak's under 0\.0018 pW \(> \+179900\.0 %\)$} $text] \
        [regexp -line {^The median absolute error at tt_025C_1v80 is 50\.0 %, over the 3 matched entries with a finite error and 2 entries under resolution\.$} $text] \
        [regexp -line {^\| -1 % to \+1 % \| 2 \| ## \|$} $text] [regexp -line {^\| \+10 % to \+100 % \| 1 \| # \|$} $text] \
        [regexp -line {^\| \+100000 % to \+1000000 % \| 2 \| ## \|$} $text] \
        [regexp -line {^A state under resolution is one that galeak writes as 0.* 0\.0018 pW at tt_025C_1v80, } $text]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test compare-6.12 {a median whose middle entry is under resolution is given as more than the bound} -body {
    # 0.5 and two bounds of 1799: the middle is a bound, +179900 %
    set text [galeak::compare report tt_025C_1v80 kit.lib [list [resolved_item gate] [resolved_item decap {{}}]] "make report"]
    list [regexp -line {^The median absolute error at tt_025C_1v80 is more than 179900\.0 %, over the 1 matched entries with a finite error and 2 entries under resolution\.$} $text] \
        [regexp -line {^A middle entry is under resolution, so the median is itself a bound\.$} $text]
} -result {1 1}

test compare-6.13 {a shipped value within the bound agrees and the report says why} -body {
    set text [galeak::compare report tt_025C_1v80 kit.lib [list [resolved_item decap_within {{}}] [resolved_item decap_zero {{}}]] "make report"]
    list [regexp -line {^\| decap_within \| 0\.001 \| under 0\.0018 \| \+0\.0 \| agrees, shipped within the bound \|$} $text] \
        [regexp -line {^\| decap_zero \| 0\.0, the kit ships no leakage \| under 0\.0018 \| \+0\.0 \| agrees, under resolution \|$} $text] \
        [regexp -line {^The median absolute error at tt_025C_1v80 is 0\.0 %, over the 2 matched entries with a finite error\.$} $text] \
        [regexp {Where the kit ships from 0 up to the bound, galeak's value could equal the kit's, so the entry agrees with an error of 0} $text]
} -result {1 1 1 1}

# a kit tree at tt holding the resolution cases under the hd prefix, and
# jobs that say they measured with the given state tables
proc resolution_run {folder tables args} {
    set kit [file join $folder kit]
    set build [file join $folder build]
    set names [dict keys $tables]
    set shipped [read_text [file join $::cases_folder compare_resolution_shipped.lib]]
    set measured [read_text [file join $::cases_folder compare_resolution_measured.lib]]
    foreach name $names {
        set shipped [string map [list "(\"$name\")" "(\"sky130_fd_sc_hd__$name\")"] $shipped]
        set measured [string map [list "(\"$name\")" "(\"sky130_fd_sc_hd__$name\")"] $measured]
        set job [file join $build tt_025C_1v80 sky130_fd_sc_hd__$name]
        write_text [file join $job outcome.txt] "measured\n"
        if {[dict get $tables $name] ne ""} {
            write_text [file join $job states.csv] [dict get $tables $name]
        }
    }
    write_text [file join $kit sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] $shipped
    write_text [file join $build measured.lib] $measured
    write_text [file join $folder cells.txt] [join [lmap name $names {string cat sky130_fd_sc_hd__ $name}] \n]\n
    run_galeak $kit compare tt_025C_1v80 -cells [file join $folder cells.txt] -build $build \
        -library [file join $build measured.lib] {*}$args
}

test compare-7.1 {the command reads the states under resolution from the state tables and plots their bounds} -body {
    set run [file join $folder resolution]
    set output [file join $run shipped.md]
    set plot [file join $run shipped.png]
    set result [resolution_run $run [dict create \
        decap "state,P_total,note\n,0,under resolution\n" \
        gate "state,P_total,note\nA,0,under resolution\n!A,2e-12,\n"] -output $output -plot $plot]
    set text [read_text $output]
    list {*}$result [file exists $plot] \
        [regexp -line {^\| \+100000 % to \+1000000 % \| 2 \| ## \|$} $text] \
        [regexp -line {^\| decap \| 3\.24 \| under 0\.0018 \| > \+179900\.0 \| disagrees, under resolution \|$} $text] \
        [regexp -line {^\| gate \| `A` \| `A` \| 3\.24 \| under 0\.0018 \| > \+179900\.0 \| disagrees, under resolution \|$} $text] \
        [regexp -line {^The median absolute error at tt_025C_1v80 is more than 179900\.0 %, over the 1 matched entries with a finite error and 2 entries under resolution\.$} $text]
} -match glob -result {0 */resolution/shipped.md 1 1 1 1 1}

test compare-7.2 {a state table without the note column, from an older galeak, fails and writes no report} -body {
    set run [file join $folder no_note]
    set output [file join $run shipped.md]
    set result [resolution_run $run [dict create gate "state,P_total\nA,0\n!A,2e-12\n"] -output $output]
    list {*}$result [file exists $output]
} -match glob -result {1 {galeak: *__gate/states.csv has no note column (a table of an older galeak)} 0}

test compare-7.3 {a measured job without its state table fails and writes no report} -body {
    set run [file join $folder no_table]
    set output [file join $run shipped.md]
    list {*}[resolution_run $run [dict create decap "state,P_total,note\n,0,under resolution\n" gate ""] -output $output] \
        [file exists $output]
} -match glob -result {1 {galeak: */no_table/build/tt_025C_1v80/sky130_fd_sc_hd__gate/outcome.txt says measured, but */sky130_fd_sc_hd__gate has no states.csv} 0}

test compare-7.4 {a garbled note or a table with no states fails and writes no report} -body {
    set garbled [file join $folder garbled_note]
    set empty [file join $folder empty_table]
    list {*}[resolution_run $garbled [dict create gate "state,P_total,note\nA,0,under resolutoin\n!A,2e-12,\n"] \
        -output [file join $garbled shipped.md]] [file exists [file join $garbled shipped.md]] \
        {*}[resolution_run $empty [dict create gate "state,P_total,note\n"] -output [file join $empty shipped.md]] \
        [file exists [file join $empty shipped.md]]
} -match glob -result {1 {galeak: */garbled_note/build/tt_025C_1v80/sky130_fd_sc_hd__gate/states.csv: note of state "A" is "under resolutoin", neither empty nor under resolution} 0 1 {galeak: */empty_table/build/tt_025C_1v80/sky130_fd_sc_hd__gate/states.csv has no states} 0}

cleanupTests
