package require json

namespace eval ::galeak::layout {
    namespace export paths script extract netlist compare verdict row compared pending report
    namespace ensemble create
    variable kit sky130_fd_sc_hd
    # junction geometry that every extracted device must carry
    variable geometry {ad as pd ps}
    # the one final result of netgen that is a match
    variable matched {Circuits match uniquely.}
    # pins of the sky130_fd_pr__ MOSFET subcircuits, as netgen numbers them
    variable terminals {1 drain 2 gate 3 source 4 bulk 1|3 source/drain}
    variable token {"(?:[^"\\\x00-\x1f]|\\.)*"|-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|true|false|null|[][{}:,]|\s+}
}

# the kit's files that extraction and comparison read
proc ::galeak::layout::paths {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        throw {GALEAK LAYOUT ROOT} "PDK_ROOT is not set"
    }
    set pdk [file join [file normalize $::env(PDK_ROOT)] sky130A]
    return [dict create \
        magicrc [file join $pdk libs.tech magic sky130A.magicrc] \
        setup [file join $pdk libs.tech netgen sky130A_setup.tcl] \
        layouts [file join $pdk libs.ref $kit mag] \
        spice [file join $pdk libs.ref $kit spice $kit.spice]]
}

proc ::galeak::layout::WriteFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc ::galeak::layout::ReadFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The magic script that extracts the cell's layout into folder. magic
# writes its .ext files beside the layout it loads unless extract path
# names another folder, and the kit's folder must never be written.
proc ::galeak::layout::script {cell folder} {
    set folder [file normalize $folder]
    set layout [file join [dict get [paths] layouts] $cell.mag]
    return [join [list \
        [list load $layout] \
        [list extract path $folder] \
        [list extract do local] \
        [list extract all] \
        [list ext2spice lvs] \
        [list ext2spice scale off] \
        [list ext2spice -p $folder -o [file join $folder $cell.spice]] \
        [list quit -noprompt]] "\n"]\n
}

proc ::galeak::layout::Require {cell path what} {
    if {![file isfile $path]} {
        throw [list GALEAK LAYOUT MISSING $cell] "$cell: the kit has no $what $path"
    }
}

