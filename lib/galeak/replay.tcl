namespace eval ::galeak::replay {
    namespace export run library_cell parse_when evaluate power_unit states transient_phases \
        check_log check_results entry_power model_lines port_order devices vector terminal_currents \
        read_raw compare_entry percent summary repairs repaired repaired_sentence converted converted_sentence \
        body_split
    namespace ensemble create
    # The replay shares no code with the characterisation below the Liberty
    # reader, so the failure rules and solver settings are restated here.
    variable fallbacks {{Transient op} {Timestep too small} {Nodeset on non-existent node}}
    # A DC method that failed is forgiven only when a later one completes
    # within the same operating point (design review finding 22). These
    # are ngspice 45's own wordings.
    variable stepping {stepping failed}
    variable completions {{Dynamic gmin stepping completed} {True gmin stepping completed}
        {spice3 gmin stepping completed} {Source stepping completed}}
    variable cdl_kept {m w l mult sa sb sd}
    variable cdl_dropped {topography area perim}
    # A state whose every source current lies under resolution is below
    # what the solver resolves, and its sum decides nothing. Each pin's
    # terminal sum must then lie under it too.
    variable limits {current_sum 1e-14 sum_fraction 0.01 rail_fraction 0.1 agree_fraction 0.05 agree_current 1e-14
        resolution 1e-16}
    # BSIM4 operating-point quantities of each device, as ngspice's
    # b4v5ask.c names them; each already includes the multiplier m
    variable quantities {id vds ibd ibs igidl igisl isub igs igd igb igcs igcd}
    variable power_types {primary_power backup_power internal_power}
    # each phase of the write transient: transparent, closed, at the state
    variable phase 5e-9
    variable edge 1e-10
}

# the leakage_power_unit in W, read here and not through the writer's
# conversion so that a wrong scale cannot cancel in both
proc ::galeak::replay::power_unit {library} {
    set text [::galeak::liberty attribute $library leakage_power_unit {}]
    if {$text eq ""} {
        throw {GALEAK REPLAY UNIT} "the library has no leakage_power_unit"
    }
    set prefixes {f 1e15 p 1e12 n 1e9 u 1e6 m 1e3 {} 1.0}
    if {![regexp {^\s*([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)W\s*$} $text - number prefix]} {
        throw [list GALEAK REPLAY UNIT $text] "leakage_power_unit \"$text\" is not a power in W"
    }
    # dividing by an exact power of ten rounds once, so 10uW is 1e-05
    return [expr {double($number) / [dict get $prefixes $prefix]}]
}

# Liberty boolean function of pin values: ! and ' invert, ^ before &, * or
# a space before | and +
proc ::galeak::replay::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'^&*|+()]|\s+} $function]
    if {[string length [join $tokens ""]] != [string length $function]} {
        throw [list GALEAK REPLAY FUNCTION $function] "function \"$function\" has a character the replay does not read"
    }
    set tokens [lmap token $tokens {expr {[string is space $token] ? " " : $token}}]
    set position 0
    set value [Disjunction $tokens position $values $function]
    if {$position < [llength $tokens]} {
        throw [list GALEAK REPLAY FUNCTION $function] "function \"$function\" has \"[lindex $tokens $position]\" where it should end"
    }
    return $value
}

proc ::galeak::replay::Skip {tokens positionVar} {
    upvar 1 $positionVar position
    while {[lindex $tokens $position] eq " "} { incr position }
}

proc ::galeak::replay::Disjunction {tokens positionVar values function} {
    upvar 1 $positionVar position
    set value [Conjunction $tokens position $values $function]
    Skip $tokens position
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set value [expr {[Conjunction $tokens position $values $function] | $value}]
        Skip $tokens position
    }
    return $value
}

proc ::galeak::replay::Conjunction {tokens positionVar values function} {
    upvar 1 $positionVar position
    set value [Exclusive $tokens position $values $function]
    while {1} {
        set gap [expr {[lindex $tokens $position] eq " "}]
        Skip $tokens position
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {!$gap || $token in {| + ^ ) ' {}}} {
            break
        }
        set value [expr {[Exclusive $tokens position $values $function] & $value}]
    }
    return $value
}

proc ::galeak::replay::Exclusive {tokens positionVar values function} {
    upvar 1 $positionVar position
    set value [Factor $tokens position $values $function]
    while {1} {
        set saved $position
        Skip $tokens position
        if {[lindex $tokens $position] ne "^"} {
            set position $saved
            return $value
        }
        incr position
        set value [expr {[Factor $tokens position $values $function] ^ $value}]
    }
}

proc ::galeak::replay::Factor {tokens positionVar values function} {
    upvar 1 $positionVar position
    Skip $tokens position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [expr {![Factor $tokens position $values $function]}]
    }
    if {$token eq "("} {
        set value [Disjunction $tokens position $values $function]
        Skip $tokens position
        if {[lindex $tokens $position] ne ")"} {
            throw [list GALEAK REPLAY FUNCTION $function] "function \"$function\" has an unclosed parenthesis"
        }
        incr position
    } elseif {$token in {0 1}} {
        set value $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $values $token]} {
            throw [list GALEAK REPLAY FUNCTION $function] "function \"$function\" names \"$token\", which has no value"
        }
        set value [expr {[dict get $values $token] ? 1 : 0}]
    } else {
        throw [list GALEAK REPLAY FUNCTION $function] "function \"$function\" has \"$token\" where a pin should be"
    }
    while {[lindex $tokens $position] eq "'"} {
        set value [expr {!$value}]
        incr position
    }
    return $value
}

# A when string of one state: pins joined by &, each perhaps inverted.
# Every input is named once; an output names a stored value. A cell with
# no input has one state, whose when is empty.
proc ::galeak::replay::parse_when {text inputs outputs} {
    set state [dict create inputs {} outputs {}]
    if {[string trim $text] eq "" && [llength $inputs] == 0} {
        return $state
    }
    if {[string trim $text] eq ""} {
        throw [list GALEAK REPLAY WHEN $text] "when \"$text\" is not pins joined by &"
    }
    foreach literal [split $text &] {
        if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $literal - inversion name]} {
            throw [list GALEAK REPLAY WHEN $text] "when \"$text\" is not pins joined by &"
        }
        if {$name in $inputs} {
            set kind inputs
        } elseif {$name in $outputs} {
            set kind outputs
        } else {
            throw [list GALEAK REPLAY WHEN $text] "when \"$text\" names \"$name\", which is no pin of the cell"
        }
        if {[dict exists $state $kind $name]} {
            throw [list GALEAK REPLAY WHEN $text] "when \"$text\" names \"$name\" twice"
        }
        dict set state $kind $name [expr {$inversion eq "" ? 1 : 0}]
    }
    foreach name $inputs {
        if {![dict exists $state inputs $name]} {
            throw [list GALEAK REPLAY WHEN $text] "when \"$text\" leaves input \"$name\" unset"
        }
    }
    return $state
}

