source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [file join $cases_folder small.lib]
set brace_in_string [file join $cases_folder liberty_brace_in_string.lib]

test liberty-1.1 {the whole small library parses into groups and attributes} -body {
    set library [galeak::liberty read $small]
    set cell [galeak::liberty find_group $library cell inverter]
    list [lindex $library 1] [galeak::liberty attribute $library leakage_power_unit] \
        [galeak::liberty complex $library voltage_map] [galeak::liberty attribute $cell area] \
        [lmap pin [galeak::liberty groups $cell pin] {lindex $pin 1 0}] \
        [galeak::liberty attribute [galeak::liberty find_group $cell pin Y] function]
} -result {small 1nW {{VPWR 1.8000000000} {VGND 0.0000000000}} 3.75 {A Y} (!A)}

test liberty-1.2 {a continued string is joined} -body {
    set library [galeak::liberty read $small]
    set pin [galeak::liberty find_group [galeak::liberty find_group $library cell inverter] pin Y]
    set timing [lindex [galeak::liberty groups $pin timing] 0]
    galeak::liberty complex [lindex [galeak::liberty groups $timing cell_rise] 0] values
} -result {{{0.1, 0.2}}}

test liberty-1.3 {reading named cells slices the header and those cells} -body {
    set library [galeak::liberty read $small {buffer}]
    list [lmap cell [galeak::liberty groups $library cell] {lindex $cell 1 0}] \
        [galeak::liberty attribute $library default_operating_conditions]
} -result {buffer typical}

test liberty-1.4 {unquoted attribute values are read} -body {
    set cell [galeak::liberty find_group [galeak::liberty read $small {buffer}] cell buffer]
    galeak::liberty attribute [galeak::liberty find_group $cell pin A] direction
} -result input

test liberty-2.1 {a garbled group fails with its file} -body {
    galeak::liberty read [file join $cases_folder garbled.lib]
} -returnCodes error -errorCode [list GALEAK LIBERTY SYNTAX [file join $cases_folder garbled.lib]] \
  -match glob -result {*garbled.lib: unexpected end of file inside a group}

test liberty-2.2 {a missing file fails with its path} -body {
    galeak::liberty read [file join $cases_folder no_such.lib]
} -returnCodes error -errorCode [list GALEAK KIT MISSING [file join $cases_folder no_such.lib]] \
  -match glob -result {Liberty file "*no_such.lib" is missing or unreadable}

test liberty-2.3 {an attribute without a value fails with its line} -body {
    galeak::liberty parse "library (x) \{\n  area : ;\n\}\n" bad.lib
} -returnCodes error -match glob -result {bad.lib:2: attribute "area" has no value}

test liberty-2.4 {a stray closing brace fails} -body {
    galeak::liberty parse "library (x) \{ \}\n\}\n" bad.lib
} -returnCodes error -match glob -result {bad.lib:2: unmatched "\}"}

test liberty-2.5 {an unterminated string fails} -body {
    galeak::liberty parse "library (x) \{ a : \"open; \}\n" bad.lib
} -returnCodes error -errorCode {GALEAK LIBERTY SYNTAX bad.lib} -result {bad.lib:1: unterminated string}

test liberty-2.6 {a cell that the file lacks fails with the cell and the file} -body {
    galeak::liberty read $small {nand}
} -returnCodes error -errorCode {GALEAK KIT CELL nand} -match glob -result {cell "nand" is not in *small.lib}

test liberty-2.7 {a missing attribute fails unless a default is given} -body {
    set cell [galeak::liberty find_group [galeak::liberty read $small] cell buffer]
    list [galeak::liberty attribute $cell cell_footprint none] [catch {galeak::liberty attribute $cell cell_footprint} message] $message
} -result {none 1 {cell buffer has no attribute "cell_footprint"}}

test liberty-3.1 {a wrong kit name fails} -body {
    galeak::kit paths nokit tt_025C_1v80
} -returnCodes error -errorCode {GALEAK KIT UNKNOWN nokit} -result {unknown kit "nokit" (known: sky130_fd_sc_hd, sky130_fd_sc_hdll)}

test liberty-3.2 {the kit's Liberty gives the header and a cell's interface} -body {
    set paths [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80]
    set library [galeak::liberty read [dict get $paths liberty] {sky130_fd_sc_hd__lpflow_inputisolatch_1}]
    set header [galeak::describe header $library]
    set latch [lindex [galeak::liberty groups [galeak::liberty find_group $library cell sky130_fd_sc_hd__lpflow_inputisolatch_1] latch] 0]
    list [dict get $header name] [dict get $header simple leakage_power_unit] \
        [lindex [dict get $header operating_conditions] 0 0] [lindex $latch 1] [galeak::liberty attributes $latch]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1nW tt_025C_1v80 {IQ IQ_N} {data_in D enable SLEEP_B}}

