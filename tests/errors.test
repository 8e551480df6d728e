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
    run_galeak $env(PDK_ROOT) characterise nocorner sky130_fd_sc_hd__lpflow_isobufsrc_1 -build $folder
} -match glob -result {1 {galeak: unknown corner "nocorner" (no file */corners/nocorner.tcl)}}

test errors-1.3 {a wrong kit name fails} -body {
    run_galeak $env(PDK_ROOT) characterise tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1 -kit nokit -build $folder
} -match glob -result {1 {galeak: job * failed: unknown kit "nokit" (known: sky130_fd_sc_hd, sky130_fd_sc_hdll)}}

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

test errors-2.1 {a job refused by the output-level rule names the cell and the rule, keeps its deck and log, and writes no state table} -body {
    set build [file join $folder broken_build]
    set result [run_galeak $broken characterise tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1 -build $build]
    set job [file join $build tt_025C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_1]
    list {*}$result [file exists [file join $job states.csv]] [file exists [file join $job leakage.sp]] [file exists [file join $job leakage.log]] \
        [lindex [galeak::characterise outcome $job] 0]
} -match glob -result {0 {refused, left out of the library: job sky130_fd_sc_hd__lpflow_isobufsrc_1 at tt_025C_1v80 failed: *: state A&!SLEEP: v(x_0) is * V, more than 10.0 % of VDD from 1.8 V} 0 1 1 refused}

test errors-2.2 {a refused cell that no pending row names leaves no library, not even an old one} -body {
    set build [file join $folder broken_build]
    set output [file join $folder broken.lib]
    write_text $output "an old library\n"
    list {*}[run_galeak $broken liberty tt_025C_1v80 -cells $cells -build $build -output $output] \
        [file exists $output] [file exists $output.tmp]
} -match glob -result {1 {galeak: sky130_fd_sc_hd__lpflow_isobufsrc_1 is left out at tt_025C_1v80 but stands in no pending row galeak:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_1/tt_025C_1v80/present (its job: *: state A&!SLEEP: v(x_0) is * V, more than 10.0 % of VDD from 1.8 V)} 0 0}

test errors-2.2.1 {a refused cell that a pending row names is left out, and a library with no cell left fails} -body {
    set build [file join $folder broken_build]
    set output [file join $folder broken.lib]
    set pending [file join $folder pending]
    write_text $pending "galeak:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_1/*/present  its output level fails\n"
    list {*}[run_galeak $broken liberty tt_025C_1v80 -cells $cells -build $build -output $output -pending $pending] \
        [file exists $output]
} -match glob -result {1 {galeak: no cell of * is measured at tt_025C_1v80} 0}

test errors-2.3 {an unknown corner writes no library} -body {
    set output [file join $folder unknown.lib]
    list {*}[run_galeak $env(PDK_ROOT) liberty nocorner -cells $cells -build $folder -output $output] [file exists $output]
} -match glob -result {1 {galeak: unknown corner "nocorner"*} 0}

proc run_make {project pdk args} {
    run_with_kit $pdk make -C $project --no-print-directory {*}$args
}

# the parts of the project that make lib uses, copied
proc copy_project {name} {
    set project [file join $::folder $name]
    file mkdir $project
    foreach part {bin lib decks corners cells Makefile} {
        file copy [file join $::project_root $part] $project
    }
    file mkdir [file join $project signoff]
    file copy [file join $::project_root signoff pending] [file join $project signoff]
    write_text [file join $project cells.txt] "sky130_fd_sc_hd__lpflow_isobufsrc_1\n"
    return $project
}

test errors-2.4 {make at an unknown corner fails before any job and writes no library} -body {
    set project [copy_project unknown_corner]
    list {*}[run_make $project $env(PDK_ROOT) CORNER=nocorner CELLS=cells.txt lib] [file exists [file join $project build]]
} -match glob -result {2 {Makefile:*: *** unknown corner "nocorner" (no file corners/nocorner.tcl).  Stop.} 0}

test errors-2.5 {a corner file whose voltage disagrees with the kit's header fails the job} -body {
    set project [copy_project wrong_voltage]
    write_text [file join $project corners ss_n40C_1v44.tcl] "name ss_n40C_1v44\nprocess ss\nvdd 1.60\ntemp -40\n"
    list {*}[run_with_kit $env(PDK_ROOT) [info nameofexecutable] [file join $project bin galeak] characterise \
        ss_n40C_1v44 sky130_fd_sc_hd__lpflow_isobufsrc_1 -build [file join $project build]] [file exists [file join $project build ss_n40C_1v44 sky130_fd_sc_hd__lpflow_isobufsrc_1 states.csv]]
} -match glob -result {1 {galeak: job sky130_fd_sc_hd__lpflow_isobufsrc_1 at ss_n40C_1v44 failed: corner ss_n40C_1v44 sets vdd 1.60 V and */sky130_fd_sc_hd__ss_n40C_1v44.lib has nom_voltage 1.44 V} 0}

test errors-2.6 {a failed job at one corner leaves no library there and the other corners' libraries as they were} -body {
    set project [copy_project one_corner_fails]
    set first [run_make $project $env(PDK_ROOT) -j3 CELLS=cells.txt lib]
    set libraries {}
    foreach corner {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44} {
        set path [file join $project build lib $corner sky130_fd_sc_hd__${corner}_galeak.lib]
        dict set libraries $corner [list $path [read_text $path] [file mtime $path]]
    }
    # file mtime counts whole seconds, so a rewrite within the same second would go unseen
    after 1100
    # the failure comes from the ss corner file, so make reruns the ss job only
    write_text [file join $project corners ss_n40C_1v44.tcl] "name ss_n40C_1v44\nprocess ss\nvdd 1.60\ntemp -40\n"
    set second [run_make $project $env(PDK_ROOT) -k -j3 CELLS=cells.txt lib]
    set kept {}
    dict for {corner item} $libraries {
        lassign $item path text time
        lappend kept $corner [expr {[file exists $path] && [read_text $path] eq $text && [file mtime $path] == $time}]
    }
    list [lindex $first 0] [lindex $second 0] $kept
} -result {0 2 {tt_025C_1v80 1 ff_100C_1v95 1 ss_n40C_1v44 0}}