proc ::galeak::layout::Tool {name cell} {
    if {[info exists ::env(PATH)]} {
        foreach directory [split $::env(PATH) :] {
            set path [file join $directory $name]
            if {$directory ne "" && [file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    throw [list GALEAK LAYOUT TOOL $name] "$cell: $name is not on PATH"
}

# One tool run in folder as its working directory, its output in log. Its
# input is empty, so a script that never quits ends instead of waiting.
proc ::galeak::layout::Run {cell tool folder log arguments} {
    set program [Tool $tool $cell]
    set caller [pwd]
    cd $folder
    set failed [catch {exec $program {*}$arguments < /dev/null >& $log} output options]
    cd $caller
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            throw [list GALEAK LAYOUT [string toupper $tool] $cell] "$cell: $tool exited with status [lindex $code 2] (log $log)"
        }
        throw [list GALEAK LAYOUT [string toupper $tool] $cell] "$cell: $tool failed (log $log): $output"
    }
}

# The cell's subcircuit in an extracted netlist, with junction areas and
# perimeters on every device.
proc ::galeak::layout::netlist {cell path} {
    variable geometry
    if {![file isfile $path]} {
        throw [list GALEAK LAYOUT NETLIST $cell] "$cell: no extracted netlist $path"
    }
    if {[catch {::galeak::kit subcircuit $path $cell} subcircuit]} {
        throw [list GALEAK LAYOUT NETLIST $cell] "$cell: extracted netlist $path is unreadable: $subcircuit"
    }
    set devices [dict get $subcircuit devices]
    if {[llength $devices] == 0} {
        throw [list GALEAK LAYOUT NETLIST $cell] "$cell: extracted netlist $path has no device"
    }
    foreach device $devices {
        foreach key $geometry {
            if {![dict exists $device parameters $key]} {
                throw [list GALEAK LAYOUT NETLIST $cell] "$cell: device [dict get $device name] of $path has no $key"
            }
        }
    }
    return $subcircuit
}

# Extracts the kit's layout of the cell with magic into folder and returns
# the path of folder/CELL.spice. A script, when given, is the text magic
# runs in place of the one that the script command returns.
proc ::galeak::layout::extract {cell folder {text {}}} {
    set paths [paths]
    Require $cell [file join [dict get $paths layouts] $cell.mag] layout
    Require $cell [dict get $paths magicrc] "magic setup"
    set folder [file normalize $folder]
    set spice [file join $folder $cell.spice]
    set log [file join $folder magic.log]
    file mkdir $folder
    file delete -force $spice $log
    if {$text eq ""} {
        set text [script $cell $folder]
    }
    set path [file join $folder extract.tcl]
    WriteFile $path $text
    Run $cell magic $folder $log [list -dnull -noconsole -rcfile [dict get $paths magicrc] $path]
    netlist $cell $spice
    return $spice
}

proc ::galeak::layout::Devices {cell path} {
    if {[catch {::galeak::kit subcircuit $path $cell} subcircuit]} {
        throw [list GALEAK LAYOUT NETLIST $cell] "$cell: $subcircuit"
    }
    return [llength [dict get $subcircuit devices]]
}

# The layout netlist against the reference with netgen lvs in folder,
# which writes folder/NAME.out, NAME.json and NAME.log. Returns a dict of
# cell, result (match or mismatch), devices and nets (each a dict of
# layout and reference counts), differences (a sentence each) and final
# (netgen's final result).
proc ::galeak::layout::compare {cell layout reference folder {name lvs}} {
    set setup [dict get [paths] setup]
    Require $cell $setup "netgen setup"
    set layout [file normalize $layout]
    set reference [file normalize $reference]
    set devices [dict create layout [Devices $cell $layout] reference [Devices $cell $reference]]
    set folder [file normalize $folder]
    set out [file join $folder $name.out]
    set json [file join $folder $name.json]
    set log [file join $folder $name.log]
    file mkdir $folder
    file delete -force $out $json $log
    Run $cell netgen $folder $log [list -batch lvs [list $layout $cell] [list $reference $cell] $setup $out -json]
    set result [verdict $cell $out $json]
    dict set result devices $devices
    return $result
}

# netgen's verdict on the cell from its .out and .json files. A match
# needs the final result that a match prints, no property errors after
# it, no net, device, property or pin that netgen lists as not matching,
# and equal net counts.
proc ::galeak::layout::verdict {cell out json} {
    variable matched
    if {![file isfile $out]} {
        throw [list GALEAK LAYOUT OUTPUT $cell] "$cell: netgen wrote no output $out"
    }
    set final {}
    set after {}
    set lines [split [ReadFile $out] "\n"]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^Final result:(.*)$} $line - rest]} {
            set final [string trim $rest]
            set after [lrange $lines $number end]
            # netgen's log of stdout puts the verdict on the next line
            if {$final eq ""} {
                set final [string trim [lindex $after 0]]
                set after [lrange $after 1 end]
            }
        }
    }
    if {$final eq ""} {
        throw [list GALEAK LAYOUT OUTPUT $cell] "$cell: netgen output $out has no final result, so it was cut short"
    }
    set entry [Entry $cell $json]
    set nets [dict create layout [lindex [dict get $entry nets] 0] reference [lindex [dict get $entry nets] 1]]
    set differences {}
    foreach group [dict get $entry badnets] {
        lappend differences [Group $cell $json net $group]
    }
    foreach group [dict get $entry badelements] {
        lappend differences [Group $cell $json device $group]
    }
    if {[dict exists $entry properties]} {
        foreach instance [dict get $entry properties] {
            lappend differences [Properties $cell $json $instance]
        }
    }
    lassign [dict get $entry pins] layoutPins referencePins
    set count [expr {max([llength $layoutPins], [llength $referencePins])}]
    for {set index 0} {$index < $count} {incr index} {
        set pair {}
        foreach pins [list $layoutPins $referencePins] {
            set pin [lindex $pins $index]
            lappend pair [expr {$pin eq "" ? "(no matching pin)" : $pin}]
        }
        if {[lindex $pair 0] ne [lindex $pair 1]} {
            lappend differences "[Side layout pin [lrange $pair 0 0]] against [Side reference pin [lrange $pair 1 1]]"
        }
    }
    set properties [lsearch -all -inline -nocase -glob $after {*property errors*}]
    if {[llength $properties]} {
        lappend differences "netgen found property errors ([string trim [lindex $properties 0]])"
    }
    set equal [expr {[dict get $nets layout] == [dict get $nets reference]}]
    if {!$equal && [llength $differences] == 0} {
        lappend differences "the layout has [dict get $nets layout] nets and the reference [dict get $nets reference]"
    }
    set result mismatch
    if {$final eq $matched && [llength $differences] == 0} {
        set result match
    }
    if {$result eq "mismatch" && [llength $differences] == 0} {
        lappend differences "netgen's final result is \"$final\""
    }
    return [dict create cell $cell result $result nets $nets differences $differences final $final]
}

