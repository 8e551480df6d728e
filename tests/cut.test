package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch cut]

proc device {name model drain gate source bulk} {
    return [dict create name $name model $model drain $drain gate $gate source $source bulk $bulk]
}

proc nmos {name drain gate source} {
    return [device $name sky130_fd_pr__nfet_01v8 $drain $gate $source VNB]
}

proc pmos {name drain gate source} {
    return [device $name sky130_fd_pr__pfet_01v8_hvt $drain $gate $source VPB]
}

proc quantities {args} {
    set values {}
    foreach name [galeak::terminals quantities] { dict set values $name 0.0 }
    return [dict merge $values $args]
}

# The channel current of device name that leaves no current on net, so
# that the hand-made quantities keep Kirchhoff's law at an internal net.
proc balanced {devices measuredName name net} {
    upvar 1 $measuredName measured
    set into {}
    foreach id {0.0 1.0} {
        dict set measured $name id $id
        lappend into [dict get [galeak::terminals pins $devices $measured [list $net]] $net]
    }
    lassign $into rest slope
    dict set measured $name id [expr {-$rest / ($slope - $rest)}]
}

# every pin's cut sum against its terminal sum, as the largest difference
proc largest_difference {devices measured pins on} {
    set terminal [galeak::terminals pins $devices $measured $pins]
    set cut [galeak::cut sums $devices $measured $pins $on]
    set largest 0.0
    foreach pin $pins {
        set largest [expr {max($largest, abs([dict get $terminal $pin] - [dict get $cut $pin]))}]
    }
    return $largest
}

proc within {largest} {
    expr {$largest <= 1e-20 ? "within 1e-20 A" : "[format %.3g $largest] A apart"}
}

proc sorted_regions {regions} {
    set result {}
    foreach net [lsort [dict keys $regions]] {
        lappend result $net [dict get $regions $net]
    }
    return $result
}

# VPWR drives Y through an on PMOS, an off NMOS leaks from Y to VGND. Each
# quantity has its own size so that a swapped sign or terminal shows.
set stack [list [pmos XP Y A VPWR] [nmos XN Y A VGND]]
set stack_measured [dict create \
    XP [quantities vds 2e-9 ibd -3e-17 ibs -5e-17 igidl 7e-18] \
    XN [quantities id 3e-12 vds 1.8 ibd -2e-13 ibs -1.1e-17 igidl 5e-14 igisl 2e-19 isub 4e-20]]
balanced $stack stack_measured XP Y
set pins {VPWR VPB VGND VNB A}

test cut-1.1 {a two-device stack: the on PMOS joins Y to VPWR and the off NMOS crosses VPWR's cut} -body {
    list [sorted_regions [galeak::cut regions $stack $pins {XP}]] \
        [lmap path [dict get [galeak::cut paths $stack $stack_measured $pins {XP}] VPWR] {
            list [lindex $path 0] [lindex $path 1] [format %.3g [lindex $path 2]]
        }]
} -result {{A A VGND VGND VNB VNB VPB VPB VPWR VPWR Y VPWR} {{junction XP -3e-17} {junction XP -5e-17} {gidl XP -7e-18} {subthreshold XN 3e-12} {junction XN 2e-13} {gidl XN 5e-14} {impact XN 4e-20}}}

test cut-1.2 {a two-device stack: each cut sum equals the terminal sum} -body {
    within [largest_difference $stack $stack_measured $pins {XP}]
} -result {within 1e-20 A}

# The PMOS quantities are in the NMOS frame, so its junction and GIDL
# currents enter VPWR's region from VPB.
test cut-1.3 {a two-device stack: VPWR's cut sum is the NMOS's paths out of Y less the PMOS's paths in from VPB, by hand} -body {
    set hand [expr {3e-12 + 2e-13 + 5e-14 + 4e-20 - 3e-17 - 5e-17 - 7e-18}]
    set cut [dict get [galeak::cut sums $stack $stack_measured $pins {XP}] VPWR]
    list [format %.6g $cut] [expr {abs($cut - $hand) <= 1e-24}]
} -result {3.24991e-12 1}

test cut-1.6 {GISL crosses as GIDL, from VGND's region into VNB's} -body {
    lmap path [dict get [galeak::cut paths $stack $stack_measured $pins {XP}] VNB] {
        list [lindex $path 0] [lindex $path 1] [format %.3g [lindex $path 2]]
    }
} -result {{junction XN -2e-13} {junction XN -1.1e-17} {gidl XN -5e-14} {gidl XN -2e-19} {impact XN -4e-20}}