# what the replay needs of one cell group of the library
proc ::galeak::replay::library_cell {library group} {
    variable power_types
    set name [lindex $group 1 0]
    set voltages {}
    foreach arguments [::galeak::liberty complex $library voltage_map] {
        dict set voltages [lindex $arguments 0] [lindex $arguments 1]
    }
    set supplies {}
    foreach pg [::galeak::liberty groups $group pg_pin] {
        set pin [lindex $pg 1 0]
        set type [::galeak::liberty attribute $pg pg_type {}]
        set supply [::galeak::liberty attribute $pg voltage_name {}]
        if {![dict exists $voltages $supply] || ![string is double -strict [dict get $voltages $supply]]} {
            throw [list GALEAK REPLAY VOLTAGE $name $pin] "$name: pg_pin $pin has voltage_name \"$supply\", which the voltage_map does not give"
        }
        dict set supplies $pin [dict create type $type voltage [dict get $voltages $supply] \
            bias [::galeak::liberty attribute $pg related_bias_pin {}]]
    }
    set inputs {}
    set outputs {}
    foreach pin [::galeak::liberty groups $group pin] {
        set direction [::galeak::liberty attribute $pin direction {}]
        if {$direction eq "input"} {
            lappend inputs [lindex $pin 1 0]
        } elseif {$direction eq "output"} {
            dict set outputs [lindex $pin 1 0] [dict create \
                function [::galeak::liberty attribute $pin function] \
                power [::galeak::liberty attribute $pin related_power_pin]]
        } else {
            throw [list GALEAK REPLAY PIN $name] "$name: pin [lindex $pin 1 0] has direction \"$direction\", which the replay does not drive"
        }
    }
    set latch {}
    foreach type {latch ff} {
        foreach item [::galeak::liberty groups $group $type] {
            if {$type eq "ff" || $latch ne ""} {
                throw [list GALEAK REPLAY SEQUENTIAL $name] "$name: the replay writes the stored value of one latch only"
            }
            set latch [dict create names [lindex $item 1] \
                enable [::galeak::liberty attribute $item enable] data [::galeak::liberty attribute $item data_in]]
        }
    }
    set entries {}
    foreach item [::galeak::liberty groups $group leakage_power] {
        set pin [::galeak::liberty attribute $item related_pg_pin {}]
        if {![dict exists $supplies $pin] || [dict get $supplies $pin type] ni $power_types} {
            throw [list GALEAK REPLAY PIN $name] "$name: related_pg_pin \"$pin\" is no power pin of the cell"
        }
        # the writer gives the groups of a cell with no input no when
        set when [::galeak::liberty attribute $item when {}]
        if {$when eq "" && [llength $inputs]} {
            throw [list GALEAK REPLAY WHEN $name] "$name: a leakage_power group of $pin has an empty or no when, and the cell has inputs"
        }
        lappend entries [dict create pin $pin when $when value [::galeak::liberty attribute $item value]]
    }
    return [dict create name $name inputs $inputs outputs $outputs supplies $supplies latch $latch entries $entries]
}

# each distinct when of the cell with its pin levels, the kind of state,
# its stored value and the level each output must show
proc ::galeak::replay::states {cell} {
    set name [dict get $cell name]
    set latch [dict get $cell latch]
    set result {}
    foreach entry [dict get $cell entries] {
        set text [dict get $entry when]
        if {[dict exists $result $text]} { continue }
        set state [parse_when $text [dict get $cell inputs] [dict keys [dict get $cell outputs]]]
        set values [dict get $state inputs]
        set named [dict get $state outputs]
        if {$latch eq ""} {
            set kind combinational
            set stored {}
        } elseif {[evaluate [dict get $latch enable] $values]} {
            set kind transparent
            set stored [evaluate [dict get $latch data] $values]
        } else {
            set kind held
            if {[dict size $named] == 0} {
                throw [list GALEAK REPLAY WHEN $text] "$name: when \"$text\" holds the latch and names no output"
            }
            set stored {}
        }
        set shown {}
        foreach candidate [expr {$latch eq "" ? {{}} : {0 1}}] {
            set levels [Levels $cell $values $candidate]
            set matches 1
            dict for {output level} $named {
                if {[dict get $levels $output] != $level} { set matches 0 }
            }
            if {$matches} { lappend shown $candidate }
        }
        if {$kind eq "held"} {
            if {[llength $shown] != 1} {
                throw [list GALEAK REPLAY WHEN $text] "$name: when \"$text\" names no single stored value"
            }
            set stored [lindex $shown 0]
        } elseif {$stored ni $shown} {
            throw [list GALEAK REPLAY WHEN $text] "$name: when \"$text\" names output levels that its inputs do not give"
        }
        dict set result $text [dict create inputs $values kind $kind stored $stored \
            levels [Levels $cell $values $stored]]
    }
    return $result
}

# a when in a report, with a cell of no input named so
proc ::galeak::replay::Quoted {when} {
    if {$when eq ""} { return "(no input)" }
    return `$when`
}

proc ::galeak::replay::Label {when} {
    if {$when eq ""} { return "(no input)" }
    return $when
}

proc ::galeak::replay::Levels {cell values stored} {
    set latch [dict get $cell latch]
    if {$latch ne ""} {
        lassign [dict get $latch names] true inverse
        dict set values $true $stored
        if {$inverse ne ""} { dict set values $inverse [expr {!$stored}] }
    }
    set levels {}
    dict for {output pin} [dict get $cell outputs] {
        dict set levels $output [evaluate [dict get $pin function] $values]
    }
    return $levels
}

# A held state is written through the cell: transparent with the data at
# the stored value, moving as few inputs from the state as it can, then
# the enable closes, then the other inputs reach the state.
proc ::galeak::replay::transient_phases {cell state} {
    set latch [dict get $cell latch]
    set target [dict get $state inputs]
    set stored [dict get $state stored]
    set free {}
    foreach name [dict get $cell inputs] {
        if {[regexp "(^|\[^A-Za-z0-9_\])$name\(\[^A-Za-z0-9_\]|\$)" "[dict get $latch enable] [dict get $latch data]"]} {
            lappend free $name
        }
    }
    set write {}
    set moved {}
    for {set code 0} {$code < (1 << [llength $free])} {incr code} {
        set values $target
        set count 0
        foreach name $free bit [lreverse [split [format %0*b [llength $free] $code] {}]] {
            if {$bit != [dict get $target $name]} { incr count }
            dict set values $name $bit
        }
        if {[evaluate [dict get $latch enable] $values] && [evaluate [dict get $latch data] $values] == $stored
            && ($write eq "" || $count < $moved)} {
            set write $values
            set moved $count
        }
    }
    if {$write eq ""} {
        throw [list GALEAK REPLAY WRITE [dict get $cell name]] "[dict get $cell name]: no input state writes $stored"
    }
    set close $write
    foreach name $free {
        if {[regexp "(^|\[^A-Za-z0-9_\])$name\(\[^A-Za-z0-9_\]|\$)" [dict get $latch enable]]} {
            dict set close $name [dict get $target $name]
        }
    }
    if {[evaluate [dict get $latch enable] $close]} {
        throw [list GALEAK REPLAY WRITE [dict get $cell name]] "[dict get $cell name]: the state's enable inputs do not close the latch"
    }
    return [list $write $close $target]
}

proc ::galeak::replay::Read {path kind what} {
    if {![file readable $path]} {
        throw [list GALEAK REPLAY $kind $path] "$what \"$path\" is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the .include and .param lines of one section of the combined model file
proc ::galeak::replay::model_lines {path section} {
    set text [Read $path MODELS "model file"]
    if {![regexp -line -indices "^\\.lib\[ \t\]+$section\[ \t\]*\$" $text opening]
        || ![regexp -line -indices -start [lindex $opening 1] "^\\.endl\\M" $text closing]} {
        throw [list GALEAK REPLAY MODELS $section] "$path has no section \"$section\" closed by .endl"
    }
    set lines {}
    foreach line [split [string range $text [lindex $opening 1]+1 [lindex $closing 0]-1] "\n"] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)} $line - file]} {
            set file [file join [file dirname $path] $file]
            if {![file readable $file]} {
                throw [list GALEAK REPLAY MODELS $file] "model include \"$file\" is missing or unreadable"
            }
            lappend lines ".include [file normalize $file]"
        } elseif {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend lines [string trim $line]
        } elseif {![regexp {^\s*(\*.*)?$} $line]} {
            throw [list GALEAK REPLAY MODELS $section] "$path: section $section has a line the replay does not load: [string trim $line]"
        }
    }
    return $lines
}