# the cell's entry of netgen's JSON, checked for the keys the verdict reads
proc ::galeak::layout::Entry {cell json} {
    if {![file isfile $json]} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen wrote no JSON $json"
    }
    set entries [Parse $cell $json]
    set found {}
    foreach entry $entries {
        if {[catch {dict exists $entry name} named] || !$named} { continue }
        if {[lindex [dict get $entry name] 0] eq $cell} {
            set found $entry
        }
    }
    if {$found eq ""} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has no entry for the cell"
    }
    foreach key {nets badnets badelements pins} {
        if {![dict exists $found $key]} {
            throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has no \"$key\" for the cell"
        }
    }
    set nets [dict get $found nets]
    if {[llength $nets] != 2 || ![string is integer -strict [lindex $nets 0]] || ![string is integer -strict [lindex $nets 1]]} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json gives nets \"$nets\", not two counts"
    }
    if {[llength [dict get $found pins]] != 2} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has no pin list for each circuit"
    }
    return $found
}

# tcllib's json skips characters that are no token and stops after the
# first value, so the text is first checked to be tokens alone, and the
# parse to give one value
proc ::galeak::layout::Parse {cell json} {
    variable token
    set text [ReadFile $json]
    regsub -all $token $text {} rest
    if {$rest ne ""} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json is garbled: \"[string range [string trim $rest] 0 20]\" is no JSON token"
    }
    if {[catch {::json::many-json2dict $text} values]} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json is garbled: $values"
    }
    if {[llength $values] != 1} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json holds [llength $values] values, not one"
    }
    return [lindex $values 0]
}

# "A", "A and B", "A, B and C"
# One side of a group: the names of one circuit with their connections,
# leaving out netgen's "(no matching ...)" fillers.
proc ::galeak::layout::Side {role kind items} {
    set named [lsearch -all -inline -not -glob $items {(no matching*}]
    if {[llength $named] == 0} {
        return "no $role $kind"
    }
    if {[llength $named] == 1} {
        return "$role $kind [lindex $named 0]"
    }
    return "$role ${kind}s [::galeak::findings series $named]"
}

# a net with its fanout, such as "VGND (5 sky130_fd_pr__nfet_01v8 source/drain terminals)"
proc ::galeak::layout::Net {cell json net} {
    variable terminals
    if {[llength $net] != 2} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has a garbled net \"$net\""
    }
    lassign $net name fanouts
    set parts {}
    foreach fanout $fanouts {
        if {[llength $fanout] != 3 || ![string is integer -strict [lindex $fanout 2]]} {
            throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has a garbled fanout \"$fanout\" on net $name"
        }
        lassign $fanout class pin count
        if {$class eq ""} { continue }
        if {[regexp {^sky130_fd_pr__[np]fet_} $class] && [dict exists $terminals $pin]} {
            set pin [dict get $terminals $pin]
        } else {
            set pin "pin $pin"
        }
        lappend parts "$count $class $pin terminal[expr {$count == 1 ? {} : {s}}]"
    }
    if {[llength $parts] == 0} {
        return $name
    }
    return "$name ([join $parts {, }])"
}

