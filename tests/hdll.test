source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch hdll]
set kit sky130_fd_sc_hdll
set paths [galeak::kit paths $kit ff_100C_1v95]
set cdl [dict get $paths cdl]
set hdll_cells [galeak::kit cells [file join $project_root cells hdll.txt]]
set garbled [file join $cases_folder garbled.cdl]

# Device count and summed W times m times mult per model, from the CDL by
# this test's own reading: each M card with its continuation lines.
proc drawn {text cell} {
    set result {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        if {[regexp -nocase "^\\.SUBCKT $cell " $line]} { set inside 1; continue }
        if {!$inside} { continue }
        if {[regexp -nocase {^\.ENDS} $line]} { break }
        if {![regexp {^[MX]} $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set model [string map {sky130_fd_pr__ {}} [lindex $words 5]]
        set size 1.0
        foreach key {w m mult} {
            if {[regexp " $key=(\\S+)" $line - value]} {
                set size [expr {$size * $value}]
            }
        }
        dict incr result $model:count
        if {![dict exists $result $model:size]} { dict set result $model:size 0.0 }
        dict set result $model:size [expr {[dict get $result $model:size] + $size}]
    }
    return [lsort -stride 2 -index 0 $result]
}

test hdll-1.1 {the conversion keeps each cell's device count and summed W times m per model} -body {
    set text [read_text $cdl]
    set differing {}
    foreach cell $hdll_cells {
        set before [drawn $text $cell]
        set after [drawn [galeak::kit convert $cdl $cell] $cell]
        if {$before ne $after || [llength $before] == 0} {
            lappend differing $cell $before $after
        }
    }
    set differing
} -result {}

test hdll-1.2 {isobufsrc_16 converts to the X cards that ngspice runs, with sa, sb and sd in the CDL's units} -body {
    lrange [split [galeak::kit convert $cdl sky130_fd_sc_hdll__isobufsrc_16] "\n"] 0 1
} -result {{.subckt sky130_fd_sc_hdll__isobufsrc_16 A SLEEP VGND VNB VPB VPWR X} {XMMP0 VPWR Ab sndPA VPB sky130_fd_pr__pfet_01v8_hvt m=16 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28}}

test hdll-1.3 {with stress off, sa, sb and sd are dropped and nothing else} -body {
    lindex [split [galeak::kit convert $garbled good off] "\n"] 1
} -result {XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1}

test hdll-1.4 {a card with a node missing fails and names it} -body {
    galeak::kit convert $garbled missing_node
} -returnCodes error -errorCode {GALEAK KIT CDL missing_node} -match glob -result {*missing_node device MMP0 has 4 nodes, expected 4 and a model}

test hdll-1.5 {a width that is no number fails} -body {
    galeak::kit convert $garbled garbled_width
} -returnCodes error -errorCode {GALEAK KIT CDL garbled_width} -match glob -result {*garbled_width device MMP0 has w "abc", not a number}

test hdll-1.6 {a parameter that the conversion does not know fails} -body {
    galeak::kit convert $garbled unknown_parameter
} -returnCodes error -errorCode {GALEAK KIT CDL unknown_parameter} -match glob -result {*has a parameter galeak does not convert: nf=2}

test hdll-1.7 {a card with no length fails} -body {
    galeak::kit convert $garbled no_length
} -returnCodes error -errorCode {GALEAK KIT CDL no_length} -match glob -result {*no_length device MMP0 has no l}

test hdll-1.8 {a diode card fails as no MOSFET} -body {
    galeak::kit convert $garbled diode
} -returnCodes error -errorCode {GALEAK KIT CDL diode} -match glob -result {*diode has a device that is not a MOSFET: DI7*}

test hdll-1.9 {an M card of a model that is no FET fails} -body {
    galeak::kit convert $garbled resistor_model
} -returnCodes error -errorCode {GALEAK KIT CDL resistor_model} -match glob -result {*has model "res_generic_po", not an nfet or a pfet}

test hdll-1.10 {a subcircuit with no .ENDS fails} -body {
    galeak::kit convert $garbled unended
} -returnCodes error -errorCode {GALEAK KIT CDL unended} -match glob -result {*subcircuit unended has no .ENDS}

test hdll-1.11 {a cell that the CDL does not hold fails} -body {
    galeak::kit convert $garbled absent
} -returnCodes error -errorCode {GALEAK KIT CELL absent} -match glob -result {cell "absent" has no subcircuit in *garbled.cdl}

test hdll-1.12 {a missing CDL fails} -body {
    galeak::kit convert [file join $folder none.cdl] good
} -returnCodes error -errorCode [list GALEAK KIT MISSING [file join $folder none.cdl]] -match glob -result {CDL netlist * is missing or unreadable}

test hdll-1.13 {a stress setting other than on or off fails} -body {
    galeak::kit convert $garbled good half
} -returnCodes error -errorCode {GALEAK KIT CDL good} -result {stress must be on or off, not "half"}

# A kit tree whose files are the real ones, but for those given: a dict of
# path under sky130_fd_sc_hdll and its bytes.
proc fake_hdll {name replaced} {
    set real $::env(PDK_ROOT)
    set root [file join $::folder $name]
    file delete -force $root
    file mkdir [file join $root sky130_fd_sc_hdll]
    file link -symbolic [file join $root sky130A] [file join $real sky130A]
    foreach part {cdl lef nldm} {
        set target [file join $root sky130_fd_sc_hdll $part]
        if {[llength [dict filter $replaced key $part/*]] == 0} {
            file link -symbolic $target [file join $real sky130_fd_sc_hdll $part]
            continue
        }
        file mkdir $target
        foreach file [glob -directory [file join $real sky130_fd_sc_hdll $part] *] {
            set path [file join $part [file tail $file]]
            if {![dict exists $replaced $path]} {
                file link -symbolic [file join $target [file tail $file]] $file
            }
        }
    }
    dict for {path bytes} $replaced {
        set channel [open [file join $root sky130_fd_sc_hdll $path] wb]
        puts -nonewline $channel $bytes
        close $channel
    }
    return $root
}

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

set gzip_name nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz
set whole [read_bytes [dict get $paths liberty]]
set half [string range $whole 0 [expr {[string length $whole] / 2 - 1}]]
set cut [fake_hdll cut [dict create $gzip_name $half]]
set cut_liberty [file join $cut sky130_fd_sc_hdll $gzip_name]

# the files that a job leaves in its folder
proc left {build cell} {
    lsort [lmap path [glob -nocomplain -directory [file join $build ff_100C_1v95 $cell] *] {file tail $path}]
}

test hdll-2.1 {a streaming reader returns every hdll cell from the gzip Liberty cut to half} -body {
    set channel [open $cut_liberty rb]
    zlib push gunzip $channel
    set text [read $channel]
    close $channel
    lmap cell $hdll_cells {expr {[string first "cell (\"$cell\")" $text] >= 0}}
} -result {1 1 1 1 1 1 1 1 1}

test hdll-2.2 {the same cut fails the Liberty reader} -body {
    galeak::liberty read $cut_liberty [list sky130_fd_sc_hdll__isobufsrc_1]
} -returnCodes error -errorCode [list GALEAK LIBERTY GZIP $cut_liberty] -match glob -result {* is not a whole gzip file (*)}

test hdll-2.3 {a job with the cut Liberty fails and writes neither an outcome nor a table} -body {
    set build [file join $folder cut_build]
    list [run_galeak $cut characterise ff_100C_1v95 sky130_fd_sc_hdll__isobufsrc_1 -kit $kit -build $build] \
        [left $build sky130_fd_sc_hdll__isobufsrc_1]
} -match glob -result {{1 {galeak: job sky130_fd_sc_hdll__isobufsrc_1 at ff_100C_1v95 failed: * is not a whole gzip file (*)}} {}}

test hdll-2.4 {a library written with the cut Liberty's header fails and writes nothing} -setup {
    set build [file join $folder library_build]
    set output [file join $folder cut.lib]
    set cells [file join $folder one.txt]
    set pending [file join $folder pending]
    write_text $cells "sky130_fd_sc_hdll__isobufsrc_1\n"
    write_text $pending ""
    run_galeak $env(PDK_ROOT) characterise ff_100C_1v95 sky130_fd_sc_hdll__isobufsrc_1 -kit $kit -build $build
} -body {
    list [run_galeak $cut liberty ff_100C_1v95 -cells $cells -kit $kit -build $build -output $output -pending $pending] \
        [file exists $output]
} -match glob -result {{1 {galeak: * is not a whole gzip file (*)}} 0}

test hdll-3.1 {a CDL that lacks the cell's subcircuit fails the job, which writes nothing} -body {
    set text [read_text $cdl]
    set start [string first ".SUBCKT sky130_fd_sc_hdll__isobufsrc_16 " $text]
    set end [string first ".ENDS sky130_fd_sc_hdll__isobufsrc_16" $text]
    set shorter [string replace $text $start [expr {$end + [string length ".ENDS sky130_fd_sc_hdll__isobufsrc_16"]}]]
    set missing [fake_hdll missing [dict create cdl/sky130_fd_sc_hdll.cdl $shorter]]
    set build [file join $folder missing_build]
    list [run_galeak $missing characterise ff_100C_1v95 sky130_fd_sc_hdll__isobufsrc_16 -kit $kit -build $build] \
        [left $build sky130_fd_sc_hdll__isobufsrc_16]
} -match glob -result {{1 {galeak: job sky130_fd_sc_hdll__isobufsrc_16 at ff_100C_1v95 failed: cell "sky130_fd_sc_hdll__isobufsrc_16" has no subcircuit in */missing/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl}} {}}

test hdll-3.2 {an hdll cell name that the kit does not have fails, and the job writes nothing} -body {
    set build [file join $folder unknown_build]
    list [run_galeak $env(PDK_ROOT) characterise ff_100C_1v95 sky130_fd_sc_hdll__inputisolatch_1 -kit $kit -build $build] \
        [left $build sky130_fd_sc_hdll__inputisolatch_1]
} -match glob -result {{1 {galeak: job sky130_fd_sc_hdll__inputisolatch_1 at ff_100C_1v95 failed: cell "sky130_fd_sc_hdll__inputisolatch_1" has no subcircuit in */sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl}} {}}

test hdll-3.3 {stress off on the hd kit fails, as its netlist has no sa, sb or sd} -body {
    run_galeak $env(PDK_ROOT) characterise ff_100C_1v95 sky130_fd_sc_hd__lpflow_isobufsrc_1 -build [file join $folder hd_build] -stress off
} -result {1 {galeak: job sky130_fd_sc_hd__lpflow_isobufsrc_1 at ff_100C_1v95 failed: sky130_fd_sc_hd has a SPICE netlist with no sa, sb or sd, so stress can only be on}}

test hdll-3.4 {a job with stress off runs from a netlist with no sa, sb or sd, and says so in its first line} -body {
    set build [file join $folder unstressed_build]
    run_galeak $env(PDK_ROOT) characterise ff_100C_1v95 sky130_fd_sc_hdll__isobufsrc_1 -kit $kit -build $build -stress off
    set text [read_text [file join $build ff_100C_1v95 sky130_fd_sc_hdll__isobufsrc_1 netlist.sp]]
    list [string match {*with sa, sb and sd dropped} [lindex [split $text "\n"] 0]] [regexp {s[abd]=} $text] \
        [lindex [galeak::characterise outcome [file join $build ff_100C_1v95 sky130_fd_sc_hdll__isobufsrc_1]] 0]
} -result {1 0 measured}

test hdll-4.1 {the hdll library reads pending rows under galeak_hdll only} -body {
    set pending [file join $folder rows]
    write_text $pending "galeak:liberty:a/tt/present  hd row\ngaleak_hdll:liberty:b/*/present  hdll row\ngaleak_hdllx:liberty:c/*/present  other row\n"
    list [galeak::writer pending $pending galeak] [galeak::writer pending $pending galeak_hdll]
} -result {{{a tt {hd row}}} {{b * {hdll row}}}}

test hdll-4.2 {a refused hdll cell must stand in a galeak_hdll row} -body {
    galeak::writer left_out ss_n40C_1v44 {c {refused {sum too large}}} {} galeak_hdll
} -result {{c is left out at ss_n40C_1v44 but stands in no pending row galeak_hdll:liberty:c/ss_n40C_1v44/present (its job: sum too large)}}

cleanupTests