# The logical lines of a cell's subcircuit in the kit netlist, its .subckt
# line first, with comments left out and continuation lines joined.
proc ::galeak::replay::Subcircuit {path cell {what netlist}} {
    set text [Read $path NETLIST $what]
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\*.*)?$} $line]} { continue }
        if {[regexp {^\s*\+(.*)$} $line - rest]} {
            if {$inside} { lset lines end "[lindex $lines end] $rest" }
            continue
        }
        if {$inside} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                return $lines
            }
            lappend lines [string trim $line]
        } elseif {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line - name] && [string equal -nocase $name $cell]} {
            set inside 1
            lappend lines [string trim $line]
        }
    }
    if {$inside} {
        throw [list GALEAK REPLAY NETLIST $cell] "$path: subcircuit $cell has no .ends"
    }
    throw [list GALEAK REPLAY NETLIST $cell] "$path has no subcircuit $cell"
}

# the port order of a cell from its .subckt line in the kit netlist
proc ::galeak::replay::port_order {path cell} {
    set words [regexp -all -inline {\S+} [lindex [Subcircuit $path $cell] 0]]
    return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
}

# The cell's devices, each a dict of name, drain, gate, source, bulk,
# model and type, +1 for an nfet model and -1 for a pfet. The kit gives
# each device as an X line calling the model's subcircuit.
proc ::galeak::replay::devices {path cell} {
    set result {}
    foreach line [lrange [Subcircuit $path $cell] 1 end] {
        regsub -all {\s*=\s*} $line = joined
        set nets {}
        set settings 0
        foreach word [regexp -all -inline {\S+} $joined] {
            if {[string first = $word] >= 0} {
                incr settings
            } elseif {$settings} {
                set nets {}
                break
            } else {
                lappend nets $word
            }
        }
        if {[llength $nets] != 6 || ![regexp -nocase {^[xm]} [lindex $nets 0]]} {
            throw [list GALEAK REPLAY DEVICE $cell] "$path: $cell: \"$line\" is not a device with four nets and a model"
        }
        lassign $nets name drain gate source bulk model
        if {[string match -nocase *pfet* $model]} {
            set type -1
        } elseif {[string match -nocase *nfet* $model]} {
            set type 1
        } else {
            throw [list GALEAK REPLAY DEVICE $cell] "$path: $cell: \"$line\" has model $model, neither an nfet nor a pfet"
        }
        lappend result [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model type $type]
    }
    return $result
}

# The cell's subcircuit from a CDL netlist as the text of a netlist that
# ngspice runs, converted with the replay's own code and not the
# characterisation's. Each M card becomes an X instance of its
# sky130_fd_pr__ model, named X and the card's name. m, w, l, mult, sa, sb
# and sd keep the CDL's own numbers, which are in um as the model
# subcircuits take them, and topography, area and perim are dropped.
proc ::galeak::replay::converted {path cell} {
    variable cdl_kept
    variable cdl_dropped
    set lines [Subcircuit $path $cell "CDL netlist"]
    set result [list [join [concat .subckt [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]]]]
    foreach line [lrange $lines 1 end] {
        set where "$path: $cell: card \"$line\""
        regsub -all {\s*=\s*} $line = joined
        set words [regexp -all -inline {\S+} $joined]
        if {![regexp -nocase {^m} [lindex $words 0]]} {
            throw [list GALEAK REPLAY CDL $cell] "$where is not a MOSFET"
        }
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^([^=]+)=(.*)$} $word - key value]} {
                if {[dict size $parameters]} {
                    throw [list GALEAK REPLAY CDL $cell] "$where has \"$word\" after its parameters"
                }
                lappend nodes $word
                continue
            }
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {
                throw [list GALEAK REPLAY CDL $cell] "$where gives $key twice"
            }
            if {$key ni $cdl_kept && $key ni $cdl_dropped} {
                throw [list GALEAK REPLAY CDL $cell] "$where has parameter $key, which the replay does not convert"
            }
            if {$key in $cdl_kept && ![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                throw [list GALEAK REPLAY CDL $cell] "$where has $key \"$value\", which is not a number"
            }
            dict set parameters $key $value
        }
        if {[llength $nodes] != 5} {
            throw [list GALEAK REPLAY CDL $cell] "$where has [llength $nodes] names before its parameters, not four nodes and a model"
        }
        set model [lindex $nodes 4]
        if {![regexp -nocase {[np]fet} $model]} {
            throw [list GALEAK REPLAY CDL $cell] "$where has model $model, neither an nfet nor a pfet"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                throw [list GALEAK REPLAY CDL $cell] "$where has no $key"
            }
        }
        set kept [lmap {key value} $parameters {expr {$key in $cdl_kept ? "$key=$value" : [continue]}}]
        lappend result [join [concat X[lindex $words 0] [lrange $nodes 0 3] sky130_fd_pr__$model $kept]]
    }
    return "[join $result "\n"]\n.ends $cell\n"
}

# one sentence on the cells converted from the kit's CDL, or none
proc ::galeak::replay::converted_sentence {cdl cells} {
    if {[llength $cells] == 0} {
        return ""
    }
    set count [expr {[llength $cells] == 1 ? "its one cell" : "each of its [llength $cells] cells"}]
    return "The kit ships its netlist as CDL only, so the replay converted the subcircuit of $count from `[file tail $cdl]` with its own code, not the characterisation's converter. Each M card became an X instance of its sky130_fd_pr__ model with m, w, l, mult, sa, sb and sd as the CDL gives them, and topography, area and perim were dropped. The converted subcircuit is `netlist.sp` in the cell's replay folder."
}

# The repairs of the kit's netlist, read here with the replay's own code:
# a dict from cell to its joins, each a list of net and port. Each line
# holds a cell, a net and a port, and a blank line is skipped.
proc ::galeak::replay::repairs {path} {
    if {![file readable $path]} {
        throw [list GALEAK REPLAY REPAIRS MISSING $path] "repair list \"$path\" is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        set named [lmap word $words {regexp {^[A-Za-z_][^=]*$} $word}]
        if {[llength $words] != 3 || 0 in $named} {
            throw [list GALEAK REPLAY REPAIRS LINE $path $number] "$path:$number: \"[string trim $line]\" is not a cell, a net and a port"
        }
        lassign $words cell net port
        if {$net eq $port || ([dict exists $result $cell] && $net in [lmap join [dict get $result $cell] {lindex $join 0}])} {
            throw [list GALEAK REPLAY REPAIRS LINE $path $number] "$path:$number: \"[string trim $line]\" joins $net to itself or a second time"
        }
        dict lappend result $cell [list $net $port]
    }
    return $result
}

