source [file join [file dirname [file normalize [info script]]] common.tcl]

set library [galeak::liberty read [file join $cases_folder findings.lib]]

proc case_cell {name} {
    galeak::liberty find_group $::library cell $name
}

test bound-1.1 {the 5 % term: just inside agrees, just outside does not, in both orders} -body {
    list [galeak::bound agree 100e-12 95.01e-12 1.8] [galeak::bound agree 95.01e-12 100e-12 1.8] \
        [galeak::bound agree 100e-12 94.99e-12 1.8] [galeak::bound agree 94.99e-12 100e-12 1.8]
} -result {1 1 0 0}

test bound-1.2 {the floor is 1e-15 A times the voltage, the tighter of the two} -body {
    # at 1 V the floor is 1e-15 W; 5 % of these values is far smaller
    list [galeak::bound agree 0 0.99e-15 1.0] [galeak::bound agree 0 1.01e-15 1.0] \
        [galeak::bound agree 1.01e-15 0 1.0] [galeak::bound agree 0 1.01e-15 1.8]
} -result {1 0 0 1}

test bound-1.3 {a garbled value fails} -body {
    galeak::bound agree 1e-12 nan 1.8
} -returnCodes error -result {"nan" is not a number}

test extremes-1.1 {unequal values in either order give the same worst and best} -body {
    set values {S1 1e-12 S2 2e-12 S3 3e-12}
    set reversed {S3 3e-12 S2 2e-12 S1 1e-12}
    list [galeak::findings extremes $values 1.8] [galeak::findings extremes $reversed 1.8]
} -result {{worst S3 best S1} {worst S3 best S1}}

test extremes-1.2 {two values within the bound tie, one just outside does not} -body {
    list [galeak::findings extremes {S1 1.00e-12 S2 1.049e-12 S3 3e-12} 1.8] \
        [galeak::findings extremes {S1 1.00e-12 S2 1.053e-12 S3 3e-12} 1.8] \
        [galeak::findings extremes {S1 2.9e-12 S2 1e-12 S3 3e-12} 1.8]
} -result {{worst S3 best {S1 S2}} {worst S3 best S1} {worst {S3 S1} best S2}}

test extremes-1.3 {no values fail} -body {
    galeak::findings extremes {} 1.8
} -returnCodes error -result {no values to rank}

test extremes-1.4 {a garbled value fails} -body {
    galeak::findings extremes {S1 1e-12 S2 abc} 1.8
} -returnCodes error -result {value of S2 is "abc", not a finite number}

test findings-1.1 {entries of one state spelt in another order are joined, totals summed in W} -body {
    lmap state [galeak::findings states $library [case_cell two_pins]] {
        list [dict get $state when] [dict get $state pins] [format %.4g [dict get $state total]]
    }
} -result {{A&!B {KAPWR 1.5e-12 VPWR 2e-12} 3.5e-12} {!A {KAPWR 2.5e-13 VPWR 4e-12} 4.25e-12} {A&B {KAPWR 5e-13 VPWR 7.5e-13} 1.25e-12}}

test findings-1.2 {two groups of one state at one pin fail} -body {
    galeak::findings states $library [case_cell twice]
} -returnCodes error -result {twice: two leakage_power groups for A at pin "VPWR"}

test findings-1.3 {a group without when fails} -body {
    galeak::findings states $library [case_cell no_when]
} -returnCodes error -result {no_when: a leakage_power group has no when}

test findings-1.3.1 {a cell with no input pin has one state from its groups without when} -body {
    set decap [galeak::liberty read [file join $cases_folder replay_decap.lib]]
    set cell [galeak::liberty find_group $decap cell sky130_fd_sc_hd__lpflow_decapkapwr_3]
    lmap state [galeak::findings states $decap $cell] {
        list [dict get $state when] [dict get $state tree] [lsort [dict keys [dict get $state pins]]] [dict get $state total]
    }
} -result {{{} {} {KAPWR VPWR} 0.0}}

test findings-1.4 {a garbled value fails} -body {
    galeak::findings states $library [case_cell garbled_value]
} -returnCodes error -result {garbled_value: leakage_power value "abc" is not a number}

