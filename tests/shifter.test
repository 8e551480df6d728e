source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch shifter]
set corner tt_025C_1v80
set kit_liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
set kit_netlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set model_file [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set shifters [galeak::kit cells [file join $cases_folder shifters.txt]]
set low_side {
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 LOWLVPWR
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 LOWLVPWR
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 LOWLVPWR
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 LOWLVPWR
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 VPWRIN
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 VPWRIN
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 VPWRIN
}
# A factor of 2 is a relative difference of 0.5, and the entry of the other
# state lies about 40 times away.
set limit 0.01

# every voltage_map entry of a Liberty text, read with this file's own code
proc voltage_map {text source} {
    set result {}
    foreach {- name voltage} [regexp -all -inline {voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([^\s,)]+)\s*\)} $text] {
        if {![finite $voltage]} {
            error "$source: voltage_map of $name is \"$voltage\""
        }
        dict set result $name $voltage
    }
    if {[dict size $result] == 0} {
        error "$source has no voltage_map"
    }
    return $result
}

# A flat deck of tests/cases filled with the tt section's lines and each
# supply's voltage, run in its own folder. Returns the log that ngspice
# wrote.
proc flat_run {name supplies} {
    set values [list @models@ [join [section $::model_file tt] "\n"]]
    dict for {supply voltage} $supplies {
        lappend values @$supply@ $voltage
    }
    set path [file join $::folder flat $name.sp]
    set log [file join $::folder flat $name.log]
    write_text $path [fill [read_text [file join $::cases_folder $name.sp]] $values]
    file delete -force $log
    set ::env(OMP_NUM_THREADS) 1
    run_ngspice $path -o $log
    solved $log
}

# Piped, ngspice's stdout and stderr interleave out of order, so a run is
# judged from the log that ngspice wrote itself, by the job's log rules.
proc solved {log} {
    set text [read_text $log]
    galeak::log converged $text $log
    return $text
}

# the lines of a real op that fell back to transient op
proc fallback_lines {} {
    set lines [split [read_text [file join $::cases_folder transient_op.log]] "\n"]
    set first [lsearch -exact $lines {Note: Starting dynamic gmin stepping}]
    set last [lsearch -exact $lines {Note: Transient op finished successfully}]
    if {$first < 0 || $last < $first} {
        error "transient_op.log holds no op that fell back to transient op"
    }
    lrange $lines $first $last
}

# a copy of a flat log with lines put into its op, before its results
proc flat_copy {text name lines} {
    set all [split $text "\n"]
    set results [lsearch -glob $all {No. of Data Rows*}]
    if {$results < 0} {
        error "the flat log has no results"
    }
    set path [file join $::folder flat $name]
    write_text $path [join [linsert $all $results {*}$lines] "\n"]
    return $path
}

proc printed {output name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)$" $output - value]} {
        error "the flat deck printed no $name"
    }
    if {![finite $value]} {
        error "the flat deck printed $name = $value"
    }
    return $value
}

# the power drawn from a source, whose ngspice current flows into it
proc drawn {output source voltage} {
    expr {-[printed $output "i($source)"] * $voltage}
}

proc agrees {value reference} {
    if {![finite $value] || ![finite $reference]} {
        error "\"$value\" against \"$reference\" is not a pair of numbers"
    }
    expr {[relative $value $reference] <= $::limit}
}

# the devices of a subcircuit as lists of name, four nets, model, width
# and length in um, with names and nets in lower case
proc devices {lines} {
    set result {}
    foreach line $lines {
        set sizes {}
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} { continue }
        set device [lrange $words 0 5]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([wl])=([0-9.e+-]+)(u?)$} $word - key number micro]} {
                error "device [lindex $words 0] has a parameter $word"
            }
            dict set sizes $key [expr {$micro eq "u" ? $number * 1e-6 : $number}]
        }
        lappend device [format %.4f [dict get $sizes w]] [format %.4f [dict get $sizes l]]
        lappend result $device
    }
    lsort -index 0 -dictionary $result
}