# The cell's subcircuit from the kit netlist with each joined net renamed
# to its port on every device terminal, as the text of a netlist that
# holds that one subcircuit, and each join with the devices it moved.
proc ::galeak::replay::repaired {path cell joins} {
    set lines [Subcircuit $path $cell]
    set ports [port_order $path $cell]
    set moved {}
    foreach join $joins {
        lassign $join net port
        if {$port ni $ports} {
            throw [list GALEAK REPLAY REPAIR PORT $cell $port] "$path: $cell has no port $port to join $net to"
        }
        if {$net in $ports} {
            throw [list GALEAK REPLAY REPAIR NET $cell $net] "$path: $cell: $net is a port, not an internal net"
        }
        set devices {}
        set renamed [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            regsub -all {\s*=\s*} $line = line
            set words [regexp -all -inline {\S+} $line]
            set terminals [lrange $words 1 4]
            if {[regexp -nocase {^[xm]} [lindex $words 0]] && $net in $terminals} {
                lappend devices [lindex $words 0]
                set terminals [lmap terminal $terminals {expr {$terminal eq $net ? $port : $terminal}}]
                set line [join [concat [lindex $words 0] $terminals [lrange $words 5 end]]]
            }
            lappend renamed $line
        }
        if {[llength $devices] == 0} {
            throw [list GALEAK REPLAY REPAIR NET $cell $net] "$path: $cell: no device reaches net $net"
        }
        set lines $renamed
        lappend moved [list $net $port $devices]
    }
    return [dict create text "[join $lines "\n"]\n.ends\n" joins $moved]
}

# one sentence naming each repaired cell and what was joined
proc ::galeak::replay::repaired_sentence {cells} {
    if {[dict size $cells] == 0} {
        return "No cell was replayed from a repaired netlist."
    }
    set clauses {}
    dict for {cell joins} $cells {
        set joined [lmap join $joins {
            lassign $join net port devices
            string cat "net `$net` of " [expr {[llength $devices] > 1 ? "devices" : "device"}] " [Listed $devices] joined to $port"
        }]
        lappend clauses "for [Short $cell], with [Listed $joined]"
    }
    return "The replay used a repaired copy of the kit's subcircuit [Listed $clauses]."
}

proc ::galeak::replay::Listed {items} {
    if {[llength $items] < 2} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# The cell's subcircuit with a body port of its own, PIN_body_DEVICE, for
# each device whose body is a supply pin, appended to the .subckt line's
# ports in device order, as the text of a netlist that holds that one
# subcircuit. Every other line is the netlist's, and a body on an
# internal net is left as it is. Returns the text and the bodies, each a
# list of port, pin and device.
proc ::galeak::replay::body_split {path cell supplies} {
    set lines [Subcircuit $path $cell]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    # the ports end where the parameters begin
    set end [llength $header]
    for {set index 2} {$index < [llength $header]} {incr index} {
        set word [lindex $header $index]
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            set end $index
            break
        }
    }
    set nets {}
    foreach net [lrange $header 2 $end-1] {
        dict set nets [string tolower $net] 1
    }
    set bodies {}
    set body {}
    foreach line [lrange $lines 1 end] device [devices $path $cell] {
        foreach terminal {drain gate source bulk} {
            dict set nets [string tolower [dict get $device $terminal]] 1
        }
        set pin [dict get $device bulk]
        if {[dict exists $supplies $pin]} {
            set port ${pin}_body_[dict get $device name]
            lappend bodies [list $port $pin [dict get $device name]]
            regsub -all {\s*=\s*} $line = line
            set line [join [lreplace [regexp -all -inline {\S+} $line] 4 4 $port]]
        }
        lappend body $line
    }
    # SPICE names are case-blind, so vpb_body_x0 would be the same net
    foreach item $bodies {
        lassign $item port pin device
        if {[dict exists $nets [string tolower $port]]} {
            throw [list GALEAK REPLAY BODY $cell $port] "$path: $cell already has a net $port, the name of the body port of $device"
        }
    }
    set subckt [join [concat [lrange $header 0 $end-1] [lmap item $bodies {lindex $item 0}] [lrange $header $end end]]]
    return [dict create text "[join [concat [list $subckt] $body] "\n"]\n.ends\n" bodies $bodies]
}

# the bodies of a cell, each a list of port, pin and device; a cell read
# without its netlist has none
proc ::galeak::replay::Bodies {cell} {
    if {![dict exists $cell bodies]} {
        return {}
    }
    return [dict get $cell bodies]
}

# The BSIM4 instance of a device in the instance of a state. An X line
# calls the kit's subcircuit of the model, whose one MOSFET is the model
# name with an m in front.
proc ::galeak::replay::vector {index device quantity} {
    set name [string tolower [dict get $device name]]
    if {[string match m* $name]} {
        return "@m.xs$index.$name\[$quantity\]"
    }
    return "@m.xs$index.$name.m[string tolower [dict get $device model]]\[$quantity\]"
}

# The current into each terminal of a device from its BSIM4 quantities,
# with the signs of ngspice's BSIM4v5 code, which runs the kit's version
# 4.5 cards, as read in its source: b4v5ld.c where the currents are
# stamped and b4v5ask.c where they are asked for. Every current is computed as if the device
# were an NMOS and stamped times the type, and drain and source swap roles
# where vds, also in that frame, is negative. The channel current runs
# from the drain to the source in those roles, ibd and ibs from the bulk
# into the drain and the source, igidl and igisl from the drain and the
# source into the bulk, and isub from the drain in its role into the bulk.
# Gate current leaves the gate, igs to the source, igd to the drain, igb
# to the bulk, igcs and igcd to the source and the drain in their roles.
proc ::galeak::replay::terminal_currents {device values} {
    variable quantities
    foreach quantity $quantities {
        if {![dict exists $values $quantity]} {
            throw [list GALEAK REPLAY MISSING $quantity] "device [dict get $device name] has no $quantity"
        }
        set $quantity [dict get $values $quantity]
    }
    if {$vds >= 0} {
        set forward drain
        set reverse source
    } else {
        set forward source
        set reverse drain
    }
    set into {drain 0.0 gate 0.0 source 0.0 bulk 0.0}
    foreach {terminal current} [list \
        $forward $id $reverse [expr {-$id}] \
        bulk [expr {$ibd + $ibs}] drain [expr {-$ibd}] source [expr {-$ibs}] \
        drain $igidl source $igisl bulk [expr {-($igidl + $igisl)}] \
        $forward $isub bulk [expr {-$isub}] \
        gate [expr {$igs + $igd + $igb + $igcs + $igcd}] \
        source [expr {-$igs}] drain [expr {-$igd}] bulk [expr {-$igb}] \
        $reverse [expr {-$igcs}] $forward [expr {-$igcd}]] {
        dict set into $terminal [expr {[dict get $into $terminal] + [dict get $device type] * $current}]
    }
    return $into
}

# the deck's name of a port's node and source in the instance of a state
proc ::galeak::replay::Node {index port} {
    return [string tolower "s${index}_$port"]
}

proc ::galeak::replay::Source {index port} {
    return [string tolower "v${index}_$port"]
}

# one instance and its sources; levels is a list of input levels per phase
proc ::galeak::replay::Instance {cell ports index phases vdd} {
    variable phase
    variable edge
    set lines {}
    foreach port $ports {
        if {[dict exists $cell supplies $port]} {
            lappend lines "[Source $index $port] [Node $index $port] 0 dc [dict get $cell supplies $port voltage]"
        } elseif {$port in [dict get $cell inputs]} {
            set levels [lmap values $phases {expr {[dict get $values $port] ? $vdd : 0}}]
            if {[llength $levels] == 1} {
                lappend lines "[Source $index $port] [Node $index $port] 0 dc [lindex $levels 0]"
            } else {
                set points [list 0 [lindex $levels 0]]
                for {set i 1} {$i < [llength $levels]} {incr i} {
                    set start [expr {$i * $phase}]
                    lappend points $start [lindex $levels $i-1] [expr {$start + $edge}] [lindex $levels $i]
                }
                lappend lines "[Source $index $port] [Node $index $port] 0 pwl([join $points { }])"
            }
        }
    }
    foreach body [Bodies $cell] {
        lassign $body port pin
        lappend lines "[Source $index $port] [Node $index $port] 0 dc [dict get $cell supplies $pin voltage]"
    }
    set nodes [lmap port [concat $ports [lmap body [Bodies $cell] {lindex $body 0}]] {Node $index $port}]
    lappend lines "xs$index [join $nodes { }] [dict get $cell name]"
    return $lines
}