# drawn jobs and their stack-order runs in a scratch build
set build [scratch findings]
foreach cell {lpflow_inputiso0p_1 lpflow_isobufsrc_8} {
    run_job $build sky130_fd_sc_hd__$cell \
        [dict create folder [file join $build tt_025C_1v80 sky130_fd_sc_hd__$cell]]
    set stack($cell) [galeak::findings stack_order $project_root sky130_fd_sc_hd tt_025C_1v80 \
        sky130_fd_sc_hd__$cell [dict create build $build]]
}

proc result_of {cell when} {
    foreach result [dict get $::stack($cell) results] {
        if {[dict get $result state] eq $when} { return $result }
    }
    error "no stack result for $cell $when"
}

# power drawn by the two-transistor deck, as drawn and reordered, at A and
# a_27_413# given as logic levels
proc stack_deck {a b} {
    set corner [galeak::kit corner [file join $::project_root corners] tt_025C_1v80]
    set paths [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80]
    set models [galeak::kit model_section [dict get $paths models] tt]
    set vdd [dict get $corner vdd]
    set folder [scratch stack_deck_$a$b]
    set deck [file join $folder stack.sp]
    write_text $deck [string map [list @models@ [join $models \n] @temp@ [dict get $corner temp] \
        @vdd@ $vdd @a@ [expr {$a * $vdd}] @b@ [expr {$b * $vdd}]] \
        [read_text [file join $::cases_folder inputiso0p_stack.sp]]]
    run_ngspice $deck -o [file join $folder stack.log]
    set log [read_text [file join $folder stack.log]]
    set power {}
    foreach order {drawn reordered} {
        set total 0.0
        foreach {source level} [list top 1 a $a b $b] {
            if {![regexp -line "^i\\(v_${source}_$order\\) = (\\S+)" $log - current]} {
                error "no current of v_${source}_$order in [file join $folder stack.log]"
            }
            set total [expr {$total - $level * $vdd * $current}]
        }
        dict set power $order $total
    }
    return $power
}

test findings-2.1 {inputiso0p_1's NMOS stack saving equals a two-transistor deck within 5 %} -body {
    set result [result_of lpflow_inputiso0p_1 !A&!SLEEP]
    set deck [stack_deck 0 1]
    set expected [expr {[dict get $deck drawn] - [dict get $deck reordered]}]
    list [dict get $result off] [expr {[relative [dict get $result saving] $expected] < 0.05}]
} -result {0 1}

test findings-2.2 {the same stack with its off group next to the top, against the deck} -body {
    set result [result_of lpflow_inputiso0p_1 A&SLEEP]
    set deck [stack_deck 1 0]
    set expected [expr {[dict get $deck drawn] - [dict get $deck reordered]}]
    list [dict get $result off] [expr {[relative [dict get $result saving] $expected] < 0.05}]
} -result {1 1}

test findings-2.3 {isobufsrc_8 A&SLEEP reordered gives about 6.9 pW} -body {
    set result [result_of lpflow_isobufsrc_8 A&SLEEP]
    expr {[relative [dict get $result reordered] 6.9e-12] < 0.05}
} -result 1

test findings-2.4 {every reordered isobufsrc_8 run kept its output levels and was not refused} -body {
    lmap result [dict get $stack(lpflow_isobufsrc_8) results] {
        list [dict get $result state] [dict exists $result refused] [dict exists $result reordered]
    }
} -result {{!A&!SLEEP 0 1} {A&SLEEP 0 1}}

test findings-3.1 {a missing library fails and writes no report} -body {
    set output [file join $build none.md]
    list {*}[run_galeak $env(PDK_ROOT) findings tt_025C_1v80 -build $build \
        -library [file join $build none.lib] -output $output] [file exists $output]
} -match glob -result {1 {galeak: Liberty file "*/none.lib" is missing or unreadable} 0}

# a chain of count groups and one stack-order result
proc end_case {count off drawn reordered} {
    set chain [dict create groups [lrepeat $count {}]]
    galeak::findings which_end $chain [dict create off $off drawn $drawn reordered $reordered] 1.8
}

test findings-4.1 {which end: the off group at the top and at the rail, unequal values in both orders} -body {
    list [end_case 2 1 3e-12 1e-12] [end_case 2 0 3e-12 1e-12] \
        [end_case 2 1 1e-12 3e-12] [end_case 2 0 1e-12 3e-12]
} -result {{3e-12 1e-12 confirmed} {1e-12 3e-12 contradicted} {1e-12 3e-12 contradicted} {3e-12 1e-12 confirmed}}