# a device with its pins, such as "X3 (1|3 = 2, 2 = 1)"
proc ::galeak::layout::Device {cell json device} {
    if {[llength $device] != 2} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has a garbled device \"$device\""
    }
    lassign $device name pins
    set parts {}
    foreach pin $pins {
        if {[llength $pin] != 2 || ![string is integer -strict [lindex $pin 1]]} {
            throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has a garbled pin \"$pin\" on device $name"
        }
        if {[lindex $pin 0] ne ""} {
            lappend parts "[lindex $pin 0] = [lindex $pin 1]"
        }
    }
    if {[llength $parts] == 0} {
        return $name
    }
    return "$name ([join $parts {, }])"
}

# one group of badnets or badelements: the layout's side, then the reference's
proc ::galeak::layout::Group {cell json kind group} {
    if {[llength $group] != 2} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has a garbled $kind group \"$group\""
    }
    set sides {}
    foreach role {layout reference} items $group {
        set described {}
        foreach item $items {
            set name [lindex $item 0]
            if {[string match {(no matching*} $name]} {
                lappend described $name
            } elseif {$kind eq "net"} {
                lappend described [Net $cell $json $item]
            } else {
                lappend described [Device $cell $json $item]
            }
        }
        lappend sides [Side $role $kind $described]
    }
    return [join $sides " against "]
}

# one device whose properties differ: its name and properties in each circuit
proc ::galeak::layout::Properties {cell json instance} {
    if {[llength $instance] != 2} {
        throw [list GALEAK LAYOUT JSON $cell] "$cell: netgen's JSON $json has a garbled property entry \"$instance\""
    }
    set sides {}
    foreach role {layout reference} side $instance {
        lassign $side name properties
        set values [lmap property $properties {join $property =}]
        lappend sides "$role device $name with [join $values {, }]"
    }
    return "[join $sides { against }] differ in their properties"
}

# One row of the report: the cell extracted into folder and compared with
# reference, its differences labelled by label. An extraction or a
# comparison that fails gives a row of result "extraction failed" or
# "comparison failed" with the error. Errors other than galeak's layout
# errors are thrown.
proc ::galeak::layout::row {cell folder reference label {name lvs}} {
    if {[catch {extract $cell $folder} layout options]} {
        return [Failed $cell $label "extraction failed" $layout $options]
    }
    return [compared $cell $layout $reference $folder $label $name]
}

# one row of the report for a layout netlist already extracted, compared
# with another reference
proc ::galeak::layout::compared {cell layout reference folder label {name lvs}} {
    if {[catch {compare $cell $layout $reference $folder $name} result options]} {
        return [Failed $cell $label "comparison failed" $result $options]
    }
    dict set result reference $label
    return $result
}

proc ::galeak::layout::Failed {cell label result message options} {
    if {[lrange [dict get $options -errorcode] 0 1] ne {GALEAK LAYOUT}} {
        return -options $options $message
    }
    return [dict create cell $cell reference $label result $result error $message]
}