proc ::galeak::replay::Render {template values} {
    set map {}
    dict for {name value} $values {
        lappend map @${name}@ $value
    }
    set text [string map $map $template]
    if {[regexp {@[A-Za-z_]+@} $text leftover]} {
        throw [list GALEAK REPLAY DECK $leftover] "replay deck placeholder $leftover has no value"
    }
    return $text
}

# The kit's spinit goes beside the deck as .spiceinit, where ngspice reads
# it, for its ngbehavior=hsa. Without that mode a device on a bin edge of
# the kit's models takes the bin below.
proc ::galeak::replay::Ngspice {folder deck log spinit} {
    if {[auto_execok ngspice] eq ""} {
        throw {GALEAK TOOL MISSING ngspice} "ngspice is not on PATH"
    }
    if {![file readable $spinit]} {
        throw [list GALEAK REPLAY SPINIT $spinit] "the kit's ngspice initialisation \"$spinit\" is missing or unreadable"
    }
    set ::env(OMP_NUM_THREADS) 1
    file delete -force [file join $folder $log]
    file copy -force $spinit [file join $folder .spiceinit]
    set caller [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck -o $log 2>@1} output options]
    cd $caller
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        throw [list GALEAK REPLAY NGSPICE $deck] "ngspice failed on [file join $folder $deck]: $output"
    }
    set path [file join $folder $log]
    set text [Read $path NGSPICE "ngspice log"]
    if {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
        throw [list GALEAK REPLAY MODE $deck] "$path: ngspice ran without the kit's compatibility mode hsa"
    }
    check_log $text $path
    return $text
}

# ngspice prints these and exits 0 with values that are no solution. An
# operating point ends where the next analysis begins or its results are
# printed, and a DC method that failed in it must be followed there by
# one that completed.
proc ::galeak::replay::check_log {text path} {
    variable fallbacks
    variable stepping
    variable completions
    set failed {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        foreach pattern $fallbacks {
            if {[string first $pattern $line] >= 0} {
                throw [list GALEAK REPLAY FALLBACK $pattern] "$path:$number: [string trim $line]"
            }
        }
        if {[string first $stepping $line] >= 0} {
            if {$failed eq ""} { set failed [list $number [string trim $line]] }
            continue
        }
        if {$failed eq ""} { continue }
        foreach completion $completions {
            if {[string first $completion $line] >= 0} { set failed {} }
        }
        if {$failed eq ""} { continue }
        if {[regexp {^Doing analysis at } $line]} {
            Unrecovered $path $failed "the next analysis began at line $number"
        }
        if {[regexp {^No\. of Data Rows} $line] || [regexp {^galeak replay state } $line]
            || [regexp {^\S+\s+=\s+\S+\s*$} $line]} {
            Unrecovered $path $failed "its results were printed at line $number"
        }
    }
    if {$failed ne ""} {
        Unrecovered $path $failed "the log ended"
    }
}

proc ::galeak::replay::Unrecovered {path failed where} {
    variable stepping
    lassign $failed number line
    throw [list GALEAK REPLAY FALLBACK $stepping] "$path:$number: $line, and no DC method completed before $where"
}

# node voltages at the last point of an ascii raw file
proc ::galeak::replay::read_raw {path} {
    set text [Read $path RAW "raw file"]
    if {![regexp {No\. Variables:\s*(\d+)} $text - count]
        || ![regexp {\nVariables:[^\n]*\n(.*?)\nValues:\n(.*)$} $text - names values]} {
        throw [list GALEAK REPLAY RAW $path] "$path is no ascii raw file"
    }
    set variables {}
    foreach line [split [string trim $names] "\n"] {
        lassign [regexp -all -inline {\S+} $line] - name type
        lappend variables $name $type
    }
    set numbers [regexp -all -inline {\S+} $values]
    # each point is its index followed by one value per variable
    if {[llength $variables] != 2 * $count || [llength $numbers] < $count + 1
        || [llength $numbers] % ($count + 1) != 0} {
        throw [list GALEAK REPLAY RAW $path] "$path holds no whole last point"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set result {}
    foreach {name type} $variables value $last {
        if {$type ne "voltage"} { continue }
        if {![string is double -strict $value]} {
            throw [list GALEAK REPLAY RAW $path] "$path: $name is \"$value\" at the last point"
        }
        regexp {^v\((.*)\)$} $name - name
        dict set result [string tolower $name] $value
    }
    return $result
}

# Apply the failure rules to one state and return the current drawn from
# each pg pin (positive out of the supply), summed over the terminals of
# the devices on it, each pin's branch current (its own source and its
# devices' body sources) and its distance from that sum, each body
# source's current, each output level, and whether every source current
# lies under the resolution.
proc ::galeak::replay::check_results {cell ports index state printed} {
    variable limits
    variable quantities
    set name [dict get $cell name]
    set when [dict get $state when]
    set where "$name [Label $when]"
    set resolution [dict get $limits resolution]
    set branches {}
    set bodies {}
    set sum 0.0
    set largest 0.0
    foreach port $ports {
        if {![dict exists $cell supplies $port] && $port ni [dict get $cell inputs]} { continue }
        set current [Finite $printed "i([Source $index $port])" $where]
        set sum [expr {$sum + $current}]
        set largest [expr {max($largest, abs($current))}]
        if {[dict exists $cell supplies $port]} {
            dict set branches $port [expr {-$current}]
        }
    }
    foreach body [Bodies $cell] {
        lassign $body port pin
        set current [Finite $printed "i([Source $index $port])" $where]
        set sum [expr {$sum + $current}]
        set largest [expr {max($largest, abs($current))}]
        dict set bodies $port [expr {-$current}]
        dict set branches $pin [expr {[dict get $branches $pin] - $current}]
    }
    set under [expr {$largest < $resolution}]
    if {!$under && (abs($sum) > [dict get $limits current_sum] || abs($sum) > [dict get $limits sum_fraction] * $largest)} {
        throw [list GALEAK REPLAY SUM $name $when] "$where: the source currents sum to [format %.3g $sum] A against a largest of [format %.3g $largest] A"
    }
    set levels {}
    dict for {output level} [dict get $state levels] {
        set supply [dict get $cell outputs $output power]
        set vdd [dict get $cell supplies $supply voltage]
        set value [Finite $printed "v([Node $index $output])" $where]
        if {abs($value - ($level ? $vdd : 0.0)) > [dict get $limits rail_fraction] * $vdd} {
            throw [list GALEAK REPLAY LEVEL $name $when $output] "$where: $output is [format %.4g $value] V where it should show $level"
        }
        dict set levels $output $value
    }
    # summed current of each pg pin
    set drawn [dict map {pin branch} $branches {expr {0.0}}]
    foreach device [dict get $cell devices] {
        set values {}
        foreach quantity $quantities {
            dict set values $quantity [Finite $printed [vector $index $device $quantity] $where]
        }
        dict for {terminal current} [terminal_currents $device $values] {
            set net [dict get $device $terminal]
            if {[dict exists $drawn $net]} {
                dict set drawn $net [expr {[dict get $drawn $net] + $current}]
            }
        }
    }
    # each pin's sum under the resolution too
    if {$under} {
        dict for {pin summed} $drawn {
            if {abs($summed) >= $resolution} {
                throw [list GALEAK REPLAY RESOLUTION $name $when $pin] "$where: every source current lies under the $resolution A that the solver resolves, but the terminal currents of $pin sum to [format %.3g $summed] A"
            }
        }
    }
    # branch current against the sum
    set differences {}
    dict for {pin branch} $branches {
        set summed [dict get $drawn $pin]
        set difference [expr {abs($branch - $summed)}]
        set limit [expr {max([dict get $limits agree_fraction] * max(abs($branch), abs($summed)), [dict get $limits agree_current])}]
        if {$difference > $limit} {
            throw [list GALEAK REPLAY AGREE $name $when $pin] "$where: $pin draws [format %.4g $branch] A by its source and [format %.4g $summed] A summed over its devices, [format %.3g $difference] A apart, more than [format %.3g $limit] A"
        }
        dict set differences $pin $difference
    }
    return [dict create drawn $drawn branches $branches bodies $bodies differences $differences levels $levels \
        sum $sum largest $largest under_resolution $under]
}

proc ::galeak::replay::Finite {printed vector where} {
    if {![dict exists $printed $vector]} {
        throw [list GALEAK REPLAY MISSING $vector] "$where: the log has no value for $vector"
    }
    set value [dict get $printed $vector]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        throw [list GALEAK REPLAY VALUE $vector] "$where: $vector is \"$value\", not a finite number"
    }
    return $value
}