proc kit_devices {cell} {
    set lines {}
    set inside 0
    foreach line [split [read_text $::kit_netlist] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [devices $lines]
        }
        if {$inside} { lappend lines $line }
    }
    error "$::kit_netlist has no subcircuit $cell"
}

proc flat_devices {name} {
    devices [lmap line [split [read_text [file join $::cases_folder $name.sp]] "\n"] {
        expr {[regexp {^x\d+ } $line] ? $line : [continue]}
    }]
}

# each leakage_power group of a cell as {when pin W}; the unit is read
# here, not through the writer's scale
proc groups {library cell} {
    set unit [galeak::liberty attribute $library leakage_power_unit]
    if {![regexp {^([0-9.]+)([munpf]?)W$} $unit - count prefix]} {
        error "leakage_power_unit \"$unit\""
    }
    set scale [expr {$count * [dict get {{} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $prefix]}]
    set result {}
    foreach group [galeak::liberty groups [galeak::liberty find_group $library cell $cell] leakage_power] {
        set value [galeak::liberty attribute $group value]
        if {![finite $value]} {
            error "$cell: a leakage_power value is \"$value\""
        }
        lappend result [list [galeak::liberty attribute $group when] \
            [galeak::liberty attribute $group related_pg_pin] [expr {$value * $scale}]]
    }
    return $result
}

proc entry {library cell pin when} {
    set found [lsearch -all -inline -index 0 -exact [lsearch -all -inline -index 1 -exact [groups $library $cell] $pin] $when]
    if {[llength $found] != 1} {
        error "$cell has [llength $found] $pin groups at $when"
    }
    lindex $found 0 2
}

# the current columns of a table that the kit's pg_pins lack, and the
# pg_pins that have no column
proc columns {header pg_pins} {
    set currents [lmap name $header {
        expr {[string match I_* $name] && $name ne "I_inputs" ? [string range $name 2 end] : [continue]}
    }]
    if {[llength $currents] == 0} {
        error "the header \"[join $header ,]\" has no current column"
    }
    list [lmap name $currents {expr {$name in $pg_pins ? [continue] : "I_$name"}}] \
        [lmap name $pg_pins {expr {$name in $currents ? [continue] : $name}}]
}

# the states of a table that have no group at the pin
proc uncovered {rows entries pin} {
    set held [lmap item $entries {expr {[lindex $item 1] eq $pin ? [lindex $item 0] : [continue]}}]
    lmap row $rows {expr {[dict get $row state] in $held ? [continue] : [dict get $row state]}}
}

proc header_of {cell} {
    split [lindex [split [read_text [file join $::folder $::corner $cell states.csv]] "\n"] 0] ,
}

# the library's text with one group of a cell changed
proc edited {cell pattern replacement} {
    set text [read_text $::library_path]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0 || ![regsub -start $start $pattern $text $replacement text]} {
        error "no $pattern in $cell"
    }
    return $text
}

# the jobs and bin/galeak's library of the seven level shifters
set tables {}
foreach cell $shifters {
    dict set tables $cell [galeak::writer read_table \
        [galeak::characterise job $project_root sky130_fd_sc_hd $corner $cell [dict create build $folder]] $cell]
}
set library_path [file join $folder shifters.lib]
set made [run_galeak $env(PDK_ROOT) liberty $corner -cells [file join $cases_folder shifters.txt] \
    -build $folder -output $library_path]
set library [galeak::liberty read $library_path]
set kit [galeak::liberty read $kit_liberty $shifters]
set supplies [voltage_map [read_text $kit_liberty] $kit_liberty]
set flat_low [flat_run lsbuf_lh_isowell_tap_1_flat $supplies]
set flat_in [flat_run lsbuf_lh_hl_isowell_tap_1_flat $supplies]
set tap_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
set hl_tap_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

test shifter-1.1 {bin/galeak liberty writes the seven level shifters} -body {
    list [lindex $made 0] [lsort [lmap cell [galeak::liberty groups $library cell] {lindex $cell 1 0}]]
} -result [list 0 [lsort $shifters]]

test shifter-1.2 {the flat deck of lsbuf_lh_isowell_tap_1 holds the kit's sixteen devices} -body {
    set flat [flat_devices lsbuf_lh_isowell_tap_1_flat]
    list [llength $flat] [expr {$flat eq [kit_devices $tap_1]}]
} -result {16 1}

