source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_spice [dict get [galeak::layout paths] spice]
set layouts [dict get [galeak::layout paths] layouts]
set lpflow_cells [galeak::kit cells [file join $project_root cells lpflow.txt]]
set folder [scratch layout]
set isobufsrc sky130_fd_sc_hd__lpflow_isobufsrc_1
set isowell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

# names, sizes and modification times of the kit's layout folder, hidden
# files and the folder itself included
proc kit_listing {} {
    set listing [list [list . [file mtime $::layouts]]]
    set names [concat [glob -nocomplain -tails -directory $::layouts *] \
        [glob -nocomplain -tails -types hidden -directory $::layouts *]]
    foreach name [lsort -unique $names] {
        if {$name in {. ..}} { continue }
        set path [file join $::layouts $name]
        lappend listing [list $name [file size $path] [file mtime $path]]
    }
    return $listing
}

# The 34 lpflow cells, extracted and compared once for every test below,
# and isowell_4 compared with its repaired netlist.
set listing_before [kit_listing]
set rows {}
set netlists {}
set extraction_times {}
set comparison_times {}
set repaired_row {}
set batch_error ""
if {[catch {
    foreach cell $lpflow_cells {
        set cell_folder [file join $folder cells $cell]
        set start [clock milliseconds]
        set failed [catch {galeak::layout extract $cell $cell_folder} netlist]
        dict set extraction_times $cell [expr {[clock milliseconds] - $start}]
        if {$failed} {
            lappend rows [dict create cell $cell reference "kit SPICE" result "extraction failed" error $netlist]
            continue
        }
        dict set netlists $cell $netlist
        set start [clock milliseconds]
        set failed [catch {galeak::layout compare $cell $netlist $kit_spice $cell_folder} result]
        dict set comparison_times $cell [expr {[clock milliseconds] - $start}]
        if {$failed} {
            lappend rows [dict create cell $cell reference "kit SPICE" result "comparison failed" error $result]
            continue
        }
        dict set result reference "kit SPICE"
        lappend rows $result
    }
    set repaired [file join $folder repaired $isowell.spice]
    write_text $repaired [galeak::kit repaired $kit_spice $isowell {{a_424_82# VGND}}]
    set repaired_row [galeak::layout compare $isowell [dict get $netlists $isowell] $repaired [file join $folder cells $isowell] repaired]
    dict set repaired_row reference repaired
} message]} {
    set batch_error $message
}
set listing_after [kit_listing]
proc total {times} {
    tcl::mathop::+ 0 {*}[dict values $times]
}
proc slowest {times} {
    set order [lsort -stride 2 -index 1 -integer -decreasing $times]
    return "[lindex $order 1] ms ([lindex $order 0])"
}
puts "layout: [dict size $extraction_times] extractions [total $extraction_times] ms, slowest [slowest $extraction_times]"
puts "layout: [dict size $comparison_times] comparisons [total $comparison_times] ms, slowest [slowest $comparison_times]"

proc row_for {cell} {
    foreach row $::rows {
        if {[dict get $row cell] eq $cell} { return $row }
    }
    error "no row for $cell"
}

proc case {name} {
    file join $::cases_folder $name
}

# a case's text changed by string map, written to the scratch folder
proc changed_case {name map} {
    set text [read_text [case $name]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map changes nothing in $name"
    }
    set path [file join $::folder changed $name]
    write_text $path $changed
    return $path
}

# a folder that holds one program, a shell script with the given body
proc fake_tool {name body} {
    set directory [file join $::folder fake $name]
    file delete -force $directory
    write_text [file join $directory $name] "#!/bin/sh\n$body\n"
    file attributes [file join $directory $name] -permissions 0755
    return $directory
}

test layout-1.1 {the 34 lpflow cells all ran} -body {
    list $batch_error [llength $rows] [lmap row $rows {expr {[dict exists $row error] ? [dict get $row error] : [continue]}}]
} -result {{} 34 {}}

test layout-1.2 {extraction of isobufsrc_1 writes its 6 devices, each with ad, as, pd and ps} -body {
    set lines [lsearch -all -inline -regexp [split [read_text [dict get $netlists $isobufsrc]] "\n"] {^X}]
    set complete [lmap line $lines {
        expr {[regexp { ad=\S+} $line] && [regexp { as=\S+} $line] && [regexp { pd=\S+} $line] && [regexp { ps=\S+} $line]}
    }]
    list [llength $lines] [lsort -unique $complete] [file tail [dict get $netlists $isobufsrc]]
} -result [list 6 1 $isobufsrc.spice]

test layout-1.3 {the kit's layout folder holds the same files before and after the 34 extractions} -body {
    list [expr {[llength $listing_before] > 34}] [expr {$listing_before eq $listing_after}] \
        [llength [glob -nocomplain -directory $layouts *.ext]]
} -result {1 1 0}

test layout-1.4 {each extraction left its .ext file in its own folder} -body {
    lmap cell $lpflow_cells {
        expr {[file isfile [file join $folder cells $cell $cell.ext]] ? [continue] : $cell}
    }
} -result {}

test layout-1.5 {the standard script extracts into the folder and writes the netlist there} -body {
    set run [file join $folder script]
    set lines [split [galeak::layout script $isobufsrc $run] "\n"]
    list [lsearch -exact $lines [list extract path [file normalize $run]]] [lsearch -exact $lines {extract all}] \
        [lsearch -exact $lines [list ext2spice -p [file normalize $run] -o [file join [file normalize $run] $isobufsrc.spice]]]
} -result {1 3 6}

test layout-2.1 {isobufsrc_1 matches the kit's SPICE with 6 devices and 9 nets on each side} -body {
    set row [row_for $isobufsrc]
    list [dict get $row result] [dict get $row devices] [dict get $row nets] [dict get $row differences]
} -result {match {layout 6 reference 6} {layout 9 reference 9} {}}

test layout-2.2 {isowell_4 mismatches the kit's SPICE on a_424_82#} -body {
    set row [row_for $isowell]
    list [dict get $row result] [dict get $row devices] [dict get $row nets] [dict get $row differences]
} -result {mismatch {layout 22 reference 22} {layout 11 reference 12} {{layout net VGND (5 sky130_fd_pr__nfet_01v8 source/drain terminals) against reference nets VGND (2 sky130_fd_pr__nfet_01v8 source/drain terminals) and a_424_82# (3 sky130_fd_pr__nfet_01v8 source/drain terminals)}}}

test layout-2.3 {isowell_4 matches its repaired netlist} -body {
    list [dict get $repaired_row result] [dict get $repaired_row devices] [dict get $repaired_row nets] [dict get $repaired_row differences]
} -result {match {layout 22 reference 22} {layout 11 reference 11} {}}

test layout-2.4 {of the 34 lpflow cells exactly isowell_4 mismatches the kit's SPICE} -body {
    set matched [llength [lsearch -all -index 3 -exact [lmap row $rows {list cell [dict get $row cell] result [dict get $row result]}] match]]
    set others [lmap row $rows {expr {[dict get $row result] eq "match" ? [continue] : [dict get $row cell]}}]
    list $matched $others
} -result [list 33 [list $isowell]]

test layout-3.1 {a cell with no layout fails and names it} -body {
    galeak::layout extract nokit [file join $folder nokit]
} -returnCodes error -errorCode {GALEAK LAYOUT MISSING nokit} -match glob -result {nokit: the kit has no layout */mag/nokit.mag}

test layout-3.2 {extraction fails when magic is not on PATH} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder empty]
} -body {
    galeak::layout extract $isobufsrc [file join $folder no_magic]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode {GALEAK LAYOUT TOOL magic} -result "$isobufsrc: magic is not on PATH"

test layout-3.3 {extraction fails when magic exits with a status} -body {
    galeak::layout extract $isobufsrc [file join $folder magic_status] "exit 3\n"
} -returnCodes error -errorCode [list GALEAK LAYOUT MAGIC $isobufsrc] -match glob -result "$isobufsrc: magic exited with status 3 *"

# the standard script up to its first ext2spice, then quit
proc script_without_netlist {cell folder} {
    set lines [split [galeak::layout script $cell $folder] "\n"]
    set first [lsearch -glob $lines {ext2spice *}]
    if {$first < 0} { error "the script has no ext2spice" }
    join [concat [lrange $lines 0 $first-1] [list {quit -noprompt}]] "\n"
}

test layout-3.4 {a magic run that writes no netlist fails} -body {
    set run [file join $folder no_netlist]
    galeak::layout extract $isobufsrc $run [script_without_netlist $isobufsrc $run]
} -returnCodes error -errorCode [list GALEAK LAYOUT NETLIST $isobufsrc] -match glob -result "$isobufsrc: no extracted netlist */no_netlist/$isobufsrc.spice"

test layout-3.5 {an old netlist in the folder is not taken for a run that writes none} -body {
    set run [file join $folder stale]
    file mkdir $run
    file copy -force [dict get $netlists $isobufsrc] [file join $run $isobufsrc.spice]
    set status [catch {galeak::layout extract $isobufsrc $run [script_without_netlist $isobufsrc $run]} message]
    list $status [lrange $::errorCode 0 2] [file exists [file join $run $isobufsrc.spice]]
} -result {1 {GALEAK LAYOUT NETLIST} 0}

test layout-3.6 {a netlist without the cell's subcircuit fails} -body {
    set cell sky130_fd_sc_hd__lpflow_inputiso0p_1
    set run [file join $folder other_cell]
    set text [string map [list [file join $run $isobufsrc.spice] [file join $run $cell.spice]] [galeak::layout script $isobufsrc $run]]
    galeak::layout extract $cell $run $text
} -returnCodes error -errorCode {GALEAK LAYOUT NETLIST sky130_fd_sc_hd__lpflow_inputiso0p_1} -match glob -result {sky130_fd_sc_hd__lpflow_inputiso0p_1: extracted netlist * is unreadable: cell "sky130_fd_sc_hd__lpflow_inputiso0p_1" has no subcircuit in *}

test layout-3.7 {an extracted device without ps fails and is named} -body {
    galeak::layout netlist $isobufsrc [case layout_no_geometry.spice]
} -returnCodes error -errorCode [list GALEAK LAYOUT NETLIST $isobufsrc] -match glob -result "$isobufsrc: device X0 of * has no ps"

test layout-3.8 {an extracted subcircuit with no device fails} -body {
    galeak::layout netlist $isobufsrc [case layout_no_device.spice]
} -returnCodes error -errorCode [list GALEAK LAYOUT NETLIST $isobufsrc] -match glob -result "$isobufsrc: extracted netlist * has no device"

test layout-3.9 {the extraction of every lpflow cell passes the netlist check} -body {
    lmap cell $lpflow_cells {
        llength [dict get [galeak::layout netlist $cell [dict get $netlists $cell]] devices]
    }
} -result {6 36 8 8 16 10 5 4 6 10 20 40 3 5 20 40 2 2 2 2 2 6 6 10 18 72 58 16 18 22 22 16 18 22}

test layout-3.10 {extraction fails when the kit has no magic setup} -setup {
    set saved $::env(PDK_ROOT)
    set fake [file join $folder fake_pdk]
    set fake_layouts [file join $fake sky130A libs.ref sky130_fd_sc_hd mag]
    file mkdir $fake_layouts
    file copy -force [file join $layouts $isobufsrc.mag] $fake_layouts
    set ::env(PDK_ROOT) $fake
} -body {
    galeak::layout extract $isobufsrc [file join $folder no_magicrc]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -errorCode [list GALEAK LAYOUT MISSING $isobufsrc] -match glob -result "$isobufsrc: the kit has no magic setup */fake_pdk/sky130A/libs.tech/magic/sky130A.magicrc"

proc verdict_of {out json} {
    set result [galeak::layout verdict $::isobufsrc $out $json]
    list [dict get $result result] [dict get $result nets] [dict get $result differences]
}

test layout-4.1 {netgen's files of isobufsrc_1 give a match} -body {
    verdict_of [case layout_isobufsrc_1.out] [case layout_isobufsrc_1.json]
} -result {match {layout 9 reference 9} {}}

test layout-4.2 {netgen's files of isowell_4 give a mismatch that names a_424_82#} -body {
    set result [galeak::layout verdict $isowell [case layout_isowell_4.out] [case layout_isowell_4.json]]
    list [dict get $result result] [dict get $result final] [string match {*reference nets VGND (2 *) and a_424_82# (3 *)} [join [dict get $result differences]]]
} -result {mismatch {Netlists do not match.} 1}

test layout-4.3 {netgen output cut short fails} -body {
    verdict_of [case layout_isobufsrc_1_cut.out] [case layout_isobufsrc_1.json]
} -returnCodes error -errorCode [list GALEAK LAYOUT OUTPUT $isobufsrc] -match glob -result "$isobufsrc: netgen output * has no final result, so it was cut short"

test layout-4.4 {a missing netgen output fails} -body {
    verdict_of [file join $folder none.out] [case layout_isobufsrc_1.json]
} -returnCodes error -errorCode [list GALEAK LAYOUT OUTPUT $isobufsrc] -match glob -result "$isobufsrc: netgen wrote no output *"

test layout-4.5 {a JSON with a broken brace fails} -body {
    verdict_of [case layout_isobufsrc_1.out] [case layout_garbled.json]
} -returnCodes error -errorCode [list GALEAK LAYOUT JSON $isobufsrc] -match glob -result "$isobufsrc: netgen's JSON * is garbled: *"

test layout-4.6 {a JSON with a character that is no token fails} -body {
    verdict_of [case layout_isobufsrc_1.out] [changed_case layout_isobufsrc_1.json {"\"nets\": \[" "\"nets\": x\["}]
} -returnCodes error -errorCode [list GALEAK LAYOUT JSON $isobufsrc] -match glob -result "$isobufsrc: netgen's JSON * is garbled: \"x\" is no JSON token"

test layout-4.7 {a JSON with a second value after its array fails} -body {
    verdict_of [case layout_isobufsrc_1.out] [changed_case layout_isobufsrc_1.json [list "\n\]\n" "\n\]\n\[\]\n"]]
} -returnCodes error -errorCode [list GALEAK LAYOUT JSON $isobufsrc] -match glob -result "$isobufsrc: netgen's JSON * holds 2 values, not one"

test layout-4.8 {a JSON without the cell fails} -body {
    verdict_of [case layout_isobufsrc_1.out] [case layout_isowell_4.json]
} -returnCodes error -errorCode [list GALEAK LAYOUT JSON $isobufsrc] -match glob -result "$isobufsrc: netgen's JSON * has no entry for the cell"

test layout-4.9 {a missing JSON fails} -body {
    verdict_of [case layout_isobufsrc_1.out] [file join $folder none.json]
} -returnCodes error -errorCode [list GALEAK LAYOUT JSON $isobufsrc] -match glob -result "$isobufsrc: netgen wrote no JSON *"

test layout-4.10 {a JSON whose cell entry has no badnets fails} -body {
    verdict_of [case layout_isobufsrc_1.out] [changed_case layout_isobufsrc_1.json {"\"badnets\": \[\n   \],\n" ""}]
} -returnCodes error -errorCode [list GALEAK LAYOUT JSON $isobufsrc] -match glob -result "$isobufsrc: netgen's JSON * has no \"badnets\" for the cell"

test layout-4.11 {one more net in the reference is a mismatch} -body {
    verdict_of [case layout_isobufsrc_1.out] [changed_case layout_isobufsrc_1.json [list "    9,\n    9\n" "    9,\n    10\n"]]
} -result {mismatch {layout 9 reference 10} {{the layout has 9 nets and the reference 10}}}

test layout-4.12 {one more net in the layout is a mismatch} -body {
    verdict_of [case layout_isobufsrc_1.out] [changed_case layout_isobufsrc_1.json [list "    9,\n    9\n" "    10,\n    9\n"]]
} -result {mismatch {layout 10 reference 9} {{the layout has 10 nets and the reference 9}}}

test layout-4.13 {a matching final result with nets that netgen lists as not matching is a mismatch} -body {
    set out [changed_case layout_isowell_4.out {"Final result: Netlists do not match." "Final result: Circuits match uniquely."}]
    set result [galeak::layout verdict $isowell $out [case layout_isowell_4.json]]
    list [dict get $result result] [llength [dict get $result differences]]
} -result {mismatch 1}

test layout-4.14 {property errors after a matching final result are a mismatch} -body {
    verdict_of [changed_case layout_isobufsrc_1.out [list "uniquely.\n.\n" "uniquely.\n.\n\nThe following cells had property errors:\n $isobufsrc\n"]] [case layout_isobufsrc_1.json]
} -result {mismatch {layout 9 reference 9} {{netgen found property errors (The following cells had property errors:)}}}

test layout-4.15 {another final result with clean JSON is a mismatch that quotes it} -body {
    verdict_of [changed_case layout_isobufsrc_1.out {"Circuits match uniquely." "Top level cell failed pin matching."}] [case layout_isobufsrc_1.json]
} -result {mismatch {layout 9 reference 9} {{netgen's final result is "Top level cell failed pin matching."}}}

test layout-4.16 {a reference pin that netgen could not match is a mismatch that names the layout pin} -body {
    set text [read_text [case layout_isobufsrc_1.json]]
    set last [string last {"VNB"} $text]
    set path [file join $folder changed unmatched_pin.json]
    write_text $path [string replace $text $last [expr {$last + 4}] {"(no matching pin)"}]
    verdict_of [case layout_isobufsrc_1.out] $path
} -result {mismatch {layout 9 reference 9} {{layout pin VNB against no reference pin}}}

test layout-4.17 {a device that netgen lists as not matching is named} -body {
    set map [list "\"badelements\": \[\n   \]" {"badelements": [ [ [ ["X3", [ ["1|3", 2], ["2", 1] ] ] ], [ ["(no matching instance)", [ ["", 0] ] ] ] ] ]}]
    verdict_of [case layout_isobufsrc_1.out] [changed_case layout_isobufsrc_1.json $map]
} -result {mismatch {layout 9 reference 9} {{layout device X3 (1|3 = 2, 2 = 1) against no reference device}}}

test layout-5.1 {comparison fails when netgen is not on PATH} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder empty]
} -body {
    galeak::layout compare $isobufsrc [dict get $netlists $isobufsrc] $kit_spice [file join $folder no_netgen]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode {GALEAK LAYOUT TOOL netgen} -result "$isobufsrc: netgen is not on PATH"

test layout-5.2 {comparison fails when netgen exits with a status} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [fake_tool netgen {exit 2}]
} -body {
    galeak::layout compare $isobufsrc [dict get $netlists $isobufsrc] $kit_spice [file join $folder netgen_status]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode [list GALEAK LAYOUT NETGEN $isobufsrc] -match glob -result "$isobufsrc: netgen exited with status 2 *"

test layout-5.3 {comparison fails when netgen exits cleanly and writes nothing} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [fake_tool netgen {exit 0}]
} -body {
    set run [file join $folder netgen_silent]
    file mkdir $run
    file copy -force [case layout_isobufsrc_1.out] [file join $run lvs.out]
    galeak::layout compare $isobufsrc [dict get $netlists $isobufsrc] $kit_spice $run
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode [list GALEAK LAYOUT OUTPUT $isobufsrc] -match glob -result "$isobufsrc: netgen wrote no output */netgen_silent/lvs.out"

test layout-5.4 {a reference without the cell fails before netgen runs} -body {
    galeak::layout compare $isobufsrc [dict get $netlists $isobufsrc] [dict get $netlists $isowell] [file join $folder no_reference]
} -returnCodes error -errorCode [list GALEAK LAYOUT NETLIST $isobufsrc] -match glob -result "$isobufsrc: cell \"$isobufsrc\" has no subcircuit in *"

test layout-5.5 {comparison fails when the kit has no netgen setup} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $folder empty]
} -body {
    galeak::layout compare $isobufsrc [dict get $netlists $isobufsrc] $kit_spice [file join $folder no_setup]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -errorCode [list GALEAK LAYOUT MISSING $isobufsrc] -match glob -result "$isobufsrc: the kit has no netgen setup */empty/sky130A/libs.tech/netgen/sky130A_setup.tcl"

test layout-6.1 {a failed extraction gives a row with its error} -body {
    set row [galeak::layout row nokit [file join $folder nokit_row] $kit_spice "kit SPICE"]
    list [dict get $row result] [dict get $row error]
} -match glob -result {{extraction failed} {nokit: the kit has no layout *}}

test layout-6.2 {a failed comparison gives a row with its error} -body {
    set row [galeak::layout row $isobufsrc [file join $folder compare_row] [dict get $netlists $isowell] "kit SPICE"]
    list [dict get $row result] [dict get $row error]
} -match glob -result [list {comparison failed} "$isobufsrc: cell \"$isobufsrc\" has no subcircuit in *"]

test layout-6.3 {the report has a row per comparison, keeps the failed extraction and names the mismatch} -body {
    set failed [dict create cell nokit reference "kit SPICE" result "extraction failed" error "nokit: the kit has no layout a|b"]
    set text [galeak::layout report [concat $rows [list $repaired_row $failed]] {make layout}]
    set lines [split $text "\n"]
    set table [lsearch -all -inline -glob $lines {| *}]
    list [lindex $lines 0] [lindex $lines 2] [llength $table] \
        [lsearch -inline -glob $table {| lpflow_isobufsrc_1 |*}] \
        [lsearch -all -inline -glob $table {| lpflow_lsbuf_lh_isowell_4 |*}] \
        [lsearch -inline -glob $table {| nokit |*}] \
        [regexp {33 of 35 comparisons against kit SPICE match and 1 of 1 comparisons against repaired match\.} $text] \
        [lsearch -inline -glob $lines {In lpflow_lsbuf_lh_isowell_4 *}]
} -result {{# Layout against the kit's netlists} {Generated by galeak; do not edit. Remake with `make layout`.} 37 {| lpflow_isobufsrc_1 | kit SPICE | 6 | 6 | 9 | 9 | match | 0 |} {{| lpflow_lsbuf_lh_isowell_4 | kit SPICE | 22 | 22 | 11 | 12 | mismatch | 1 |} {| lpflow_lsbuf_lh_isowell_4 | repaired | 22 | 22 | 11 | 11 | match | 0 |}} {| nokit | kit SPICE | | | | | extraction failed | nokit: the kit has no layout a\|b |} 1 {In lpflow_lsbuf_lh_isowell_4 (kit SPICE), layout net VGND (5 sky130_fd_pr__nfet_01v8 source/drain terminals) against reference nets VGND (2 sky130_fd_pr__nfet_01v8 source/drain terminals) and a_424_82# (3 sky130_fd_pr__nfet_01v8 source/drain terminals).}}

set pending_path [file join $folder pending]
set isowell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
set buffer sky130_fd_sc_hd__lpflow_isobufsrc_1

proc compared {cell reference result} {
    dict create cell $cell reference $reference result $result
}

proc pending_code {text rows} {
    write_text $::pending_path $text
    if {[catch {galeak::layout pending $::pending_path $rows [list $::isowell]} message options]} {
        return [lrange [dict get $options -errorcode] 0 2]
    }
    return passed
}

set matched_rows [list [compared $buffer "kit SPICE" match] \
    [compared $isowell "kit SPICE" mismatch] [compared $isowell repaired match]]

test layout-7.1 {a repaired cell that matches its repaired netlist needs no row} -body {
    pending_code "galeak:liberty:x/*/present  a reason\n" $matched_rows
} -result passed

test layout-7.2 {a cell that does not match its netlist needs a row} -body {
    pending_code "" [list [compared $buffer "kit SPICE" mismatch]]
} -result {GALEAK LAYOUT PENDING}

test layout-7.3 {the row stands for the mismatch} -body {
    pending_code "layout:lvs:$buffer  its layout differs\n" [list [compared $buffer "kit SPICE" mismatch]]
} -result passed

test layout-7.4 {a failed extraction needs a row too} -body {
    pending_code "" [list [compared $buffer "kit SPICE" "extraction failed"]]
} -result {GALEAK LAYOUT PENDING}

test layout-7.5 {a row for a cell that matches fails} -body {
    pending_code "layout:lvs:$buffer  stale\n" $matched_rows
} -result {GALEAK LAYOUT PENDING}

test layout-7.6 {a repaired cell whose repaired netlist does not match needs a row} -body {
    pending_code "" [list [compared $isowell "kit SPICE" match] [compared $isowell repaired mismatch]]
} -result {GALEAK LAYOUT PENDING}

test layout-7.7 {a row with no reason fails} -body {
    pending_code "layout:lvs:$buffer\n" [list [compared $buffer "kit SPICE" mismatch]]
} -result {GALEAK LAYOUT PENDING}

test layout-7.8 {a row for a cell that was not compared fails} -body {
    pending_code "layout:lvs:nokit  not here\n" $matched_rows
} -result {GALEAK LAYOUT PENDING}

test layout-7.9 {a missing pending list fails} -body {
    file delete -force $pending_path
    catch {galeak::layout pending $pending_path $matched_rows [list $isowell]} message options
    lrange [dict get $options -errorcode] 0 2
} -result {GALEAK LAYOUT PENDING}

cleanupTests
