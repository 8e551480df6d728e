namespace eval ::galeak::kit {
    namespace export repairs repaired repaired_netlist paths corner check_header cells subcircuit subcircuit_text area model_section convert
    namespace ensemble create
    # sky130_fd_sc_hd lies in the sky130A tree with a SPICE netlist.
    # sky130_fd_sc_hdll lies in a tree of its own and ships a CDL netlist and
    # gzip Liberty, and is simulated with sky130A's device models.
    variable kits {
        sky130_fd_sc_hd {pdk sky130A layout reference}
        sky130_fd_sc_hdll {pdk sky130A layout own}
    }
    variable cdl_kept {m w l mult sa sb sd}
    variable cdl_dropped {topography area perim}
}

proc ::galeak::kit::Root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        throw {GALEAK KIT ROOT} "PDK_ROOT is not set"
    }
    return [file normalize $::env(PDK_ROOT)]
}

proc ::galeak::kit::paths {kit corner} {
    variable kits
    if {![dict exists $kits $kit]} {
        throw [list GALEAK KIT UNKNOWN $kit] "unknown kit \"$kit\" (known: [join [dict keys $kits] {, }])"
    }
    set pdk [file join [Root] [dict get $kits $kit pdk]]
    set models [file join $pdk libs.tech combined sky130.lib.spice]
    set spinit [file join $pdk libs.tech combined spinit]
    if {[dict get $kits $kit layout] eq "own"} {
        set own [file join [Root] $kit]
        return [dict create \
            liberty [file join $own nldm ${kit}__${corner}.lib.gz] \
            cdl [file join $own cdl $kit.cdl] \
            lef [file join $own lef ${kit}_merged.lef] \
            models $models spinit $spinit]
    }
    set reference [file join $pdk libs.ref $kit]
    return [dict create \
        liberty [file join $reference lib ${kit}__${corner}.lib] \
        spice [file join $reference spice $kit.spice] \
        lef [file join $reference lef $kit.lef] \
        mag [file join $reference mag] \
        models $models spinit $spinit]
}

proc ::galeak::kit::Require {path what} {
    if {![file readable $path]} {
        throw [list GALEAK KIT MISSING $path] "$what \"$path\" is missing or unreadable"
    }
}

proc ::galeak::kit::corner {directory name} {
    set path [file join $directory $name.tcl]
    if {![regexp {^[A-Za-z0-9_]+$} $name] || ![file readable $path]} {
        throw [list GALEAK CORNER UNKNOWN $name] "unknown corner \"$name\" (no file $path)"
    }
    set channel [open $path r]
    set corner [read $channel]
    close $channel
    foreach key {name process vdd temp} {
        if {[catch {dict exists $corner $key} present] || !$present} {
            throw [list GALEAK CORNER FIELD $key] "corner file $path has no \"$key\""
        }
    }
    if {[dict get $corner name] ne $name} {
        throw [list GALEAK CORNER FIELD name] "corner file $path names \"[dict get $corner name]\""
    }
    return $corner
}

# The corner file against the header of the kit's Liberty at that corner:
# nom_voltage, nom_temperature and the operating_conditions group of the
# corner's name.
proc ::galeak::kit::check_header {corner library path} {
    set name [dict get $corner name]
    set conditions {}
    foreach group [::galeak::liberty groups $library operating_conditions] {
        if {[lindex $group 1 0] eq $name} { set conditions $group }
    }
    if {$conditions eq ""} {
        throw [list GALEAK CORNER HEADER operating_conditions] "$path has no operating_conditions group \"$name\""
    }
    foreach {group prefix attribute key unit} [list $library "" nom_voltage vdd V $library "" nom_temperature temp C \
        $conditions "operating_conditions $name " voltage vdd V $conditions "operating_conditions $name " temperature temp C] {
        set value [::galeak::liberty attribute $group $attribute {}]
        if {$value eq ""} {
            throw [list GALEAK CORNER HEADER $attribute] "$path has no $prefix$attribute"
        }
        if {![string is double -strict $value]} {
            throw [list GALEAK CORNER HEADER $attribute] "$path has $prefix$attribute \"$value\", not a number"
        }
        if {abs($value - [dict get $corner $key]) > 1e-9} {
            throw [list GALEAK CORNER HEADER $attribute] "corner $name sets $key [dict get $corner $key] $unit and $path has $prefix$attribute [format %g $value] $unit"
        }
    }
}