test shifter-1.3 {the flat deck of lsbuf_lh_hl_isowell_tap_1 holds the kit's sixteen devices} -body {
    set flat [flat_devices lsbuf_lh_hl_isowell_tap_1_flat]
    list [llength $flat] [expr {$flat eq [kit_devices $hl_tap_1]}]
} -result {16 1}

test shifter-1.4 {the flat deck of lsbuf_lh_isowell_tap_1 is in state A, with X at VPWR} -body {
    expr {abs([printed $flat_low v(x)] - [dict get $supplies VPWR]) < 0.1 * [dict get $supplies VPWR]}
} -result 1

test shifter-1.5 {lsbuf_lh_isowell_tap_1 at A: P_LOWLVPWR of the table equals the flat deck within 1 %} -body {
    set flat [drawn $flat_low vlowlvpwr [dict get $supplies LOWLVPWR]]
    set table [dict get [row_of [dict get $tables $tap_1] A] P_LOWLVPWR]
    list [format %.4g $table] [format %.4g $flat] [agrees $table $flat]
} -match glob -result {* * 1}

test shifter-1.6 {lsbuf_lh_isowell_tap_1 at A: the library's LOWLVPWR group equals the flat deck within 1 %} -body {
    set flat [drawn $flat_low vlowlvpwr [dict get $supplies LOWLVPWR]]
    set written [entry $library $tap_1 LOWLVPWR A]
    list [format %.4g $written] [format %.4g $flat] [agrees $written $flat]
} -match glob -result {* * 1}

test shifter-1.7 {the check fails the flat value doubled or halved, and the entries of !A in the table and the library} -body {
    set flat [drawn $flat_low vlowlvpwr [dict get $supplies LOWLVPWR]]
    set other [dict get [row_of [dict get $tables $tap_1] !A] P_LOWLVPWR]
    list [agrees [expr {2 * $flat}] $flat] [agrees [expr {0.5 * $flat}] $flat] [agrees $other $flat] \
        [agrees [entry $library $tap_1 LOWLVPWR !A] $flat]
} -result {0 0 0 0}

test shifter-1.8 {a value just past 1 % of the reference fails and one just inside passes, in both orders} -body {
    list [agrees 1.0102 1.0] [agrees 1.0 1.0102] [agrees 1.0100 1.0] [agrees 1.0 1.0100]
} -result {0 0 1 1}

test shifter-1.9 {a flat run that printed no LOWLVPWR current fails} -body {
    drawn [regsub -line {^i\(vlowlvpwr\) = .*$} $flat_low {}] vlowlvpwr 1.8
} -returnCodes error -result {the flat deck printed no i(vlowlvpwr)}

test shifter-1.10 {a flat run that printed a garbled LOWLVPWR current fails} -body {
    drawn [regsub -line {^(i\(vlowlvpwr\) = ).*$} $flat_low {\1nan}] vlowlvpwr 1.8
} -returnCodes error -result {the flat deck printed i(vlowlvpwr) = nan}

test shifter-1.11 {a flat run that fell back to transient op fails} -body {
    solved [flat_copy $flat_low fallback.log [fallback_lines]]
} -returnCodes error -errorCode {GALEAK LOG FALLBACK {stepping failed}} -match glob -result {*/fallback.log:*: ngspice fell back ("Warning: Dynamic gmin stepping failed") and no stepping method completed before line * ("Note: Transient op started")}

test shifter-1.12 {a supply that the voltage map lacks leaves a placeholder, which fails} -body {
    flat_run lsbuf_lh_isowell_tap_1_flat [dict remove $supplies LOWLVPWR]
} -returnCodes error -result {placeholder @LOWLVPWR@ has no value}

test shifter-1.13 {a library without the LOWLVPWR group of A fails} -body {
    set text [edited $tap_1 {"LOWLVPWR";(\s+when : "A";)} {"VPWR";\1}]
    entry [galeak::liberty parse $text] $tap_1 LOWLVPWR A
} -returnCodes error -result "$tap_1 has 0 LOWLVPWR groups at A"