test liberty-3.3 {each written library's header is that of its own corner's kit Liberty} -body {
    set result {}
    foreach corner {tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44} {
        set kit [galeak::describe header [galeak::liberty read [dict get [galeak::kit paths sky130_fd_sc_hd $corner] liberty] {}]]
        set written [galeak::describe header [galeak::liberty read \
            [file join $project_root build lib $corner sky130_fd_sc_hd__${corner}_galeak.lib] {}]]
        lappend result $corner [expr {[dict get $written name] eq "[dict get $kit name]_galeak"}] \
            [expr {[dict remove $written name] eq [dict remove $kit name]}] \
            [dict get $written simple nom_voltage] [dict get $written simple default_operating_conditions]
    }
    set result
} -result {tt_025C_1v80 1 1 1.8000000000 tt_025C_1v80 ff_100C_1v95 1 1 1.9500000000 ff_100C_1v95 ss_n40C_1v44 1 1 1.4400000000 ss_n40C_1v44}

test liberty-4.1 {unit strings scale to SI} -body {
    lmap unit {1nW 1pW 10uW 1W} {format %g [galeak::liberty unit_scale $unit W]}
} -result {1e-09 1e-12 1e-05 1}

test liberty-4.2 {a garbled unit fails} -body {
    galeak::liberty unit_scale 1xW W
} -returnCodes error -errorCode {GALEAK LIBERTY UNIT 1xW} -result {unit "1xW" is not a number and a prefix of W}

test liberty-4.3 {an empty unit fails} -body {
    galeak::liberty unit_scale {} W
} -returnCodes error -errorCode {GALEAK LIBERTY UNIT {}} -match glob -result {unit "" is not*}

# a cell of a library as its name, comment, area and pins with their attributes
proc cell_summary {library name} {
    set cell [galeak::liberty find_group $library cell $name]
    list $name [galeak::liberty attribute $cell comment {}] [galeak::liberty attribute $cell area] \
        [lmap pin [galeak::liberty groups $cell pin] {list [lindex $pin 1 0] [galeak::liberty attributes $pin]}]
}

proc cell_names {library} {
    lmap cell [galeak::liberty groups $library cell] {lindex $cell 1 0}
}

test liberty-5.1 {a closing brace inside a quoted string does not end the cell that a read by name slices} -body {
    set library [galeak::liberty read $brace_in_string {closing}]
    list [cell_names $library] [cell_summary $library closing]
} -result [list closing [list closing "a \} inside a string" 1.25 {{A {direction input}}}]]

test liberty-5.2 {an opening brace inside a quoted string does not carry the slice past the cell's end} -body {
    set library [galeak::liberty read $brace_in_string {opening}]
    list [cell_names $library] [cell_summary $library opening]
} -result [list opening [list opening "a \{ inside a string" 2.5 {{A {direction input}}}]]

test liberty-5.3 {read by name after the quoted braces, each cell is the one that the whole read gives, and the next cell is untouched} -body {
    set whole [galeak::liberty read $brace_in_string]
    set sliced [galeak::liberty read $brace_in_string {closing opening after}]
    list [cell_names $sliced] [cell_summary $sliced after] \
        [lmap name {closing opening after} {
            expr {[galeak::liberty find_group $sliced cell $name] eq [galeak::liberty find_group $whole cell $name]}
        }]
} -result {{closing opening after} {after {} 3.75 {{Y {direction output function (!A)}}}} {1 1 1}}

test liberty-5.4 {a string left open in a cell read by name fails} -body {
    galeak::liberty read [file join $cases_folder liberty_open_string.lib] {open}
} -returnCodes error -errorCode [list GALEAK LIBERTY SYNTAX [file join $cases_folder liberty_open_string.lib]] \
  -match glob -result {*liberty_open_string.lib: unbalanced braces after offset *}

test liberty-5.5 {a comment that opens with /*/ ends at its */, so the brace inside it does not end the cell that a read by name slices} -body {
    set path [file join $cases_folder liberty_comment_slash.lib]
    set whole [galeak::liberty read $path]
    set sliced [galeak::liberty read $path {commented}]
    list [cell_names $sliced] [cell_summary $sliced commented] \
        [expr {[galeak::liberty find_group $sliced cell commented] eq [galeak::liberty find_group $whole cell commented]}]
} -result {commented {commented {} 1.25 {{A {direction input}}}} 1}

cleanupTests