# Power charged to a power pin: its own current, and the current of the
# well whose related power pin it is, each at its own voltage.
proc ::galeak::replay::entry_power {cell pin drawn} {
    set supplies [dict get $cell supplies]
    set power [expr {[dict get $supplies $pin voltage] * [dict get $drawn $pin]}]
    set well [dict get $supplies $pin bias]
    if {$well ne "" && [dict get $supplies $well type] eq "nwell"} {
        set power [expr {$power + [dict get $supplies $well voltage] * [dict get $drawn $well]}]
    }
    return $power
}

# one entry against its replay, under both floors of the bound
proc ::galeak::replay::compare_entry {written replayed voltage} {
    set terms [::galeak::bound terms $written $replayed $voltage]
    set pass 1
    foreach term $terms {
        if {![dict get $term agree]} { set pass 0 }
    }
    return [dict create error [expr {$replayed - $written}] terms $terms pass $pass]
}

# Replay one cell. Its combinational and transparent states are stepped
# on one instance, each in its own .op. Each held state has an instance of
# its own, written by its own transient and solved by its own .op. The
# deck includes bodies.sp, the cell's subcircuit with its bodies split,
# written to the folder from the netlist.
proc ::galeak::replay::Cell {cell template models netlist process temperature folder} {
    file mkdir $folder
    set ports [port_order $netlist [dict get $cell name]]
    dict set cell devices [devices $netlist [dict get $cell name]]
    set pins [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]] [dict keys [dict get $cell supplies]]]
    if {[lsort $ports] ne [lsort $pins]} {
        throw [list GALEAK REPLAY NETLIST [dict get $cell name]] "[dict get $cell name]: the netlist ports {$ports} are not the library's pins {$pins}"
    }
    set split [body_split $netlist [dict get $cell name] [dict get $cell supplies]]
    dict set cell bodies [dict get $split bodies]
    set copy [file normalize [file join $folder bodies.sp]]
    Save $copy "* [dict get $cell name] from $netlist, with a body port for each device whose body is a supply pin, by galeak replay\n[dict get $split text]"
    set states [states $cell]
    set vdd {}
    foreach supply [dict values [dict get $cell supplies]] {
        if {[dict get $supply type] eq "primary_power"} { set vdd [dict get $supply voltage] }
    }
    if {$vdd eq ""} {
        throw [list GALEAK REPLAY PIN [dict get $cell name]] "[dict get $cell name] has no primary_power pin"
    }
    set common [dict create cell [dict get $cell name] process $process model_file [dict get $models file] \
        models [join [dict get $models lines] "\n"] netlist $copy temperature $temperature \
        spinit [dict get $models spinit]]
    foreach old [glob -nocomplain -directory $folder write*.* held_*.* replay.*] {
        file delete -force $old
    }
    set stepped [dict filter $states script {when state} {expr {[dict get $state kind] ne "held"}}]
    set results {}
    if {[dict size $stepped]} {
        set results [Stepped $cell $ports $stepped $template $common $vdd $folder]
    }
    set number 0
    dict for {when state} $states {
        if {[dict get $state kind] eq "held"} {
            incr number
            dict set results $when [Held $cell $ports $when $state $number $template $common $vdd $folder]
        }
    }
    set unit [dict get $cell unit]
    set rows {}
    foreach entry [dict get $cell entries] {
        set pin [dict get $entry pin]
        set when [dict get $entry when]
        if {![string is double -strict [dict get $entry value]]} {
            throw [list GALEAK REPLAY VALUE [dict get $cell name]] "[dict get $cell name] $pin [Label $when]: value \"[dict get $entry value]\" is not a number"
        }
        set value [expr {[dict get $entry value] * $unit}]
        set replayed [entry_power $cell $pin [dict get $results $when drawn]]
        set voltage [dict get $cell supplies $pin voltage]
        lappend rows [dict merge [dict create cell [dict get $cell name] pin $pin when $when \
            kind [dict get $states $when kind] written $value replayed $replayed voltage $voltage \
            drawn [dict get $results $when drawn] branches [dict get $results $when branches] \
            bodies [dict get $results $when bodies] differences [dict get $results $when differences] \
            levels [dict get $results $when levels] sum [dict get $results $when sum] \
            largest [dict get $results $when largest] under_resolution [dict get $results $when under_resolution]] \
            [compare_entry $value $replayed $voltage]]
    }
    return $rows
}

# The prints of one state's .op, headed by a line that names its step,
# which ends the op in check_log and starts its block in Blocks.
proc ::galeak::replay::Prints {cell ports step when state} {
    variable quantities
    set commands [list "echo \"[string trimright "galeak replay state $step $when"]\""]
    foreach port $ports {
        if {[dict exists $cell supplies $port] || $port in [dict get $cell inputs]} {
            lappend commands "print i([Source 1 $port])"
        }
    }
    foreach body [Bodies $cell] {
        lappend commands "print i([Source 1 [lindex $body 0]])"
    }
    foreach output [dict keys [dict get $state levels]] {
        lappend commands "print v([Node 1 $output])"
    }
    foreach device [dict get $cell devices] {
        lappend commands "print [join [lmap quantity $quantities {vector 1 $device $quantity}] { }]"
    }
    return $commands
}

# the name = value lines of a log, one block per step
proc ::galeak::replay::Blocks {text} {
    set blocks {}
    set step {}
    foreach line [split $text "\n"] {
        if {[regexp {^galeak replay state (\d+)} $line - step]} {
            dict set blocks $step {}
        } elseif {$step ne "" && [regexp {^(\S+)\s+=\s+(\S+)\s*$} $line - name value]} {
            dict set blocks $step [string tolower $name] $value
        }
    }
    return $blocks
}

proc ::galeak::replay::Block {blocks step cell when path} {
    if {![dict exists $blocks $step]} {
        throw [list GALEAK REPLAY MISSING $step] "[dict get $cell name] [Label $when]: $path has no results for step $step"
    }
    return [dict get $blocks $step]
}

