source [file join [file dirname [file normalize [info script]]] common.tcl]

set spice [dict get [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80] spice]

# a description with the pg pins of the lpflow inverters, for a netlist
# outside the kit
proc case_description {path cell} {
    set subcircuit [galeak::kit subcircuit $path $cell]
    set pg_pins [lmap name {VGND VNB VPB VPWR} {dict create name $name}]
    return [dict create cell $cell ports [dict get $subcircuit ports] pg_pins $pg_pins devices [dict get $subcircuit devices]]
}

proc words_of {lines} {
    lmap line $lines {regexp -all -inline {\S+} $line}
}

test bodies-1.1 {the copy of clkinvkapwr_16 is the kit's subcircuit line for line apart from the body ports} -body {
    set description [describe_kit_cell lpflow_clkinvkapwr_16]
    set cell [dict get $description cell]
    set lines [split [read_text $spice] "\n"]
    set first [lsearch -regexp $lines "^\\.subckt $cell "]
    set last [expr {$first + [lsearch -regexp [lrange $lines $first end] {^\.ends}]}]
    set kit [words_of [lrange $lines $first $last]]
    set copy [words_of [lrange [split [galeak::bodies copy [read_text $spice] $spice $description] "\n"] 0 end-1]]
    set ports [lrange [lindex $copy 0] [llength [lindex $kit 0]] end]
    set same [string equal [lrange [lindex $copy 0] 0 [llength [lindex $kit 0]]-1] [lindex $kit 0]]
    set moved 0
    foreach kept [lrange $kit 1 end-1] written [lrange $copy 1 end-1] {
        set port [lindex $written 4]
        if {$port eq "[lindex $kept 4]_body_[lindex $kept 0]" && $port in $ports} {
            incr moved
            set written [lreplace $written 4 4 [lindex $kept 4]]
        }
        if {$written ne $kept} { set same 0 }
    }
    list $same $moved [llength $ports] [expr {[llength $kit] == [llength $copy]}] [lindex $copy end]
} -result {1 40 40 1 .ends}

test bodies-1.2 {a body on an internal net is left as it is and has no port} -body {
    set path [file join $cases_folder internal_body.sp]
    set description [case_description $path internal_body]
    list [galeak::bodies ports $description] [lrange [split [galeak::bodies copy [read_text $path] $path $description] "\n"] 0 3]
} -result {{{VNB_body_X1 VNB X1} {VPB_body_X2 VPB X2}} {{.subckt internal_body A VGND VNB VPB VPWR Y VNB_body_X1 VPB_body_X2} {X0 Y A VPWR well sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u} {X1 Y A VGND VNB_body_X1 sky130_fd_pr__nfet_01v8 w=650000u l=150000u} {X2 well VPB well VPB_body_X2 sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u}}}

test bodies-1.3 {a net that already has a body port's name fails} -body {
    set path [file join $cases_folder body_name_taken.sp]
    galeak::bodies copy [read_text $path] $path [case_description $path body_name_taken]
} -returnCodes error -errorCode {GALEAK BODIES NAME body_name_taken VNB_body_X1} -match glob -result {*body_name_taken already has a net VNB_body_X1, the name of the body port of X1}

test bodies-1.3.1 {a net whose name differs from a body port's in case only fails, as ngspice folds case} -body {
    set path [file join $cases_folder body_name_taken.sp]
    set text [string map {VNB_body_X1 vnb_body_x1} [read_text $path]]
    galeak::bodies copy $text $path [case_description $path body_name_taken]
} -returnCodes error -errorCode {GALEAK BODIES NAME body_name_taken VNB_body_X1} -match glob -result {*already has a net VNB_body_X1*}

test bodies-1.4 {a level shifter's input inverter has its body on its own supply, which gets body ports of its own} -body {
    set description [describe_kit_cell lpflow_lsbuf_lh_isowell_tap_1]
    lsort -unique [lmap body [galeak::bodies ports $description] {lindex $body 1}]
} -result {LOWLVPWR VGND VPB}

test bodies-1.5 {a missing netlist fails} -body {
    galeak::bodies write [scratch bodies] [file join $cases_folder no_such.sp] [describe_kit_cell lpflow_clkinvkapwr_4]
} -returnCodes error -errorCode [list GALEAK BODIES NETLIST [file join $cases_folder no_such.sp]] -match glob -result {*no_such.sp" is missing or unreadable}

test bodies-1.6 {a netlist without the cell fails} -body {
    set path [file join $cases_folder internal_body.sp]
    galeak::bodies copy [read_text $path] $path [describe_kit_cell lpflow_clkinvkapwr_4]
} -returnCodes error -errorCode {GALEAK KIT CELL sky130_fd_sc_hd__lpflow_clkinvkapwr_4} -match glob -result {*has no subcircuit in*}

test bodies-1.7 {the written copy names its source and holds the subcircuit} -body {
    set description [describe_kit_cell lpflow_clkinvkapwr_4]
    set path [galeak::bodies write [scratch bodies] $spice $description]
    set lines [split [read_text $path] "\n"]
    list [file tail $path] [string match "* sky130_fd_sc_hd__lpflow_clkinvkapwr_4 from $spice, *" [lindex $lines 0]] \
        [lindex [lindex $lines 1] 0] [llength [lindex $lines 1]]
} -result {bodies.sp 1 .subckt 19}

cleanupTests
