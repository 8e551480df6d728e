package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch mechanisms]

proc path {from to current mechanism device {passes 0}} {
    return [dict create from $from to $to current $current mechanism $mechanism device $device passes $passes]
}

proc rounded {parts} {
    set result {}
    foreach key [lsort [dict keys $parts]] {
        lappend result $key [format %.4g [dict get $parts $key]]
    }
    return $result
}

# VPWR feeds net n through an on device; n leaves by an off channel and a
# junction, and VPB adds GIDL into n
set graph [list \
    [path VPWR n 4e-12 channel XON 1] \
    [path VPB n 1e-12 gidl XG] \
    [path n VGND 3e-12 subthreshold XOFF] \
    [path n VNB 2e-12 junction XJ]]

test mechanisms-1.1 {a drawing pin is split in proportion at the net its on device feeds} -body {
    rounded [galeak::mechanisms trace $graph {VPWR VPB VGND VNB} VPWR 4e-12]
} -result {{junction XJ} 1.6e-12 {subthreshold XOFF} 2.4e-12}

test mechanisms-1.2 {a pin that takes current back is followed upstream} -body {
    rounded [dict get [galeak::mechanisms attribute $graph {VPWR 4e-12 VPB 1e-12 VGND -3e-12 VNB -2e-12}] VGND]
} -result {{subthreshold XOFF} -3e-12}

test mechanisms-1.3 {upstream through an on device the sink's current is split by the currents that reach the net} -body {
    set sink [list [path VPWR n 3e-12 subthreshold XOFF] [path VPB n 1e-12 gidl XG] [path n VGND 4e-12 channel XON 1]]
    rounded [dict get [galeak::mechanisms attribute $sink {VPWR 3e-12 VPB 1e-12 VGND -4e-12}] VGND]
} -result {{gidl XG} -1e-12 {subthreshold XOFF} -3e-12}

test mechanisms-1.4 {current through on devices alone from one pin to another is an on path} -body {
    set short [list [path VPWR n 5e-6 channel XA 1] [path n VGND 5e-6 channel XB 1]]
    rounded [dict get [galeak::mechanisms attribute $short {VPWR 5e-6 VGND -5e-6}] VPWR]
} -result {{path XB} 5e-06}

test mechanisms-1.5 {a chain of on devices is followed to its end} -body {
    set chain [list [path VPWR a 2e-12 channel X1 1] [path a b 2e-12 channel X2 1] [path b c 2e-12 channel X3 1] [path c VGND 2e-12 gidl X4]]
    rounded [galeak::mechanisms trace $chain {VPWR VGND} VPWR 2e-12]
} -result {{gidl X4} 2e-12}

proc device {name model drain gate source bulk} {
    return [dict create name $name model $model drain $drain gate $gate source $source bulk $bulk]
}

proc quantities {args} {
    set values {}
    foreach name [galeak::terminals quantities] { dict set values $name 0.0 }
    return [dict merge $values $args]
}

test mechanisms-2.1 {paths turn each current positive, name off channels subthreshold and merge GISL into GIDL} -body {
    set devices [list [device X1 sky130_fd_pr__nfet_01v8 Y A VGND VNB] [device X2 sky130_fd_pr__pfet_01v8_hvt Y A VPWR VPB]]
    set measured [dict create X1 [quantities id 2e-12 vds 1.8 igisl 3e-15] X2 [quantities id 5e-13 vds 0.01]]
    lmap path [galeak::mechanisms paths $devices $measured {X1}] {
        list [dict get $path from] [dict get $path to] [format %.3g [dict get $path current]] [dict get $path mechanism] [dict get $path passes]
    }
} -result {{Y VGND 2e-12 subthreshold 0} {VGND VNB 3e-15 gidl 0} {VPWR Y 5e-13 channel 1}}

test mechanisms-2.2 {a device with no operating point fails} -body {
    galeak::mechanisms paths [list [device X1 sky130_fd_pr__nfet_01v8 Y A VGND VNB]] {} {}
} -returnCodes error -errorCode {GALEAK MECHANISMS DEVICE X1} -result {device X1 has no operating point}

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
} -returnCodes error -match glob -result {*row "A&SLEEP,VPB,x,*" is not a state, a pin and two finite currents}

test mechanisms-3.6 {a state with no switch-level values fails} -body {
    set broken [dict set job off [dict remove [dict get $job off] A&SLEEP]]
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

test mechanisms-4.2 {every pg pin's parts add up to its current within 1e-6 of it} -body {
    set misses {}
    foreach state $states {
        dict for {pin current} [dict get $state drawn] {
            set sum [tcl::mathop::+ 0.0 {*}[dict values [dict get $state parts $pin]]]
            if {abs($sum - $current) > 1e-6 * abs($current)} {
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
    set text [report_of [list [one_cell cell_a [list [power_state A 3e-12 1e-12]] {{A VPWR 1e-12 1e-12}}]]]
    regexp -line {^\| cell_a \| (\S+) \|.*\| ([0-9.]+) \| ([a-z ]+) \|$} $text - device share mechanism
    list $device $share $mechanism
} -result {X1 75.0 subthreshold}

test mechanisms-5.2 {the dominant device is the one of larger mean power, X2 first} -body {
    set text [report_of [list [one_cell cell_a [list [power_state A 1e-12 3e-12]] {{A VPWR 1e-12 1e-12}}]]]
    regexp -line {^\| cell_a \| (\S+) \|.*\| ([0-9.]+) \| ([A-Za-z ]+) \|$} $text - device share mechanism
    list $device $share $mechanism
} -result {X2 75.0 {GIDL and GISL}}

test mechanisms-5.3 {the largest branch difference is found whichever row holds it} -body {
    set first [report_of [list [one_cell cell_a [list [power_state A 1e-12 1e-12]] {{A VPWR 1e-12 1.5e-12} {!A VPB 2e-12 2.1e-12}}]]]
    set second [report_of [list [one_cell cell_a [list [power_state A 1e-12 1e-12]] {{A VPWR 2e-12 2.1e-12} {!A VPB 1e-12 1.5e-12}}]]]
    lmap text [list $first $second] {
        regexp -line {^\| cell_a \| ([0-9.e-]+) \| `([^`]*)` \| (\S+) \|} $text - difference when pin
        list $difference $when $pin
    }
} -result {{5e-13 A VPWR} {5e-13 !A VPB}}

test mechanisms-5.4 {the shares over all entries add the power of every cell} -body {
    set text [report_of [list [one_cell cell_a [list [power_state A 3e-12 1e-12]] {{A VPWR 1e-12 1e-12}}] \
        [one_cell cell_b [list [power_state A 0 4e-12]] {{A VPWR 1e-12 1e-12}}]]]
    regexp -line {^\| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $text - a b c d e f
    list $a $b $c
} -result {37.5 62.5 0.0}

cleanupTests