test cut-1.4 {two on devices in parallel: neither channel is counted, and each cut sum equals the terminal sum} -body {
    set devices [list [pmos XP1 Y A VPWR] [pmos XP2 VPWR A Y] [nmos XN Y A VGND]]
    set measured [dict create XP1 [quantities id 1.7e-9 vds 3e-9 ibd -4e-17] XP2 [quantities vds -3e-9 ibs -6e-17] \
        XN [quantities id 2e-12 vds 1.8 ibd -1e-13]]
    balanced $devices measured XP2 Y
    set crossing [dict get [galeak::cut paths $devices $measured $pins {XP1 XP2}] VPWR]
    list [lsort -unique [lmap path $crossing {lindex $path 1}]] [within [largest_difference $devices $measured $pins {XP1 XP2}]]
} -result {{XN XP1 XP2} {within 1e-20 A}}

test cut-1.5 {two on devices in parallel: no channel crosses a cut} -body {
    set devices [list [pmos XP1 Y A VPWR] [pmos XP2 VPWR A Y] [nmos XN Y A VGND]]
    set measured [dict create XP1 [quantities id 1.7e-9 vds 3e-9] XP2 [quantities id -1.7e-9 vds -3e-9] XN [quantities id 2e-12 vds 1.8]]
    set result {}
    dict for {pin crossing} [galeak::cut paths $devices $measured $pins {XP1 XP2}] {
        foreach path $crossing {
            if {[lindex $path 0] in {path subthreshold}} { lappend result $pin [lindex $path 1] }
        }
    }
    set result
} -result {VPWR XN VGND XN}

# VPWR joined to VGND by four on NMOS devices through a, b and c, as in
# the bleeder but with an odd count of nets between the pins. Each drain
# lies below its source, as in the kit's bleeder, so every device runs in
# reverse mode.
set short [list [nmos X1 a S VPWR] [nmos X2 b S a] [nmos X3 c S b] [nmos X4 VGND S c]]
set short_measured [dict create X1 [quantities id 5e-5 vds -0.5 ibd -1e-14 ibs -2e-14] \
    X2 [quantities vds -0.4 ibs -3e-14] X3 [quantities vds -0.4 ibd -4e-14] X4 [quantities vds -0.5 ibd -5e-14 ibs -6e-14]]
balanced $short short_measured X2 a
balanced $short short_measured X3 b
balanced $short short_measured X4 c
set short_on {X1 X2 X3 X4}

test cut-2.1 {two pins joined by on channels: the regions grow level by level, and the earlier pin takes a net both reach at once} -body {
    list [sorted_regions [galeak::cut regions $short {VGND VPWR VNB} $short_on]] \
        [sorted_regions [galeak::cut regions $short {VPWR VGND VNB} $short_on]]
} -result {{VGND VGND VNB VNB VPWR VPWR a VPWR b VGND c VGND} {VGND VGND VNB VNB VPWR VPWR a VPWR b VPWR c VGND}}

test cut-2.2 {two pins joined by an on channel: the channel is counted once on each side} -body {
    lmap pins {{VGND VPWR VNB} {VPWR VGND VNB}} {
        set crossing [galeak::cut paths $short $short_measured $pins $short_on]
        lmap pin {VPWR VGND} {
            lmap path [dict get $crossing $pin] {
                if {[lindex $path 0] ne "path"} { continue }
                list [lindex $path 1] [format %.4g [lindex $path 2]]
            }
        }
    }
} -result {{{{X2 5e-05}} {{X2 -5e-05}}} {{{X3 5e-05}} {{X3 -5e-05}}}}

test cut-2.3 {two pins joined by on channels: each cut sum equals the terminal sum, in either pin order} -body {
    lmap pins {{VGND VPWR VNB} {VPWR VGND VNB}} {
        within [largest_difference $short $short_measured $pins $short_on]
    }
} -result {{within 1e-20 A} {within 1e-20 A}}

# Two off PMOS devices in series: the net between them is in no region.
set floating [list [pmos XT n A VPWR] [pmos XB Y B n] [nmos XN Y A VGND]]
set floating_measured [dict create XT [quantities id 4e-13 vds 1.2 ibs -2e-17 igidl 3e-15] \
    XB [quantities vds 0.5 ibd -1e-16 igisl 6e-16] XN [quantities vds 1e-9 ibd -5e-14]]