test shifter-1.14 {a library whose LOWLVPWR value of A is garbled fails} -body {
    set text [edited $tap_1 {("LOWLVPWR";\s+when : "A";\s+value : )[^;]+;} {\1"0.0027x";}]
    entry [galeak::liberty parse $text] $tap_1 LOWLVPWR A
} -returnCodes error -result "$tap_1: a leakage_power value is \"0.0027x\""

test shifter-1.15 {a voltage map entry that is not a number fails} -body {
    voltage_map "library (x) \{\n    voltage_map (\"LOWLVPWR\", 1.8V);\n\}\n" garbled
} -returnCodes error -result {garbled: voltage_map of LOWLVPWR is "1.8V"}

test shifter-1.16 {a Liberty text with no voltage map fails} -body {
    voltage_map "library (x) \{\n\}\n" empty
} -returnCodes error -result {empty has no voltage_map}

test shifter-1.17 {a model section that the combined file lacks fails} -body {
    section $model_file nosection
} -returnCodes error -result "$model_file has no whole section nosection"

test shifter-1.18 {lsbuf_lh_hl_isowell_tap_1 at A: P_VPWRIN of the table equals its flat deck within 1 %} -body {
    set flat [drawn $flat_in vvpwrin [dict get $supplies VPWRIN]]
    set table [dict get [row_of [dict get $tables $hl_tap_1] A] P_VPWRIN]
    list [format %.4g $table] [format %.4g $flat] [agrees $table $flat]
} -match glob -result {* * 1}

test shifter-1.19 {a flat run whose stepping failed fails, and one whose next method completed in the same op does not} -body {
    set failed {{Note: Starting dynamic gmin stepping} {Warning: Dynamic gmin stepping failed}}
    set completed [concat $failed {{Note: Starting true gmin stepping} {Note: True gmin stepping completed}}]
    list [catch {solved [flat_copy $flat_low failed.log $failed]}] \
        [expr {[solved [flat_copy $flat_low completed.log $completed]] ne ""}]
} -result {1 1}

test shifter-1.20 {a flat run that wrote no log fails} -body {
    solved [file join $folder flat nothing.log]
} -returnCodes error -match glob -result {couldn't open "*/nothing.log": no such file or directory}

set number 0
foreach cell $shifters {
    incr number
    set pg_pins [lmap pg [galeak::liberty groups [galeak::liberty find_group $kit cell $cell] pg_pin] {lindex $pg 1 0}]
    test shifter-2.$number "[string map {sky130_fd_sc_hd__ {}} $cell]: the job writes one current column per pg_pin of the kit's Liberty" -body {
        columns [header_of $cell] $pg_pins
    } -result {{} {}}
}

test shifter-2.8 {a table without the LOWLVPWR column, or with a column of no pg_pin, is reported} -body {
    set header [header_of $tap_1]
    list [columns [lsearch -all -inline -not $header I_LOWLVPWR] {LOWLVPWR VGND VPB VPWR}] \
        [columns [linsert $header 1 I_KAPWR] {LOWLVPWR VGND VPB VPWR}]
} -result {{{} LOWLVPWR} {I_KAPWR {}}}

test shifter-2.9 {a header with no current column fails} -body {
    columns {state P_total V_X} {LOWLVPWR VGND VPB VPWR}
} -returnCodes error -result {the header "state,P_total,V_X" has no current column}

set number 0
foreach cell $shifters {
    incr number
    set pin [dict get $low_side $cell]
    test shifter-3.$number "[string map {sky130_fd_sc_hd__ {}} $cell]: the library has a $pin group for every state" -body {
        set rows [dict get $tables $cell]
        list [llength $rows] [uncovered $rows [groups $library $cell] $pin]
    } -result {2 {}}
}

test shifter-3.8 {a library that lacks the LOWLVPWR group of !A is reported} -body {
    set entries [lsearch -all -inline -not [groups $library $tap_1] {!A LOWLVPWR *}]
    uncovered [dict get $tables $tap_1] $entries LOWLVPWR
} -result !A

cleanupTests
