source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch errors]

# a kit tree whose files are the real ones, but for the SPICE netlist
proc fake_kit {name netlist} {
    set real [file join $::env(PDK_ROOT) sky130A]
    set root [file join $::folder $name]
    set reference [file join $root sky130A libs.ref sky130_fd_sc_hd]
    file mkdir $reference [file join $root sky130A libs.tech]
    foreach part {lib lef} {
        file link -symbolic [file join $reference $part] [file join $real libs.ref sky130_fd_sc_hd $part]
    }
    file link -symbolic [file join $root sky130A libs.tech combined] [file join $real libs.tech combined]
    if {$netlist ne ""} {
        write_text [file join $reference spice sky130_fd_sc_hd.spice] $netlist
    }
    return $root
}

set netlist [read_text [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
# the PMOS gated by the inverted A now takes A itself, so X sits at neither rail
set broken [fake_kit broken [string map {"X5 a_265_297# a_74_47# X VPB" "X5 a_265_297# A X VPB"} $netlist]]
set missing [fake_kit missing {}]
set cells [file join $folder cells.txt]
write_text $cells "sky130_fd_sc_hd__lpflow_isobufsrc_1\n"

test errors-1.1 {an unknown cell fails and names it} -body {
    run_galeak $env(PDK_ROOT) characterise tt_025C_1v80 sky130_fd_sc_hd__nand9_1 -build $folder
} -result {1 {galeak: job sky130_fd_sc_hd__nand9_1 at tt_025C_1v80 failed: cell "sky130_fd_sc_hd__nand9_1" is not in /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}}

test errors-1.2 {an unknown corner fails and names it} -body {
    run_galeak $env(PDK_ROOT) characterise tt_125C_9v99 sky130_fd_sc_hd__lpflow_isobufsrc_1 -build $folder
} -match glob -result {1 {galeak: unknown corner "tt_125C_9v99" (no file */corners/tt_125C_9v99.tcl)}}

test errors-1.3 {a wrong kit name fails} -body {
    run_galeak $env(PDK_ROOT) characterise tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1 -kit nokit -build $folder
} -match glob -result {1 {galeak: job * failed: unknown kit "nokit" (known: sky130_fd_sc_hd)}}

test errors-1.4 {a missing kit file fails and names its path} -body {
    run_galeak $missing characterise tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1 -build $folder
} -match glob -result {1 {galeak: job * failed: SPICE netlist "*/missing/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" is missing or unreadable}}

test errors-1.5 {a missing ngspice fails the job and says so} -body {
    set saved $env(PATH)
    set env(PATH) /usr/bin:/bin
    set result [run_galeak $env(PDK_ROOT) characterise tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1 -build [file join $folder no_ngspice]]
    set env(PATH) $saved
    set result
} -result {1 {galeak: job sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80 failed: ngspice is not on PATH}}

test errors-2.1 {a failed job names the cell, keeps its deck and log, and writes no state table} -body {
    set build [file join $folder broken_build]
    set result [run_galeak $broken characterise tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1 -build $build]
    set job [file join $build tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1]
    list {*}$result [file exists [file join $job states.csv]] [file exists [file join $job leakage.sp]] [file exists [file join $job leakage.log]]
} -match glob -result {1 {galeak: job sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80 failed: *: state A&!SLEEP: v(x_0) is * V, more than 10.0 % of VDD from 1.8 V} 0 1 1}

test errors-2.2 {a failed job leaves no library, not even an old one} -body {
    set build [file join $folder broken_build]
    set output [file join $folder broken.lib]
    write_text $output "an old library\n"
    list {*}[run_galeak $broken liberty tt_025C_1v80 -cells $cells -build $build -output $output] \
        [file exists $output] [file exists $output.tmp]
} -match glob -result {1 {galeak: sky130_fd_sc_hd__lpflow_isobufsrc_1 has no state table */states.csv (its job failed or did not run)} 0 0}

test errors-2.3 {an unknown corner writes no library} -body {
    set output [file join $folder unknown.lib]
    list {*}[run_galeak $env(PDK_ROOT) liberty tt_125C_9v99 -cells $cells -build $folder -output $output] [file exists $output]
} -match glob -result {1 {galeak: unknown corner "tt_125C_9v99"*} 0}

test errors-3.1 {a wrong subcommand prints the usage} -body {
    run_galeak $env(PDK_ROOT) characterize tt_025C_1v80
} -match glob -result {2 {       galeak replay LIBRARY*}}

cleanupTests