proc ::galeak::kit::cells {path} {
    Require $path "cell list"
    set channel [open $path r]
    set cells {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line ne ""} { lappend cells $line }
    }
    close $channel
    return $cells
}

# the subcircuit's ports and devices; a device is a dict of name, drain,
# gate, source, bulk, model and its parameters
proc ::galeak::kit::subcircuit {path cell} {
    Require $path "SPICE netlist"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [subcircuit_text $text $path $cell]
}

# The lines of a cell's subcircuit in a netlist's text, each a list of
# words, its .subckt line first, with continuation lines joined and
# comments and blank lines left out. A subcircuit with no .ends fails
# with the code and message that unended gives.
proc ::galeak::kit::Body {text path cell unended} {
    regsub -all {\n\+} $text " " text
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                lappend lines $words
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return $lines
        }
        if {$keyword ne "" && [string index $keyword 0] ne "*"} {
            lappend lines $words
        }
    }
    if {$inside} {
        throw [lindex $unended 0] "$path: [lindex $unended 1]"
    }
    throw [list GALEAK KIT CELL $cell] "cell \"$cell\" has no subcircuit in $path"
}

proc ::galeak::kit::subcircuit_text {text path cell} {
    set lines [Body $text $path $cell [list [list GALEAK NETLIST SYNTAX $cell] "subcircuit $cell has no .ends"]]
    set ports {}
    foreach word [lrange [lindex $lines 0] 2 end] {
        if {[string first = $word] >= 0} { break }
        lappend ports $word
    }
    set devices {}
    foreach words [lrange $lines 1 end] {
        if {[string tolower [string index [lindex $words 0] 0]] ni {x m}} {
            throw [list GALEAK NETLIST DEVICE $cell] "$path: $cell has a device line that is not a MOSFET: [join $words]"
        }
        set parameters {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word - key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] != 5} {
            throw [list GALEAK NETLIST DEVICE $cell] "$path: $cell device [lindex $words 0] has [llength $nodes] nodes, expected 4 and a model"
        }
        lassign $nodes drain gate source bulk model
        lappend devices [dict create name [lindex $words 0] drain $drain gate $gate \
            source $source bulk $bulk model $model parameters $parameters]
    }
    return [dict create ports $ports devices $devices]
}

# The repairs of the kit's netlists: a dict from cell to a list of {net
# port} pairs, each net to be joined to that port. Each line of the file
# holds a cell, a net and a port.
proc ::galeak::kit::repairs {path} {
    Require $path "repair list"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        if {[llength $words] != 3 || [string index [lindex $words 0] 0] eq "#"} {
            throw [list GALEAK KIT REPAIR LINE $path] "$path:$number: expected a cell, a net and a port, found \"[string trim $line]\""
        }
        lassign $words cell net port
        if {[dict exists $result $cell] && $net in [lmap join [dict get $result $cell] {lindex $join 0}]} {
            throw [list GALEAK KIT REPAIR LINE $path] "$path:$number: net $net of $cell is joined twice"
        }
        dict lappend result $cell [list $net $port]
    }
    return $result
}

# The cell's subcircuit from the kit's netlist with each repaired net
# renamed to its port, as the text of a netlist that holds that one
# subcircuit. A net that no device line of the cell names, or a port that
# is not one, is an error.
# the repaired subcircuit as a netlist file's text, headed by a note that
# names its source
proc ::galeak::kit::repaired_netlist {path cell joins} {
    return "* $cell from $path, repaired by galeak (cells/repairs.txt)\n[repaired $path $cell $joins]"
}

proc ::galeak::kit::repaired {path cell joins} {
    set ports [dict get [subcircuit $path $cell] ports]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        set keyword [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$keyword eq ".subckt" && [lindex [regexp -all -inline {\S+} $line] 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && $keyword eq ".ends"} { break }
    }
    foreach join $joins {
        lassign $join net port
        if {$port ni $ports} {
            throw [list GALEAK KIT REPAIR PORT $cell] "$cell: $port is not a port of its subcircuit in $path"
        }
        if {$net in $ports} {
            throw [list GALEAK KIT REPAIR NET $cell] "$cell: $net is a port of its subcircuit in $path, not a floating net"
        }
        set count 0
        set renamed {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[string index [lindex $words 0] 0] in {X x M m}} {
                set nodes [lrange $words 1 4]
                set changed [lmap node $nodes {expr {$node eq $net ? $port : $node}}]
                if {$changed ne $nodes} {
                    incr count
                    set line [join [concat [lindex $words 0] $changed [lrange $words 5 end]] " "]
                }
            }
            lappend renamed $line
        }
        if {$count == 0} {
            throw [list GALEAK KIT REPAIR NET $cell] "$cell: no device of its subcircuit in $path reaches net $net"
        }
        set lines $renamed
    }
    return "[join $lines "\n"]\n"
}