# The states that need no write, stepped on one instance: the inputs move
# to each state by alter, and each state has its own .op.
proc ::galeak::replay::Stepped {cell ports states template common vdd folder} {
    set first [dict get [lindex [dict values $states] 0] inputs]
    set instance [Instance $cell $ports 1 [list $first] $vdd]
    set commands {}
    set step 0
    dict for {when state} $states {
        incr step
        if {$step > 1} {
            foreach port [dict get $cell inputs] {
                lappend commands "alter [Source 1 $port] dc=[expr {[dict get $state inputs $port] ? $vdd : 0}]"
            }
        }
        lappend commands op {*}[Prints $cell $ports $step $when $state]
    }
    set deck [Render $template [dict merge $common [dict create analysis "one instance stepped through each state, an .op each" \
        method "" instances [join $instance "\n"] presets "* none" analysis_commands [join $commands "\n"]]]]
    Save [file join $folder replay.sp] $deck
    set path [file join $folder replay.log]
    set blocks [Blocks [Ngspice $folder replay.sp replay.log [dict get $common spinit]]]
    set results {}
    set step 0
    dict for {when state} $states {
        incr step
        dict set results $when [check_results $cell $ports 1 [dict merge $state [dict create when $when]] \
            [Block $blocks $step $cell $when $path]]
    }
    return $results
}

# One held state: its own write transient, then its own .op with every
# node that no source drives preset at the transient's last point.
proc ::galeak::replay::Held {cell ports when state number template common vdd folder} {
    variable phase
    variable edge
    set writing [Instance $cell $ports 1 [transient_phases $cell $state] $vdd]
    set raw write_$number.raw
    set deck [Render $template [dict merge $common [dict create analysis "write transient of held state $when" \
        method method=gear instances [join $writing "\n"] presets "* none" \
        analysis_commands "tran 10p [expr {3 * $phase}] [expr {3 * $phase - $edge}]\nset filetype=ascii\nwrite $raw"]]]
    Save [file join $folder write_$number.sp] $deck
    Ngspice $folder write_$number.sp write_$number.log [dict get $common spinit]
    set driven [lmap port $ports {
        expr {[dict exists $cell supplies $port] || $port in [dict get $cell inputs] ? [Node 1 $port] : [continue]}
    }]
    foreach body [Bodies $cell] {
        lappend driven [Node 1 [lindex $body 0]]
    }
    set presets {}
    dict for {node value} [read_raw [file join $folder $raw]] {
        if {[string match "xs1.*" $node] || ([string match "s1_*" $node] && $node ni $driven)} {
            lappend presets ".nodeset v($node)=$value"
        }
    }
    if {[llength $presets] == 0} {
        throw [list GALEAK REPLAY RAW [dict get $cell name]] "[dict get $cell name] $when: [file join $folder $raw] gives no node to preset"
    }
    set instance [Instance $cell $ports 1 [list [dict get $state inputs]] $vdd]
    set deck [Render $template [dict merge $common [dict create analysis "held state $when" \
        method "" instances [join $instance "\n"] presets [join $presets "\n"] \
        analysis_commands [join [concat op [Prints $cell $ports 1 $when $state]] "\n"]]]]
    Save [file join $folder held_$number.sp] $deck
    set path [file join $folder held_$number.log]
    set blocks [Blocks [Ngspice $folder held_$number.sp held_$number.log [dict get $common spinit]]]
    return [check_results $cell $ports 1 [dict merge $state [dict create when $when]] [Block $blocks 1 $cell $when $path]]
}

proc ::galeak::replay::Save {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc ::galeak::replay::Picowatts {value} {
    return [format %.4g [expr {$value * 1e12}]]
}

# replayed minus written, in percent of the larger magnitude
proc ::galeak::replay::percent {written replayed} {
    set reference [expr {max(abs($written), abs($replayed))}]
    if {$reference == 0} {
        return 0
    }
    return [format %+.3f [expr {100.0 * ($replayed - $written) / $reference}]]
}

# The count of rows that pass, of those whose specification bound its
# floor set and of those replayed from states under resolution, the row
# of the worst error against the tighter bound, the row of the largest
# spread in A, and the row and pin of the largest difference between a
# branch current and its summed device currents.
proc ::galeak::replay::summary {rows} {
    set passed 0
    set floor 0
    set under 0
    set worst {}
    set spread {}
    set difference {}
    foreach row $rows {
        if {[dict exists $row differences]} {
            dict for {pin current} [dict get $row differences] {
                if {$difference eq "" || $current > [dict get $difference current]} {
                    set difference [dict create current $current row $row pin $pin]
                }
            }
        }
        if {[dict get $row pass]} { incr passed }
        if {[dict exists $row under_resolution] && [dict get $row under_resolution]} { incr under }
        if {[dict get [lindex [dict get $row terms] 0] term] eq "floor"} { incr floor }
        set ratio [expr {abs([dict get $row error]) / [dict get [lindex [dict get $row terms] 1] limit]}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio row $row]
        }
        set current [expr {abs([dict get $row error]) / [dict get $row voltage]}]
        if {$spread eq "" || $current > [dict get $spread current]} {
            set spread [dict create current $current row $row]
        }
    }
    return [dict create passed $passed floor $floor under $under worst $worst spread $spread difference $difference]
}

proc ::galeak::replay::Row {row} {
    set error [dict get $row error]
    set percent [percent [dict get $row written] [dict get $row replayed]]
    lassign [dict get $row terms] specification fixed
    set cells [list [Short [dict get $row cell]] [dict get $row pin] [Quoted [dict get $row when]] \
        [Picowatts [dict get $row written]] [Picowatts [dict get $row replayed]] [Picowatts $error] $percent]
    foreach term [list $specification $fixed] {
        lappend cells [Picowatts [dict get $term limit]] [dict get $term term]
    }
    lappend cells [expr {[dict get $row pass] ? "passes" : "misses"}]
    return "| [join $cells { | }] |"
}

proc ::galeak::replay::Short {cell} {
    regsub {^[a-z0-9]+_[a-z]+_[a-z]+_[a-z]+__} $cell {} cell
    return $cell
}