test errors-2.7 {make checks the rows of galeak at the first three corners and those of galeak_corners at the other 13} -body {
    lmap corner {tt_025C_1v80 ss_n40C_1v28} {
        set text [exec make -C $project_root --no-print-directory -n -B CORNER=$corner CELLS=cells/first.txt \
            BUILD=[file join $folder dry] lib]
        lindex [regexp -inline {bin/galeak liberty .* -name (\S+)} $text] 1
    }
} -result {galeak galeak_corners}

test errors-2.8 {make runs the hd family at 16 corners and the hdll and gates families at the first three} -body {
    lmap family {hd hdll gates} {
        set text [exec make -C $project_root --no-print-directory -n FAMILY=$family BUILD=[file join $folder dry] jobs]
        llength [regexp -all -inline -line {^make --no-print-directory CORNER=\S+ jobs$} $text]
    }
} -result {16 3 3}

test errors-2.9 {the hdll family at a corner other than the first three fails before any job} -body {
    run_make $project_root $env(PDK_ROOT) -n FAMILY=hdll CORNER=tt_100C_1v80 lib
} -match glob -result {2 {Makefile:*: *** hdll is characterised at tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44 only.  Stop.}}

test errors-2.10 {the gates family at a corner other than the first three fails before any job} -body {
    run_make $project_root $env(PDK_ROOT) -n FAMILY=gates CORNER=tt_100C_1v80 lib
} -match glob -result {2 {Makefile:*: *** gates is characterised at tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44 only.  Stop.}}

test errors-2.11 {the gates library is named galeak_gates and checks the rows of galeak_gates, and its consumers map the gates design} -body {
    set text [exec make -C $project_root --no-print-directory -n -B FAMILY=gates CORNER=tt_025C_1v80 \
        BUILD=[file join $folder dry] lib reports]
    regexp {bin/galeak liberty .* -output (\S+) -name (\S+)} $text - output name
    regexp {bin/galeak consumers [^\n]*\n[^\n]*-design (\S+)} $text - design
    regexp -line {^bin/galeak stacks .* -output (\S+)$} $text - stacks
    list [file tail $output] $name $design [lrange [file split $stacks] end-2 end]
} -result {sky130_fd_sc_hd__tt_025C_1v80_galeak_gates.lib galeak_gates gates {reports tt_025C_1v80 stacks.md}}

test errors-2.12 {an unknown family fails and names the three} -body {
    run_make $project_root $env(PDK_ROOT) -n FAMILY=nokit lib
} -match glob -result {2 {Makefile:*: *** unknown FAMILY "nokit" (hd, hdll or gates).  Stop.}}

test errors-2.13 {each family's corners report goes to its own report folder and reads its own libraries and reports} -body {
    lmap family {hd hdll gates} {
        set text [exec make -C $project_root --no-print-directory -n FAMILY=$family BUILD=dry corners]
        regexp {bin/galeak corners [^\n]*\n?[^\n]*-reports (\S+)\s+(?:\\\s+)?-suffix (\S+) -output (\S+)} $text - reports suffix output
        list $reports $suffix $output
    }
} -result {{dry/reports galeak dry/reports/corners.md} {dry/reports/hdll galeak dry/reports/hdll/corners.md} {dry/reports/gates galeak_gates dry/reports/gates/corners.md}}

test errors-2.14 {make report renews the pairing report and copies it beside the corners report, and the hdll report copies the hdll corners report} -body {
    set hd [exec make -C $project_root --no-print-directory -n BUILD=dry report]
    set hdll [exec make -C $project_root --no-print-directory -n FAMILY=hdll BUILD=dry report]
    list [regexp -line {^bin/galeak pairing .* -output dry/reports/hd_hdll.md$} $hd] \
        [regexp -line {^cp dry/reports/corners.md dry/reports/layout.md dry/reports/hd_hdll.md reports/$} $hd] \
        [regexp -line {^cp dry/reports/hdll/corners.md reports/hdll/$} $hdll]
} -result {1 1 1}

test errors-2.15 {the pairing asked of the hdll family is the hd family's pairing} -body {
    set text [exec make -C $project_root --no-print-directory -n FAMILY=hdll BUILD=dry pairing]
    regexp -line {^bin/galeak pairing .* -output dry/reports/hd_hdll.md$} $text
} -result 1

test errors-2.16 {make report makes each corner's reports before its report, so that no two makes build one report at once} -body {
    lmap family {hd hdll} {
        set lines [split [exec make -C $project_root --no-print-directory -n FAMILY=$family BUILD=dry report] \n]
        set reports [lsearch -exact $lines "make --no-print-directory CORNER=ss_n40C_1v44 reports"]
        set report [lsearch -exact $lines "make --no-print-directory CORNER=ss_n40C_1v44 report"]
        expr {$reports >= 0 && $report > $reports}
    }
} -result {1 1}

test errors-3.1 {a wrong subcommand prints the usage} -body {
    run_galeak $env(PDK_ROOT) characterize tt_025C_1v80
} -match glob -result {2 {       galeak pairing ?-cells FILE?*}}

cleanupTests