# The cell's subcircuit from the kit's CDL as a netlist that ngspice runs.
# Each M card becomes an X instance of the sky130_fd_pr__ model, named as
# the card with an X in front. m, w, l, mult, sa, sb and sd are kept in
# the CDL's own units (um, as the models take w and l), and topography,
# area and perim are dropped. With stress off, sa, sb and sd are dropped
# too, as the hd SPICE netlist has none.
proc ::galeak::kit::convert {path cell {stress on}} {
    variable cdl_kept
    variable cdl_dropped
    Require $path "CDL netlist"
    if {$stress ni {on off}} {
        throw [list GALEAK KIT CDL $cell] "stress must be on or off, not \"$stress\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body [Body $text $path $cell [list [list GALEAK KIT CDL $cell] "subcircuit $cell has no .ENDS"]]
    set lines [list [join [concat .subckt [lrange [lindex $body 0] 1 end]] " "]]
    foreach words [lrange $body 1 end] {
        if {[string tolower [string index [lindex $words 0] 0]] ne "m"} {
            throw [list GALEAK KIT CDL $cell] "$path: $cell has a device that is not a MOSFET: [join $words]"
        }
        set nodes {}
        set kept {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^([^=]+)=(.*)$} $word - key value]} {
                if {[llength $kept]} {
                    throw [list GALEAK KIT CDL $cell] "$path: $cell device [lindex $words 0] has \"$word\" after its parameters"
                }
                lappend nodes $word
                continue
            }
            set key [string tolower $key]
            if {$key in $cdl_dropped || ($stress eq "off" && $key in {sa sb sd})} {
                continue
            }
            if {$key ni $cdl_kept} {
                throw [list GALEAK KIT CDL $cell] "$path: $cell device [lindex $words 0] has a parameter galeak does not convert: $word"
            }
            if {![string is double -strict $value] || $value < 0} {
                throw [list GALEAK KIT CDL $cell] "$path: $cell device [lindex $words 0] has $key \"$value\", not a number"
            }
            lappend kept $key=$value
        }
        if {[llength $nodes] != 5} {
            throw [list GALEAK KIT CDL $cell] "$path: $cell device [lindex $words 0] has [llength $nodes] nodes, expected 4 and a model"
        }
        set model [lindex $nodes 4]
        if {![regexp {^[np]fet_\w+$} $model]} {
            throw [list GALEAK KIT CDL $cell] "$path: $cell device [lindex $words 0] has model \"$model\", not an nfet or a pfet"
        }
        foreach key {w l} {
            if {[lsearch -glob $kept $key=*] < 0} {
                throw [list GALEAK KIT CDL $cell] "$path: $cell device [lindex $words 0] has no $key"
            }
        }
        lappend lines [join [concat X[lindex $words 0] [lrange $nodes 0 3] sky130_fd_pr__$model $kept] " "]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc ::galeak::kit::area {path cell} {
    Require $path "LEF"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        throw [list GALEAK KIT CELL $cell] "cell \"$cell\" has no MACRO in $path"
    }
    set end [string first "\nEND $cell" $text $start]
    if {$end < 0 || ![regexp -- {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start $end] - width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        throw [list GALEAK KIT LEF $cell] "$path: MACRO $cell has no readable SIZE"
    }
    return [expr {$width * $height}]
}

# the lines of the process section of the combined model file, with
# include paths made absolute
proc ::galeak::kit::model_section {path process} {
    Require $path "model file"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set directory [file dirname $path]
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set inside 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            return $lines
        }
        if {$keyword eq ".include" || $keyword eq ".inc"} {
            set file [string trim [lindex $words 1] {"'}]
            if {[file pathtype $file] ne "absolute"} {
                set file [file join $directory $file]
            }
            Require $file "model include"
            lappend lines ".include $file"
        } elseif {$keyword eq ".param"} {
            lappend lines [string trim $line]
        } elseif {$keyword ne "" && [string index $keyword 0] ne "*"} {
            throw [list GALEAK KIT MODELS $process] "$path: section $process has a line galeak does not load: $line"
        }
    }
    throw [list GALEAK KIT MODELS $process] "$path has no complete section \"$process\""
}

package provide galeak::kit 0.1