proc ::galeak::replay::Report {corner relative rows failures repaired command {conversion {}}} {
    set lines [list "# Replay at $corner" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    set prefix sky130_fd_sc_hd__
    foreach item [concat $rows $failures] {
        set cell [expr {[dict exists $item cell] ? [dict get $item cell] : [lindex $item 0]}]
        if {[regexp {^[a-z0-9]+_[a-z]+_[a-z]+_[a-z]+__} $cell prefix]} { break }
    }
    lappend lines "Each `leakage_power` entry of `$relative` is compared with galeak's replay, an ngspice run of its own deck (`decks/replay.sp`) on the kit's netlist, with the pins set from the entry's `when` string. Each state is solved in its own `.op`, with one instance of the cell in the deck. The combinational and transparent states share one instance whose inputs are stepped from state to state. Each held latch state has an instance of its own, written through the cell by a Gear transient and then solved with every node preset from the transient's last point. The deck includes a copy of the cell's subcircuit (`bodies.sp` in the cell's replay folder) in which each device whose body is a pg pin has a body port of its own, driven by its own source at the pin's voltage, and a pin's branch current is the sum of its own source and its devices' body sources. Each pg pin's current is summed from the terminal currents of the devices on it, and the pin's branch current is held to that sum within 5 % or 1e-14 A, whichever is larger. A state whose every source current lies under 1e-16 A, what the solver resolves, is not held to the sum of its source currents. It is replayed under resolution when each pin's summed current also lies under 1e-16 A, and its entries are compared like every other. Values are in pW, and the error is replayed minus written, in percent of the larger magnitude. Cells are named without the kit prefix `$prefix`." ""
    if {$conversion ne ""} {
        lappend lines $conversion ""
    }
    lappend lines [repaired_sentence $repaired] ""
    lappend lines "An entry passes when the error is within both bounds. The specification's bound is 5 % or 1 pA times the pin's voltage, whichever is larger. The fixed floor of design review finding 18 holds every entry to 5 % or 1e-15 A times the pin's voltage. Each bound names the term that set it, `5 %` or `floor`. Where the floor set the specification's bound, that entry was decided by the floor alone there." ""
    lappend lines "## Entries" ""
    lappend lines "| cell | pin | when | written | replayed | error | error % | bound | set by | fixed-floor bound | set by | result |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines [Row $row]
    }
    lappend lines ""
    lappend lines "## Summary" ""
    set figures [summary $rows]
    dict with figures {}
    lappend lines "$passed of [llength $rows] entries pass. The specification's bound was set by its 1 pA floor for $floor of them."
    if {$under == 0} {
        lappend lines "At $corner, no entry was replayed from a state under resolution."
    } elseif {$under == 1} {
        lappend lines "At $corner, 1 entry was replayed from a state under resolution."
    } else {
        lappend lines "At $corner, $under entries were replayed from states under resolution."
    }
    if {$worst ne ""} {
        set row [dict get $worst row]
        lappend lines "The worst error against the tighter bound is [format %.3g [dict get $worst ratio]] of it, at [Short [dict get $row cell]] [dict get $row pin] [Quoted [dict get $row when]] ([Picowatts [dict get $row error]] pW)."
        set row [dict get $spread row]
        lappend lines "The largest replay-against-characterisation spread at $corner is [format %.3g [dict get $spread current]] A, at [Short [dict get $row cell]] [dict get $row pin] [Quoted [dict get $row when]]."
    }
    if {$difference ne ""} {
        set row [dict get $difference row]
        lappend lines "The largest difference between a pin's branch current and the sum of its device currents is [format %.3g [dict get $difference current]] A, at [Short [dict get $row cell]] [dict get $difference pin] [Quoted [dict get $row when]]."
    }
    foreach failure $failures {
        lappend lines "" "The replay of [Short [lindex $failure 0]] did not run to a result: [lindex $failure 1]"
    }
    return [join $lines "\n"]\n
}

# The whole replay of a written library. It returns the report's path and
# text, one line per miss or failed cell, and a summary line. A cell that
# the repair list names is replayed from its repaired subcircuit, written
# to netlist.sp in the cell's replay folder. A kit that ships CDL only
# has each cell converted there first. The option repairs names another
# repair list.
proc ::galeak::replay::run {root path options} {
    set path [file normalize $path]
    set library [::galeak::liberty read $path]
    set unit [power_unit $library]
    set corner [::galeak::liberty attribute $library default_operating_conditions]
    set settings [::galeak::kit corner [file join $root corners] $corner]
    set temperature [::galeak::liberty attribute $library nom_temperature]
    set voltage [::galeak::liberty attribute $library nom_voltage]
    if {abs($temperature - [dict get $settings temp]) > 1e-9 || abs($voltage - [dict get $settings vdd]) > 1e-9} {
        throw [list GALEAK REPLAY CORNER $corner] "$path is at $voltage V and $temperature C, the corner $corner at [dict get $settings vdd] V and [dict get $settings temp] C"
    }
    set paths [::galeak::kit paths [dict get $options kit] $corner]
    # a kit that ships CDL only is converted cell by cell below
    set cdl {}
    if {[dict exists $paths spice]} {
        set netlist [dict get $paths spice]
    } elseif {[dict exists $paths cdl]} {
        set cdl [dict get $paths cdl]
        set netlist $cdl
    } else {
        throw [list GALEAK REPLAY NETLIST [dict get $options kit]] "kit [dict get $options kit] gives neither a SPICE nor a CDL netlist"
    }
    set models [dict create file [dict get $paths models] spinit [dict get $paths spinit] \
        lines [model_lines [dict get $paths models] [dict get $settings process]]]
    set template [Read [file join $root decks replay.sp] DECK "replay deck"]
    # the report folder of each kit, as the Makefile's REPORTS gives it
    set output [dict get $options output]
    if {$output eq ""} {
        set reports reports
        if {[dict get $options kit] ne "sky130_fd_sc_hd"} {
            set reports [file join reports [string map {sky130_fd_sc_ {}} [dict get $options kit]]]
        }
        set output [file join [dict get $options build] $reports $corner replay.md]
    }
    set repair_list [file join $root cells repairs.txt]
    if {[dict exists $options repairs]} {
        set repair_list [dict get $options repairs]
    }
    set repairs [repairs $repair_list]
    set rows {}
    set failures {}
    set misses {}
    set repaired {}
    set converted {}
    foreach group [::galeak::liberty groups $library cell] {
        set name [lindex $group 1 0]
        set folder [file join [dict get $options build] replay $corner $name]
        if {[catch {
            set cell [dict merge [library_cell $library $group] [dict create unit $unit]]
            set source $netlist
            # ngspice runs in the folder, so the include is absolute
            set written [file normalize [file join $folder netlist.sp]]
            file delete -force $written
            if {$cdl ne ""} {
                set text [converted $cdl $name]
                file mkdir $folder
                Save $written "* $name converted by galeak replay from $cdl\n$text"
                set source $written
                lappend converted $name
            }
            if {[dict exists $repairs $name]} {
                set repair [repaired $source $name [dict get $repairs $name]]
                set origin [expr {$cdl eq "" ? "from $netlist," : "converted by galeak replay from $cdl and"}]
                file mkdir $folder
                Save $written "* $name $origin repaired by galeak replay from $repair_list\n[dict get $repair text]"
                set source $written
                dict set repaired $name [dict get $repair joins]
            }
            Cell $cell $template $models $source [dict get $settings process] $temperature $folder
        } result details]} {
            if {[lindex [dict get $details -errorcode] 0] ne "GALEAK"} {
                return -options $details $result
            }
            lappend failures [list $name $result]
            lappend misses "failed $name: $result"
            continue
        }
        foreach row $result {
            lappend rows $row
            if {![dict get $row pass]} {
                lassign [lmap term [dict get $row terms] {dict get $term limit}] specification fixed
                lappend misses [format {miss %s %s "%s": written %.4g W, replayed %.4g W, error %.3g W, bound %.3g W, fixed-floor bound %.3g W} \
                    [dict get $row cell] [dict get $row pin] [dict get $row when] \
                    [dict get $row written] [dict get $row replayed] [dict get $row error] $specification $fixed]
            }
        }
    }
    if {[llength $rows] == 0 && [llength $failures] == 0} {
        throw [list GALEAK REPLAY EMPTY $path] "$path has no leakage_power entry to replay"
    }
    set relative [string map [list "[file normalize $root]/" ""] $path]
    set kit [dict get $options kit]
    set command "make replay CORNER=$corner (bin/galeak replay $relative)"
    if {[string match *_galeak_gates.lib $relative]} {
        set command "make FAMILY=gates replay CORNER=$corner (bin/galeak replay $relative)"
    } elseif {$kit ne "sky130_fd_sc_hd"} {
        set command "make FAMILY=[string map {sky130_fd_sc_ {}} $kit] replay CORNER=$corner (bin/galeak replay $relative -kit $kit)"
    }
    set text [Report $corner $relative $rows $failures $repaired $command \
        [converted_sentence $cdl $converted]]
    set passed [llength [lmap row $rows {expr {[dict get $row pass] ? 1 : [continue]}}]]
    set summary "$passed of [llength $rows] entries pass, [llength $failures] cells did not run"
    return [dict create output $output text $text rows $rows misses $misses summary $summary]
}

package provide galeak::replay 0.1