test findings-4.2 {which end: values within the bound tie, and an off group in the middle is not compared} -body {
    list [end_case 3 2 1.04e-12 1e-12] [end_case 3 0 1.04e-12 1e-12] [end_case 3 1 3e-12 1e-12]
} -result {{1.04e-12 1e-12 tie} {1e-12 1.04e-12 tie} {}}

test findings-4.3 {which end: a garbled value fails} -body {
    end_case 2 1 3e-12 abc
} -returnCodes error -match glob -result {*abc*}

# a one-state report of an inverter with the given zeros
proc zero_report {zeros} {
    set state [dict create when A tree {} pins {VPWR 1e-12} total 1e-12]
    set item [dict create cell sky130_fd_sc_hd__inverter kind {isolation and kapwr logic} voltages {VPWR 1.8} \
        states [list $state] zeros $zeros designed {} stack {chains {} results {}}]
    set text [galeak::findings report tt_025C_1v80 [list $item] {} {} "make report"]
    set start [string first "## Entries written as 0" $text]
    set lines [split [string range $text $start [string first "## Stack order" $text]-1] "\n"]
    lsearch -all -inline -not [lrange $lines 3 end] {}
}

test findings-5.1 {each entry written as 0 is listed with its measured current} -body {
    zero_report {{!A VPWR -3.75e-16} {A VPWR 9.9e-16}}
} -result {{| cell | pin | state | measured current (A) |} |---|---|---|---| {| inverter | VPWR | `!A` | -3.75e-16 |} {| inverter | VPWR | `A` | 9.9e-16 |}}

test findings-5.2 {a report with no entry written as 0 says so} -body {
    zero_report {}
} -result {{No entry is written as 0.}}

test findings-6.1 {names joined as in a sentence, for none, one, two and three names} -body {
    list [galeak::findings series {}] [galeak::findings series {a}] [galeak::findings series {a b}] [galeak::findings series {a b c}]
} -result {{} a {a and b} {a, b and c}}

# a report of a decap written under resolution beside an inverter
proc under_report {under shipped} {
    set inverter [dict create cell sky130_fd_sc_hd__inverter kind {isolation and kapwr logic} voltages {VPWR 1.8} \
        states [list [dict create when A tree {} pins {VPWR 1e-12} total 1e-12]] zeros {} designed {} \
        stack {chains {} results {}}]
    set decap [dict create cell sky130_fd_sc_hd__lpflow_decapkapwr_3 kind {no logic} voltages {KAPWR 1.8 VPWR 1.8} \
        states [list [dict create when {} tree {} pins {KAPWR 0 VPWR 0} total 0]] zeros {} designed {} \
        under $under shipped $shipped stack {chains {} results {}}]
    return [galeak::findings report tt_025C_1v80 [list $inverter $decap] {} {} "make report"]
}

proc section_lines {text heading} {
    set start [string first "## $heading" $text]
    if {$start < 0} { return {} }
    set end [string first "\n## " $text $start+3]
    lsearch -all -inline -not [split [string range $text $start $end] "\n"] {}
}

test findings-7.1 {a state under resolution stands in its own section with the kit's cell_leakage_power} -body {
    set lines [section_lines [under_report {{}} 3.24e-12] "States under resolution"]
    list [lrange $lines 2 end-1] [string match "The zero of a cell with no logic comes from the models.*" [lindex $lines end]]
} -result {{{| cell | kind | state | kit's cell_leakage_power |} |---|---|---|---| {| lpflow_decapkapwr_3 | no logic | (no input) | 3.24 |}} 1}

test findings-7.2 {a report with no state under resolution has no such section, and the decap's one state is named (no input)} -body {
    set text [under_report {} {}]
    list [section_lines $text "States under resolution"] [regexp -line {^\| lpflow_decapkapwr_3 \| 1 \| \(no input\) 0 \| \(no input\) 0 \|$} $text]
} -result {{} 1}

test findings-7.3 {the entries written as 0 point to the states under resolution only where there are some} -body {
    list [string match "*listed in their own section and not here.*" [under_report {{}} 3.24e-12]] \
        [string match "*listed in their own section and not here.*" [under_report {} {}]]
} -result {1 0}

cleanupTests
