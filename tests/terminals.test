package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch terminals]
set model_file [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

proc device {name model} {
    return [dict create name $name model $model drain d gate g source s bulk b]
}

proc quantities {args} {
    set values {}
    foreach name [galeak::terminals quantities] {
        dict set values $name 0.0
    }
    return [dict merge $values $args]
}

proc rounded {currents} {
    return [lmap {terminal value} $currents {list $terminal [format %.4g $value]}]
}

# hand-made quantities, each of its own size so that a swapped sign or
# terminal shows
test terminals-1.1 {NMOS in forward mode: each terminal from the channel, junctions, GIDL, GISL and impact current} -body {
    rounded [galeak::terminals currents [device XN sky130_fd_pr__nfet_01v8] \
        [quantities id 1e-9 vds 0.5 ibd -2e-12 ibs -3e-13 igidl 5e-14 igisl 7e-15 isub 1.1e-16]]
} -result {{drain 1.002e-09} {gate 0} {source -9.997e-10} {bulk -2.357e-12}}

test terminals-1.2 {NMOS in reverse mode: the channel and impact current move to the source} -body {
    rounded [galeak::terminals currents [device XN sky130_fd_pr__nfet_01v8] \
        [quantities id 1e-9 vds -0.5 ibd -2e-12 ibs -3e-13 igidl 5e-14 igisl 7e-15 isub 1.1e-16]]
} -result {{drain -9.98e-10} {gate 0} {source 1e-09} {bulk -2.357e-12}}

test terminals-1.3 {PMOS in forward mode: every current reversed by the type} -body {
    rounded [galeak::terminals currents [device XP sky130_fd_pr__pfet_01v8_hvt] \
        [quantities id 1e-9 vds 0.5 ibd -2e-12 ibs -3e-13 igidl 5e-14 igisl 7e-15 isub 1.1e-16]]
} -result {{drain -1.002e-09} {gate 0} {source 9.997e-10} {bulk 2.357e-12}}

test terminals-1.4 {PMOS in reverse mode} -body {
    rounded [galeak::terminals currents [device XP sky130_fd_pr__pfet_01v8_hvt] \
        [quantities id 1e-9 vds -0.5 ibd -2e-12 ibs -3e-13 igidl 5e-14 igisl 7e-15 isub 1.1e-16]]
} -result {{drain 9.98e-10} {gate 0} {source -1e-09} {bulk 2.357e-12}}

test terminals-1.5 {gate currents leave through the gate into each other terminal} -body {
    rounded [galeak::terminals currents [device XN sky130_fd_pr__nfet_01v8] \
        [quantities vds 0.5 igs 1e-15 igd 2e-15 igb 4e-15 igcs 8e-15 igcd 1.6e-14]]
} -result {{drain -1.8e-14} {gate 3.1e-14} {source -9e-15} {bulk -4e-15}}

test terminals-1.6 {a device without one quantity fails} -body {
    galeak::terminals currents [device XN sky130_fd_pr__nfet_01v8] [dict remove [quantities vds 0.5] igisl]
} -returnCodes error -errorCode {GALEAK TERMINALS MISSING XN igisl} -result {device XN has no igisl}

test terminals-1.7 {a model that is neither nfet nor pfet fails} -body {
    galeak::terminals currents [device XR sky130_fd_pr__res_generic_po] [quantities vds 0.5]
} -returnCodes error -errorCode {GALEAK SWITCH MODEL sky130_fd_pr__res_generic_po} -match glob -result {*neither nfet nor pfet}

test terminals-1.8 {pin sums add the terminals on each net and skip other nets} -body {
    set devices [list [dict create name X1 model sky130_fd_pr__nfet_01v8 drain Y gate A source VGND bulk VNB] \
        [dict create name X2 model sky130_fd_pr__pfet_01v8_hvt drain Y gate A source VPWR bulk VPB]]
    set measured [dict create X1 [quantities id 3e-12 vds 1.8 ibd -1e-14] X2 [quantities id 1e-15 vds 0.0 ibd -2e-16]]
    rounded [galeak::terminals pins $devices $measured {VPWR VPB VGND VNB A}]
} -result {{VPWR 1e-15} {VPB 2e-16} {VGND -3e-12} {VNB -1e-14} {A 0}}

test terminals-1.9 {a device with no operating point fails the pin sums} -body {
    set devices [list [dict create name X1 model sky130_fd_pr__nfet_01v8 drain Y gate A source VGND bulk VNB]]
    galeak::terminals pins $devices {} {VGND}
} -returnCodes error -errorCode {GALEAK TERMINALS MISSING X1} -result {device X1 has no operating point}

test terminals-1.10 {the vector of a kit device and of a bare MOSFET} -body {
    list [galeak::terminals vector 1 [dict create name X5 model sky130_fd_pr__pfet_01v8_hvt] igidl] \
        [galeak::terminals vector 0 [dict create name M2 model nshort_model] id]
} -result {{@m.x1.x5.msky130_fd_pr__pfet_01v8_hvt[igidl]} {@m.x0.m2[id]}}

# Each terminal of one NMOS and one PMOS against its own source, in the
# states where that terminal's current is at least 1e-13 A, far above the
# branch error of a deck of two devices. The gate currents of these models
# are 0, so the gate is held to 0 on both sides.
set deck [file join $folder terminal_signs.sp]
write_text $deck [string map [list @model_file@ $model_file] [read_text [file join $cases_folder terminal_signs.sp]]]
set printed {}
set current {}
foreach line [split [run_ngspice $deck] "\n"] {
    if {[regexp {^galeak state (\S+)} $line - current]} { continue }
    if {$current ne "" && [regexp {^(\S+) = (\S+)$} $line - name value]} {
        dict set printed $current $name $value
    }
}

proc checked {prefix name model} {
    set result {}
    dict for {state values} $::printed {
        set measured {}
        foreach quantity [galeak::terminals quantities] {
            dict set measured $quantity [dict get $values "@m.[string tolower $name].m$model\[$quantity\]"]
        }
        set summed [galeak::terminals currents [device $name $model] $measured]
        foreach terminal {drain gate source bulk} letter {d g s b} {
            set branch [expr {-[dict get $values "i(v$prefix$letter)"]}]
            set sum [dict get $summed $terminal]
            if {$terminal eq "gate"} {
                if {$branch != 0 || $sum != 0} { lappend result "$state gate $branch $sum" }
            } elseif {abs($branch) >= 1e-13} {
                if {abs($sum - $branch) > 1e-4 * abs($branch)} { lappend result "$state $terminal $branch $sum" }
                dict set ::seen $prefix $terminal 1
            }
        }
    }
    return $result
}

test terminals-2.1 {NMOS: every terminal's summed current equals its branch current within 0.01 %} -body {
    checked n XN sky130_fd_pr__nfet_01v8
} -result {}

test terminals-2.2 {PMOS: every terminal's summed current equals its branch current within 0.01 %} -body {
    checked p XP sky130_fd_pr__pfet_01v8_hvt
} -result {}

test terminals-2.3 {the drain, source and bulk of both devices were each held in some state} -body {
    lmap prefix {n p} {lsort [dict keys [dict get $::seen $prefix]]}
} -result {{bulk drain source} {bulk drain source}}

# the hand check of design review finding 25 on isobufsrc_1
set isobufsrc [file join $folder sky130_fd_sc_hd__lpflow_isobufsrc_1]
run_job $folder sky130_fd_sc_hd__lpflow_isobufsrc_1
set x0 [dict get [galeak::mechanisms read_job $isobufsrc sky130_fd_sc_hd__lpflow_isobufsrc_1] measured A&SLEEP X0]
# the drain voltage from the job's vds, which BSIM4 gives in the NMOS frame
set drain [expr {1.8 - [dict get $x0 vds]}]
set single [file join $folder isobufsrc_1_x0.sp]
write_text $single [string map [list @model_file@ $model_file @drain@ $drain] [read_text [file join $cases_folder isobufsrc_1_x0.sp]]]
regexp -line {^@m.x0.msky130_fd_pr__pfet_01v8_hvt\[igidl\] = (\S+)$} [run_ngspice $single] - alone

test terminals-3.1 {isobufsrc_1 A&SLEEP: X0's GIDL in the job equals a deck of X0 alone at its terminal voltages within 1 %} -body {
    list [format %.3g $alone] [expr {abs([dict get $x0 igidl] - $alone) <= 0.01 * $alone}]
} -result {2.25e-12 1}

test terminals-3.2 {isobufsrc_1 A&SLEEP: the summed VPB current equals the branch current within 0.1 %} -body {
    foreach row [galeak::mechanisms read_branches [file join $isobufsrc branches.csv]] {
        lassign $row when pin branch summed
        if {$when eq "A&SLEEP" && $pin eq "VPB"} { break }
    }
    list [format %.3g $summed] [expr {abs($summed - $branch) <= 0.001 * abs($branch)}]
} -result {2.35e-12 1}

test terminals-3.3 {isobufsrc_1 A&SLEEP: X0's GIDL carries over 95 % of the VPB current} -body {
    expr {[dict get $x0 igidl] / $summed > 0.95}
} -result 1

# Both solvers on the same deck. The job of clkinvkapwr_16 at ss fails its
# current-sum rule at !A, so its deck and log are read here directly.
set solvers [file join $folder solvers]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_16
catch {run_job $solvers $cell [dict create corner ss_n40C_1v44]}
set sparse [file join $solvers $cell leakage.sp]
write_text [file join $solvers $cell klu.sp] [string map {".options gmin" ".options klu\n.options gmin"} [read_text $sparse]]
run_ngspice [file join $solvers $cell klu.sp] -o [file join $solvers $cell klu.log]

proc summed_at {log when} {
    set description [describe_kit_cell lpflow_clkinvkapwr_16 ss_n40C_1v44]
    set states [galeak::states enumerate $description]
    set groups [galeak::characterise groups $description $states [galeak::characterise switch_states $description $states]]
    set blocks [galeak::log parse [read_text $log] $log]
    foreach state [galeak::characterise expected $description $groups] {
        if {[dict get $state when] ne $when} { continue }
        set values [dict get $blocks [list [dict get $state instance] [dict get $state step]] values]
        set measured {}
        dict for {device vectors} [dict get $state devices] {
            dict for {quantity name} $vectors {
                dict set measured $device $quantity [dict get $values $name]
            }
        }
        return [galeak::terminals pins [dict get $description devices] $measured {VPWR KAPWR VPB VGND VNB}]
    }
}
set by_sparse [summed_at [file join $solvers $cell leakage.log] !A]
set by_klu [summed_at [file join $solvers $cell klu.log] !A]

test terminals-4.1 {the two decks ran under different solvers} -body {
    list [regexp {Using SPARSE} [read_text [file join $solvers $cell leakage.log]]] \
        [regexp {Using KLU} [read_text [file join $solvers $cell klu.log]]]
} -result {1 1}

set number 1
foreach pin {VPWR KAPWR VPB VGND VNB} {
    incr number
    test terminals-4.$number "clkinvkapwr_16 !A at ss: the summed $pin current is the same under Sparse and KLU within 1e-18 A" -body {
        set difference [expr {abs([dict get $by_sparse $pin] - [dict get $by_klu $pin])}]
        expr {$difference <= 1e-18 ? "same" : "[format %.3g $difference] A apart"}
    } -result same
}

# the branch residual of isobufsrc_16 at tt under each solver, the reason
# the default solver is kept
set residuals [file join $folder residuals]
set cell sky130_fd_sc_hd__lpflow_isobufsrc_16
run_job $residuals $cell
set sparse [file join $residuals $cell leakage.sp]
write_text [file join $residuals $cell klu.sp] [string map {".options gmin" ".options klu\n.options gmin"} [read_text $sparse]]
run_ngspice [file join $residuals $cell klu.sp] -o [file join $residuals $cell klu.log]

proc largest_residual {log} {
    set largest 0.0
    dict for {key block} [galeak::log parse [read_text $log] $log] {
        set sum 0.0
        dict for {name value} [dict get $block values] {
            if {[string match i(* $name]} { set sum [expr {$sum + $value}] }
        }
        set largest [expr {max($largest, abs($sum))}]
    }
    return [format %.2g $largest]
}

# With one source per pin the residuals were 7.7e-15 A and 1.0e-14 A; the
# body sources took the rounding of the body networks out of them.
test terminals-5.1 {isobufsrc_16 at tt: the largest branch residual is 1e-15 A under Sparse and 8.5e-16 A under KLU} -body {
    list [largest_residual [file join $residuals $cell leakage.log]] [largest_residual [file join $residuals $cell klu.log]]
} -result {1e-15 8.5e-16}

cleanupTests
