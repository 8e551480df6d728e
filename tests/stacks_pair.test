source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch stacks_pair]
set kit sky130_fd_sc_hd
set cell ${kit}__nand2_1
set corner_name ff_100C_1v95
set job_folder [file join $project_root build $corner_name $cell]
set model_file [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set kit_netlist [file join $env(PDK_ROOT) sky130A libs.ref $kit spice $kit.spice]
set deck_name nand2_1_stack_pair
set limit 0.01

proc deck_text {} {
    set corner [galeak::kit corner [file join $::project_root corners] $::corner_name]
    fill [read_text [file join $::cases_folder $::deck_name.sp]] [list \
        @models@ [join [section $::model_file [dict get $corner process]] "\n"] \
        @vdd@ [dict get $corner vdd] @temp@ [dict get $corner temp]]
}

# A on and B off, each source line and the title changed once
proc swapped {text vdd} {
    foreach {pattern replacement} [list {^va a 0 dc 0$} "va a 0 dc $vdd" "^vb b 0 dc [string map {. \\.} $vdd]\$" {vb b 0 dc 0} \
            {^(\*.*) state !A&B,} {\1 state A\&!B,}] {
        if {[regsub -all -line $pattern $text $replacement text] != 1} {
            error "the deck has no single line matching $pattern"
        }
    }
    return $text
}

# Piped, ngspice's stdout and stderr interleave out of order, so the run
# is read from the log that ngspice wrote itself.
proc deck_run {name text} {
    set run [file join $::folder $name]
    set path [file join $run $name.sp]
    set log [file join $run $name.log]
    write_text $path $text
    file delete -force $log
    set ::env(OMP_NUM_THREADS) 1
    run_ngspice $path -o $log
    set output [read_text $log]
    galeak::log converged $output $log
    return $output
}

# the sense source's branch current, into VGND
proc sensed {output} {
    set found [regexp -all -inline -line {^i\(vsense\) = (.*)$} $output]
    if {[llength $found] != 2} {
        error "the deck printed i(vsense) [expr {[llength $found] / 2}] times, expected once"
    }
    set value [string trim [lindex $found 1]]
    if {![finite $value]} {
        error "the deck printed i(vsense) = $value"
    }
    return $value
}

# galeak's channel current of one state of the job
proc job_channel {folder when} {
    foreach file {cell.tcl switch.tcl states.csv terminals.csv} {
        if {![file readable [file join $folder $file]]} {
            error "[file join $folder $file] is missing: run make to run the job of $::cell at $::corner_name"
        }
    }
    set job [galeak::mechanisms read_job $folder $::cell]
    set description [dict get $job description]
    if {![dict exists $job measured $when]} {
        error "$folder has no state $when"
    }
    galeak::gates channel $description [galeak::gates chain $description] [dict get $job measured $when]
}

proc agrees {value reference} {
    if {![finite $value] || ![finite $reference] || $reference == 0} {
        error "\"$value\" against \"$reference\" is not a number against a nonzero number"
    }
    expr {abs($value - $reference) <= $::limit * abs($reference)}
}

proc percent {value reference} {
    format %.3g [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

# the device lines of a subcircuit or deck, with the sense net back on VGND
proc device_lines {lines} {
    lmap line $lines {
        expr {[regexp {^X\d+ } $line] ? [regsub -all {(^| )rail( |$)} $line {\1VGND\2}] : [continue]}
    }
}

proc kit_nmos {} {
    set lines {}
    set inside 0
    foreach line [split [read_text $::kit_netlist] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $::cell} {
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [lsort [lsearch -all -inline [device_lines $lines] {* sky130_fd_pr__nfet_01v8 *}]]
        }
        if {$inside} { lappend lines $line }
    }
    error "$::kit_netlist has no subcircuit $::cell"
}

# At ff_100C_1v95 the deck printed 3.852889842399e-11 A and galeak gave
# 3.852889468121e-11 A, 9.71e-6 % apart.
test stacks_pair-1.1 {nand2_1 at ff_100C_1v95: galeak's channel current of !A&B equals the pair deck's VGND branch current within 1 %} -body {
    set deck [sensed [deck_run $deck_name [deck_text]]]
    set galeak [job_channel $job_folder !A&B]
    list $galeak $deck [percent $galeak $deck] [agrees $galeak $deck]
} -match glob -result {* * * 1}

# The swapped deck printed 3.027918015401e-11 A, 27.2 % from galeak's
# figure of !A&B.
test stacks_pair-1.2 {the pair deck in A&!B differs from galeak's channel current of !A&B by more than 1 %} -body {
    set corner [galeak::kit corner [file join $project_root corners] $corner_name]
    set deck [sensed [deck_run ${deck_name}_swapped [swapped [deck_text] [dict get $corner vdd]]]]
    set galeak [job_channel $job_folder !A&B]
    list $galeak $deck [percent $galeak $deck] [agrees $galeak $deck]
} -match glob -result {* * * 0}

test stacks_pair-1.3 {the pair deck holds the kit's two NMOS of nand2_1 as the kit writes them} -body {
    set deck [device_lines [split [read_text [file join $cases_folder $deck_name.sp]] "\n"]]
    set kit [kit_nmos]
    list [llength $deck] [expr {[lsort $deck] eq $kit}]
} -result {2 1}

test stacks_pair-1.4 {the pair deck sets the gmin, abstol, reltol and vntol of the job's deck} -body {
    set values {}
    foreach text [list [deck_text] [read_text [file join $job_folder leakage.sp]]] {
        if {![regexp -line {^\.options (.*)$} $text - options]} {
            error "a deck has no .options line"
        }
        lappend values [lmap key {gmin abstol reltol vntol} {
            expr {[regexp "(?:^| )$key=(\\S+)" $options - value] ? $value : "none"}
        }]
    }
    list [lindex $values 0] [expr {[lindex $values 0] eq [lindex $values 1]}]
} -result {{1e-18 1e-16 1e-6 1e-12} 1}

test stacks_pair-2.1 {a figure just past 1 % of the deck's value fails on either side and one just inside passes} -body {
    list [agrees 1.0101 1.0] [agrees 0.9899 1.0] [agrees 1.0099 1.0] [agrees 0.9901 1.0]
} -result {0 0 1 1}

test stacks_pair-2.2 {a deck output whose branch current cannot be parsed fails} -body {
    set output [deck_run $deck_name [deck_text]]
    regsub -line {^(i\(vsense\) = ).*$} $output {\13.85e-11x} garbled
    sensed $garbled
} -returnCodes error -result {the deck printed i(vsense) = 3.85e-11x}

test stacks_pair-2.3 {a deck output without the branch current, or with it twice, fails} -body {
    set output [deck_run $deck_name [deck_text]]
    regsub -line {^i\(vsense\) = .*$} $output {} missing
    regexp -line {^i\(vsense\) = .*$} $output line
    list [catch {sensed $missing} first] $first [catch {sensed "$output\n$line\n"} second] $second
} -result {1 {the deck printed i(vsense) 0 times, expected once} 1 {the deck printed i(vsense) 2 times, expected once}}

test stacks_pair-2.4 {a missing job folder fails and says to run make} -body {
    job_channel [file join $folder no_job] !A&B
} -returnCodes error -match glob -result {*/no_job/cell.tcl is missing: run make to run the job of sky130_fd_sc_hd__nand2_1 at ff_100C_1v95}

test stacks_pair-2.5 {a zero or garbled deck value fails the comparison} -body {
    list [catch {agrees 0 0}] [catch {agrees 3.85e-11 0}] [catch {agrees 3.85e-11 nan}] [catch {agrees {} 3.85e-11}]
} -result {1 1 1 1}

cleanupTests