balanced $floating floating_measured XB n
balanced $floating floating_measured XN Y
set floating_pins {VPWR VPB VGND VNB A B}

test cut-3.1 {an internal net that no on channel joins to any pin is in no region} -body {
    set regions [galeak::cut regions $floating $floating_pins {XN}]
    list [dict exists $regions n] [dict get $regions Y]
} -result {0 VGND}

test cut-3.2 {an internal net in no region: each cut sum equals the terminal sum} -body {
    within [largest_difference $floating $floating_measured $floating_pins {XN}]
} -result {within 1e-20 A}

test cut-4.1 {a device called on where it is off: each cut sum still equals the terminal sum} -body {
    within [largest_difference $stack $stack_measured $pins {XP XN}]
} -result {within 1e-20 A}

test cut-4.2 {a device called off where it is on: each cut sum still equals the terminal sum} -body {
    within [largest_difference $stack $stack_measured $pins {}]
} -result {within 1e-20 A}

test cut-4.3 {the classification moves which paths cross, not the value} -body {
    lmap on {{XP} {XP XN} {}} {
        format %.6g [dict get [galeak::cut sums $stack $stack_measured $pins $on] VPWR]
    }
} -result {3.24991e-12 3.24991e-12 3.24991e-12}

test cut-5.1 {a device with no operating point fails} -body {
    galeak::cut sums $stack [dict remove $stack_measured XN] $pins {XP}
} -returnCodes error -errorCode {GALEAK CUT DEVICE XN} -result {device XN has no operating point}

test cut-5.2 {a garbled device quantity fails} -body {
    galeak::cut sums $stack [dict replace $stack_measured XN [dict replace [dict get $stack_measured XN] ibd 1.2.3]] $pins {XP}
} -returnCodes error -errorCode {GALEAK CUT VALUE XN ibd} -result {device XN: ibd is "1.2.3", not a finite number}

test cut-5.3 {a pin named twice fails} -body {
    galeak::cut regions $stack {VPWR VGND VPWR} {XP}
} -returnCodes error -errorCode {GALEAK CUT PIN VPWR} -result {pin VPWR is named twice}

# clkinvkapwr_16 !A at ss, the job's deck under Sparse and KLU at three
# abstol values. The job fails its current-sum rule at !A, so its deck is
# run here directly.
set kapwr sky130_fd_sc_hd__lpflow_clkinvkapwr_16
set solvers [file join $folder solvers]
catch {run_job $solvers $kapwr [dict create corner ss_n40C_1v44]}
set kapwr_description [describe_kit_cell lpflow_clkinvkapwr_16 ss_n40C_1v44]
set kapwr_states [galeak::states enumerate $kapwr_description]
set kapwr_switched [galeak::characterise switch_states $kapwr_description $kapwr_states]
set kapwr_groups [galeak::characterise groups $kapwr_description $kapwr_states $kapwr_switched]
set kapwr_pins [galeak::characterise pins $kapwr_description]
set kapwr_deck [read_text [file join $solvers $kapwr leakage.sp]]

proc measured_at {log when} {
    set blocks [galeak::log parse [read_text $log] $log]
    foreach state [galeak::characterise expected $::kapwr_description $::kapwr_groups] {
        if {[dict get $state when] ne $when} { continue }
        set values [dict get $blocks [list [dict get $state instance] [dict get $state step]] values]
        set measured {}
        dict for {device vectors} [dict get $state devices] {
            dict for {quantity name} $vectors {
                dict set measured $device $quantity [dict get $values $name]
            }
        }
        return $measured
    }
}

foreach item $kapwr_switched {
    if {[dict get $item when] eq "!A"} { set kapwr_on [dict get $item on] }
}
set runs {}
foreach solver {sparse klu} {
    foreach abstol {1e-16 1e-18 1e-20} {
        set deck [regsub {abstol=\S+} $kapwr_deck "abstol=$abstol"]
        if {$solver eq "klu"} {
            set deck [string map {".options gmin" ".options klu\n.options gmin"} $deck]
        }
        set path [file join $solvers $kapwr $solver-$abstol.sp]
        write_text $path $deck
        run_ngspice $path -o [file join $solvers $kapwr $solver-$abstol.log]
        set measured [measured_at [file join $solvers $kapwr $solver-$abstol.log] !A]
        dict set runs "$solver $abstol" cut [galeak::cut sums [dict get $kapwr_description devices] $measured $kapwr_pins $kapwr_on]
        dict set runs "$solver $abstol" terminal [galeak::terminals pins [dict get $kapwr_description devices] $measured $kapwr_pins]
    }
}

