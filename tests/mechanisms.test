package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch mechanisms]

proc device {name model drain gate source bulk} {
    return [dict create name $name model $model drain $drain gate $gate source $source bulk $bulk]
}

proc quantities {args} {
    set values {}
    foreach name [galeak::terminals quantities] { dict set values $name 0.0 }
    return [dict merge $values $args]
}

# the job of isobufsrc_1 at tt, its files and their damaged copies
set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
run_job $folder $cell
set job_folder [file join $folder $cell]
set job [galeak::mechanisms read_job $job_folder $cell]
set states [galeak::mechanisms cell $job 1.8]

proc damaged {name pattern replacement} {
    set copy [file join $::folder damaged_$name]
    file delete -force $copy
    file copy $::job_folder $copy
    set path [file join $copy $name]
    write_text $path [regsub $pattern [read_text $path] $replacement]
    return $copy
}

test mechanisms-3.1 {a job without terminals.csv fails} -body {
    set copy [damaged terminals.csv {^} {}]
    file delete [file join $copy terminals.csv]
    galeak::mechanisms read_job $copy $cell
} -returnCodes error -errorCode {GALEAK MECHANISMS FILE *} -match glob -result {*terminals.csv" is missing or unreadable*}

test mechanisms-3.2 {a terminals.csv row with a field missing fails} -body {
    galeak::mechanisms read_job [damaged terminals.csv {,0.000000000000e\+00\n} "\n"] $cell
} -returnCodes error -match glob -result {*has 13 fields, the header 14}

test mechanisms-3.3 {a terminals.csv value that is no number fails} -body {
    galeak::mechanisms read_job [damaged terminals.csv {(\nA&SLEEP,X0,)[^,]*} {\1nan}] $cell
} -returnCodes error -match glob -result {*id of X0 in A&SLEEP is "nan", not a finite number}

test mechanisms-3.4 {a terminals.csv with another header fails} -body {
    galeak::mechanisms read_job [damaged terminals.csv {igidl} {gidl}] $cell
} -returnCodes error -match glob -result {*header "state,device,id,vds,ibd,ibs,gidl,*" is not state, device and the quantities*}

test mechanisms-3.5 {a garbled branches.csv row fails} -body {
    galeak::mechanisms read_branches [file join [damaged branches.csv {(\nA&SLEEP,VPB,)[^,]*} {\1x}] branches.csv]
} -returnCodes error -match glob -result {*row "A&SLEEP,VPB,x,*" is not a state, a pin and three finite currents}

test mechanisms-3.7 {a branches.csv of the old four columns fails} -body {
    galeak::mechanisms read_branches [file join [damaged branches.csv {^state,pin,branch,terminal,cut} {state,pin,branch,summed}] branches.csv]
} -returnCodes error -errorCode {GALEAK MECHANISMS FILE *} -match glob -result {*header "state,pin,branch,summed" is not state, pin, branch, terminal and cut}

test mechanisms-3.8 {a switch.tcl line without the on devices fails} -body {
    galeak::mechanisms read_job [damaged switch.tcl { on \{[^\}]*\}} {}] $cell
} -returnCodes error -errorCode {GALEAK MECHANISMS FILE *} -match glob -result {*has no when and on}

test mechanisms-3.6 {a state with no switch-level values fails} -body {
    set broken [dict replace $job on [dict remove [dict get $job on] A&SLEEP]]
    galeak::mechanisms cell $broken 1.8
} -returnCodes error -errorCode {GALEAK MECHANISMS STATE A&SLEEP} -match glob -result {*state A&SLEEP has no device currents or no switch-level values}

proc state_of {when} {
    foreach state $::states {
        if {[dict get $state when] eq $when} { return $state }
    }
}

proc by_mechanism {parts} {
    set sums {}
    dict for {key value} $parts {
        dict set sums [lindex $key 0] [expr {[dict exists $sums [lindex $key 0]] ? [dict get $sums [lindex $key 0]] + $value : $value}]
    }
    return $sums
}

# By hand from terminals.csv: VPB reaches the bulk of the PMOS devices
# only, and a PMOS's GIDL and GISL flow out of its bulk, so the GIDL part
# of VPB is the plain sum over them of igidl and igisl.
test mechanisms-4.1 {isobufsrc_1 A&SLEEP: the GIDL part of VPB equals the PMOS bulk GIDL and GISL summed by hand} -body {
    set hand 0.0
    foreach name {X0 X4 X5} {
        set values [dict get $job measured A&SLEEP $name]
        set hand [expr {$hand + [dict get $values igidl] + [dict get $values igisl]}]
    }
    set part [dict get [by_mechanism [dict get [state_of A&SLEEP] parts VPB]] gidl]
    list [format %.4g $hand] [expr {abs($part - $hand) <= 1e-6 * $hand}]
} -result {2.311e-12 1}

