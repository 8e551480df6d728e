source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch compatibility]
set kit sky130_fd_sc_hd
set corner_name ff_100C_1v95
set corner [galeak::kit corner [file join $project_root corners] $corner_name]
set paths [galeak::kit paths $kit $corner_name]
set spinit [file join $env(PDK_ROOT) sky130A libs.tech combined spinit]
set clkinvkapwr_16 ${kit}__lpflow_clkinvkapwr_16

# The kit draws most lpflow PMOS at exactly W = 1 um, where a bin of
# pfet_01v8_hvt ends and the next begins. Under the kit's ngbehavior=hsa
# such a device takes the bin that starts there and draws within a few
# percent of one at W = 1.01 um. Without it ngspice takes the bin below,
# which at ff and 100 C draws about a third more.
proc edge_deck {name width} {
    set path [file join $::folder $name $name.sp]
    write_text $path [fill [read_text [file join $::cases_folder pfet_bin_edge.sp]] [list \
        @model_file@ [dict get $::paths models] @process@ [dict get $::corner process] \
        @temp@ [dict get $::corner temp] @vdd@ [dict get $::corner vdd] @width@ $width]]
    return $path
}

proc drain_current {text source} {
    if {![regexp -line {^i\(vd\) = (\S+)$} $text - current] || ![finite $current]} {
        error "$source prints no drain current"
    }
    return $current
}

proc job_runner {width} {
    set deck [edge_deck job_$width $width]
    set log [file rootname $deck].log
    drain_current [galeak::characterise::RunNgspice $deck $log $::spinit] $log
}

proc replay_runner {width} {
    set deck [edge_deck replay_$width $width]
    set run [file dirname $deck]
    drain_current [galeak::replay::Ngspice $run [file tail $deck] replay.log $::spinit] [file join $run replay.log]
}

proc bench_runner {width} {
    set deck [edge_deck bench_$width $width]
    set log [file rootname $deck].log
    run_ngspice $deck -o $log
    drain_current [read_text $log] $log
}

proc edge_agrees {runner} {
    set edge [$runner 1]
    set beside [$runner 1.01]
    if {[relative $edge $beside] <= 0.05} {
        return agrees
    }
    format {%.4g A at W = 1 um against %.4g A at W = 1.01 um} $edge $beside
}

test compatibility-1.1 {the job's ngspice runner gives a PMOS on the bin edge W = 1 um the current of one at 1.01 um within 5 %} -body {
    edge_agrees job_runner
} -result agrees

test compatibility-1.2 {the replay's ngspice runner does the same} -body {
    edge_agrees replay_runner
} -result agrees

test compatibility-1.3 {the tests' own ngspice runner does the same} -body {
    edge_agrees bench_runner
} -result agrees

# the flat deck in a folder of its own, with or without the kit's spinit
# beside it as .spiceinit, run here by exec and no runner of the project
proc kit_deck_kapwr {name init} {
    set run [file join $::folder $name]
    file delete -force $run
    set path [file join $run $name.sp]
    write_text $path [fill [read_text [file join $::cases_folder clkinvkapwr_16_kit.sp]] [list \
        @model_file@ [dict get $::paths models] @process@ [dict get $::corner process] \
        @netlist@ [dict get $::paths spice] @temp@ [dict get $::corner temp] @vdd@ [dict get $::corner vdd]]]
    if {$init} {
        file copy $::spinit [file join $run .spiceinit]
    }
    set log [file join $run $name.log]
    set caller [pwd]
    cd $run
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec ngspice -b $path -o $log 2>@1} output]
    cd $caller
    if {$failed} {
        error "ngspice failed on $path: $output"
    }
    set text [read_text $log]
    if {![regexp -line {^i\(vkapwr\) = (\S+)$} $text - current] || ![finite $current]} {
        error "$log prints no KAPWR current"
    }
    expr {abs($current) * [dict get $::corner vdd]}
}

proc written_kapwr {} {
    written_entry [file join $::project_root build lib $::corner_name ${::kit}__${::corner_name}_galeak.lib] \
        $::clkinvkapwr_16 KAPWR A
}

test compatibility-2.1 {the written clkinvkapwr_16 KAPWR entry at A and ff_100C_1v95 against the kit's netlist run flat with the kit's spinit, within 1 %} -body {
    set written [written_kapwr]
    set flat [kit_deck_kapwr with_spinit 1]
    if {[relative $written $flat] <= 0.01} {
        return agrees
    }
    format {written %.6g W, flat %.6g W} $written $flat
} -result agrees

test compatibility-2.2 {the same flat deck without the spinit lies more than 10 % away, so the deck tells the two modes apart} -body {
    expr {[relative [kit_deck_kapwr with_spinit 1] [kit_deck_kapwr without_spinit 0]] > 0.10}
} -result 1

# runners given another initialisation than the kit's
proc job_with {spinit} {
    set deck [edge_deck job_init 1]
    galeak::characterise::RunNgspice $deck [file rootname $deck].log $spinit
}

proc replay_with {spinit} {
    set deck [edge_deck replay_init 1]
    galeak::replay::Ngspice [file dirname $deck] [file tail $deck] replay.log $spinit
}

test compatibility-3.1 {the job's runner fails when the kit's spinit is missing} -body {
    job_with [file join $folder nokit spinit]
} -returnCodes error -errorCode [list GALEAK KIT MISSING [file join $folder nokit spinit]] -match glob -result {*initialisation*missing*}

test compatibility-3.2 {the job's runner fails on a log that shows no compatibility mode} -body {
    job_with [file join $cases_folder spinit_no_mode]
} -returnCodes error -errorCode {GALEAK JOB MODE} -match glob -result {*without the kit's compatibility mode hsa}

test compatibility-3.3 {the job's runner fails on a log that shows the mode hs without a} -body {
    job_with [file join $cases_folder spinit_hs_only]
} -returnCodes error -errorCode {GALEAK JOB MODE} -match glob -result {*without the kit's compatibility mode hsa}

test compatibility-3.4 {the replay's runner fails when the kit's spinit is missing} -body {
    replay_with [file join $folder nokit spinit]
} -returnCodes error -errorCode [list GALEAK REPLAY SPINIT [file join $folder nokit spinit]] -match glob -result {*initialisation*missing*}

test compatibility-3.5 {the replay's runner fails on a log that shows no compatibility mode} -body {
    replay_with [file join $cases_folder spinit_no_mode]
} -returnCodes error -errorCode {GALEAK REPLAY MODE replay_init.sp} -match glob -result {*without the kit's compatibility mode hsa}

test compatibility-3.6 {the replay's runner fails on a log that shows the mode hs without a} -body {
    replay_with [file join $cases_folder spinit_hs_only]
} -returnCodes error -errorCode {GALEAK REPLAY MODE replay_init.sp} -match glob -result {*without the kit's compatibility mode hsa}

cleanupTests