# the figures that doc/method.rst quotes
foreach {run sums} $runs {
    puts [format "cut-6 %-12s KAPWR terminal %.10e cut %.10e  VNB cut %.10e  VGND cut %.10e" $run \
        [dict get $sums terminal KAPWR] [dict get $sums cut KAPWR] [dict get $sums cut VNB] [dict get $sums cut VGND]]
}

proc spread {kind pin} {
    set values [lmap {run sums} $::runs {dict get $sums $kind $pin}]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

test cut-6.1 {the six runs of clkinvkapwr_16 !A at ss ran under both solvers} -body {
    lmap run [dict keys $runs] {
        lassign $run solver abstol
        regexp [expr {$solver eq "klu" ? "Using KLU" : "Using SPARSE"}] [read_text [file join $solvers $kapwr $solver-$abstol.log]]
    }
} -result {1 1 1 1 1 1}

set number 1
foreach pin {VPWR KAPWR VPB VGND VNB} {
    incr number
    test cut-6.$number "clkinvkapwr_16 !A at ss: $pin's cut sum is the same in the six runs within 1e-18 A" -body {
        set width [spread cut $pin]
        expr {$width <= 1e-18 ? "same" : "[format %.3g $width] A apart"}
    } -result same
}

# The case holds the KAPWR terminal sum to a spread over 1e-16 A, and in
# the runs it spreads 6.73e-17 A. It stands in signoff/pending.
test cut-6.7 {clkinvkapwr_16 !A at ss: KAPWR's terminal sum, which runs through the on PMOS devices, spreads wider than 1e-16 A over the six runs} -body {
    expr {[spread terminal KAPWR] > 1e-16}
} -result 1

# bleeder_1 with SHORT high, as a test job: the on stack joins VPWR to VGND
set bleeder sky130_fd_sc_hd__lpflow_bleeder_1
run_job $folder $bleeder
set bleeder_job [galeak::mechanisms read_job [file join $folder $bleeder] $bleeder]
set bleeder_description [dict get $bleeder_job description]
set bleeder_pins [galeak::characterise pins $bleeder_description]
set bleeder_on [dict get $bleeder_job on SHORT]
foreach row [galeak::mechanisms read_branches [file join $folder $bleeder branches.csv]] {
    lassign $row when pin branch terminal cut
    if {$when eq "SHORT" && $pin eq "VPWR"} { break }
}

test cut-7.1 {bleeder_1 SHORT at tt: VPWR's cut sum equals its terminal sum within 0.1 %} -body {
    list [format %.3g $cut] [expr {abs($cut - $terminal) <= 0.001 * max(abs($cut), abs($terminal))}]
} -result {5.26e-05 1}

test cut-7.2 {bleeder_1 SHORT at tt: one on channel joins VPWR's region to VGND's, and it carries VPWR's branch current within 0.1 %} -body {
    set regions [galeak::cut regions [dict get $bleeder_description devices] $bleeder_pins $bleeder_on]
    set joining {}
    foreach device [dict get $bleeder_description devices] {
        if {[dict get $device name] ni $bleeder_on} { continue }
        set ends [lmap end {drain source} {dict get $regions [dict get $device $end]}]
        if {[lindex $ends 0] ne [lindex $ends 1]} {
            lappend joining [dict get $device name] [lsort $ends]
            set carried [expr {abs([dict get $bleeder_job measured SHORT [dict get $device name] id])}]
        }
    }
    list $joining [expr {abs($carried - $branch) <= 0.001 * $branch}]
} -result {{X1 {VGND VPWR}} 1}

test cut-7.3 {bleeder_1 SHORT at tt: a region grown from VPWR alone swallows VGND and leaves only the paths into VNB} -body {
    set alone [galeak::cut sums [dict get $bleeder_description devices] [dict get $bleeder_job measured SHORT] {VPWR} $bleeder_on]
    format %.3g [dict get $alone VPWR]
} -result 4.21e-11

cleanupTests