# The rows of the pending list that stand for the cells whose layout does
# not match the netlist that galeak characterises, "layout:lvs:CELL" each:
# the repaired netlist for a cell in repaired, else the kit's SPICE. Such
# a cell needs its row, and a cell that matches must have none.
proc ::galeak::layout::pending {path rows repaired} {
    if {![file readable $path]} {
        throw [list GALEAK LAYOUT PENDING $path] "pending list \"$path\" is missing or unreadable"
    }
    set listed {}
    foreach line [split [ReadFile $path] "\n"] {
        if {[regexp {^layout:lvs:(\S+)(.*)$} $line - cell reason]} {
            if {[string trim $reason] eq ""} {
                throw [list GALEAK LAYOUT PENDING $path] "$path: row layout:lvs:$cell gives no reason"
            }
            lappend listed $cell
        }
    }
    set problems {}
    set seen {}
    foreach row $rows {
        set cell [dict get $row cell]
        set characterised [expr {$cell in $repaired ? "repaired" : "kit SPICE"}]
        if {[dict get $row reference] ne $characterised} { continue }
        lappend seen $cell
        set matched [expr {[dict get $row result] eq "match"}]
        if {!$matched && $cell ni $listed} {
            lappend problems "$cell: its layout against the $characterised netlist is \"[dict get $row result]\" but $path has no row layout:lvs:$cell"
        } elseif {$matched && $cell in $listed} {
            lappend problems "$cell: its layout matches the $characterised netlist, but $path still has the row layout:lvs:$cell"
        }
    }
    foreach cell $listed {
        if {$cell ni $seen} {
            lappend problems "$cell stands in the row layout:lvs:$cell of $path but was not compared"
        }
    }
    if {[llength $problems]} {
        throw [list GALEAK LAYOUT PENDING $path] [join $problems "\n"]
    }
}

proc ::galeak::layout::Escaped {text} {
    return [string map {| \\|} $text]
}

# The markdown of reports/layout.md. rows is a list of dicts of cell,
# reference (the label of what it was compared against, such as "kit
# SPICE" or "repaired") and result. A compared row also holds devices,
# nets and differences as compare returns them, and a row whose
# extraction or comparison failed holds error instead.
proc ::galeak::layout::report {rows command} {
    set prefix [::galeak::findings prefix [lmap row $rows {dict get $row cell}]]
    set lines [list "# Layout against the kit's netlists" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    set counts {}
    foreach row $rows {
        set label [dict get $row reference]
        dict incr counts $label
        dict incr counts "$label matched" [expr {[dict get $row result] eq "match"}]
    }
    set tallies {}
    foreach label [lsort -unique [lmap row $rows {dict get $row reference}]] {
        lappend tallies "[dict get $counts "$label matched"] of [dict get $counts $label] comparisons against $label match"
    }
    set paragraph "Each cell's layout in the kit was extracted with magic and the kit's sky130A.magicrc into build/layout/CELL/, with junction areas and perimeters on every device. netgen lvs, with the kit's sky130A_setup.tcl, compared each extraction with the cell's subcircuit in the kit's SPICE netlist (kit SPICE), or with that subcircuit after galeak's repair (repaired). Devices are counted by galeak's reader, one per device line of each subcircuit, and nets as netgen counts them. Cells are named without the kit prefix `$prefix`."
    if {[llength $tallies]} {
        append paragraph " [::galeak::findings series $tallies]."
    }
    lappend lines $paragraph ""
    lappend lines "| cell | reference | devices layout | devices reference | nets layout | nets reference | result | differences |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set sentences {}
    foreach row $rows {
        set name [::galeak::findings short_name [dict get $row cell]]
        set label [dict get $row reference]
        set result [dict get $row result]
        if {[dict exists $row error]} {
            lappend lines "| $name | $label | | | | | $result | [Escaped [dict get $row error]] |"
            continue
        }
        set differences [dict get $row differences]
        lappend lines "| $name | $label | [dict get $row devices layout] | [dict get $row devices reference] | [dict get $row nets layout] | [dict get $row nets reference] | $result | [llength $differences] |"
        if {$result ne "match"} {
            lappend sentences "In $name ($label), [join $differences {. }]."
        }
    }
    lappend lines ""
    if {[llength $sentences]} {
        lappend lines "## Mismatches" ""
        foreach sentence $sentences {
            lappend lines $sentence ""
        }
    }
    return "[string trimright [join $lines \n] \n]\n"
}

package provide galeak::layout 0.1