test mechanisms-4.2 {every pg pin's parts add up to its written current through the cut within 1e-10 of it} -body {
    set misses {}
    foreach state $states {
        dict for {pin current} [dict get $state drawn] {
            set sum [tcl::mathop::+ 0.0 {*}[dict values [dict get $state parts $pin]]]
            if {abs($sum - $current) > 1e-10 * abs($current)} {
                lappend misses "[dict get $state when] $pin $current $sum"
            }
        }
    }
    set misses
} -result {}

proc report_of {cells} {
    return [galeak::mechanisms report tt_025C_1v80 $cells "test"]
}

proc one_cell {name states branches} {
    set description [dict create cell $name ports {A VPWR VGND VPB VNB Y} devices [list \
        [device X1 sky130_fd_pr__nfet_01v8 Y A VGND VNB] [device X2 sky130_fd_pr__pfet_01v8_hvt Y A VPWR VPB]] \
        pins [list [dict create name A direction input] [dict create name Y direction output function !A]] \
        pg_pins {} power {}]
    return [dict create cell $name description $description states $states branches $branches]
}

proc power_state {when x1 x2} {
    return [dict create when $when drawn {} parts {} power [dict create [list subthreshold X1] $x1 [list gidl X2] $x2]]
}

test mechanisms-5.1 {the dominant device is the one of larger mean power, X1 first} -body {
    set text [report_of [list [one_cell cell_a [list [power_state A 3e-12 1e-12]] {{A VPWR 1e-12 1e-12 1e-12}}]]]
    regexp -line {^\| cell_a \| (\S+) \|.*\| ([0-9.]+) \| ([a-z ]+) \|$} $text - device share mechanism
    list $device $share $mechanism
} -result {X1 75.0 subthreshold}

test mechanisms-5.2 {the dominant device is the one of larger mean power, X2 first} -body {
    set text [report_of [list [one_cell cell_a [list [power_state A 1e-12 3e-12]] {{A VPWR 1e-12 1e-12 1e-12}}]]]
    regexp -line {^\| cell_a \| (\S+) \|.*\| ([0-9.]+) \| ([A-Za-z ]+) \|$} $text - device share mechanism
    list $device $share $mechanism
} -result {X2 75.0 {GIDL and GISL}}

proc largest_rows {text heading} {
    set table [lindex [regexp -inline "## $heading\n(.*?)(\n## |\$)" $text] 1]
    regexp -line {^\| cell_a \| ([0-9.e-]+) \| `([^`]*)` \| (\S+) \|} $table - difference when pin
    list $difference $when $pin
}

test mechanisms-5.3 {the largest branch difference from the cut is found whichever row holds it} -body {
    set first [report_of [list [one_cell cell_a [list [power_state A 1e-12 1e-12]] {{A VPWR 1e-12 1e-12 1.5e-12} {!A VPB 2e-12 2e-12 2.1e-12}}]]]
    set second [report_of [list [one_cell cell_a [list [power_state A 1e-12 1e-12]] {{A VPWR 2e-12 2e-12 2.1e-12} {!A VPB 1e-12 1e-12 1.5e-12}}]]]
    lmap text [list $first $second] { largest_rows $text "Branch against cut" }
} -result {{5e-13 A VPWR} {5e-13 !A VPB}}

test mechanisms-5.5 {the largest terminal sum difference from the cut is found whichever row holds it} -body {
    set first [report_of [list [one_cell cell_a [list [power_state A 1e-12 1e-12]] {{A VPWR 1e-12 3e-12 1.002e-12} {!A VPB 2e-12 2.001e-12 2e-12}}]]]
    set second [report_of [list [one_cell cell_a [list [power_state A 1e-12 1e-12]] {{A VPWR 2e-12 2.001e-12 2e-12} {!A VPB 1e-12 3e-12 1.002e-12}}]]]
    lmap text [list $first $second] { largest_rows $text "Terminal sum against cut" }
} -result {{2e-12 A VPWR} {2e-12 !A VPB}}

test mechanisms-5.4 {the shares over all entries add the power of every cell} -body {
    set text [report_of [list [one_cell cell_a [list [power_state A 3e-12 1e-12]] {{A VPWR 1e-12 1e-12 1e-12}}] \
        [one_cell cell_b [list [power_state A 0 4e-12]] {{A VPWR 1e-12 1e-12 1e-12}}]]]
    regexp -line {^\| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $text - a b c d e f
    list $a $b $c
} -result {37.5 62.5 0.0}

test mechanisms-5.6 {a designed-path state stays out of the shares over all entries, and cells left out are named} -body {
    set cells [list [one_cell cell_a [list [power_state A 3e-12 1e-12] [power_state !A 0 8e-5]] {{A VPWR 1e-12 1e-12 1e-12}}]]
    set text [galeak::mechanisms report tt_025C_1v80 $cells "test" {{cell_d {state (no input): sum rule}}} {{cell_a !A}}]
    regexp -line {^\| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $text - a b c
    list $a $b $c [regexp -line {^\| cell_d \| state \(no input\): sum rule \|$} $text] \
        [regexp {left out of this sum, since that current is not leakage: cell_a `!A`\.} $text]
} -result {75.0 25.0 0.0 1 1}

cleanupTests
