package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set hand_cell sky130_fd_sc_hd__lpflow_isobufsrc_1
set hand_corner [galeak::kit corner [file join $project_root corners] tt_025C_1v80]
set hand_paths [galeak::kit paths sky130_fd_sc_hd tt_025C_1v80]
set kit_run [file join $project_root build tt_025C_1v80 $hand_cell]
set layout_run [file join $kit_run layout]
set extraction [file join $project_root build layout $hand_cell $hand_cell.spice]
set folder [scratch junction_hand]

# bsim4v5 constants
set boltzmann_over_charge 8.617087e-5
set celsius_to_kelvin 273.15
set minimum_exponential 1.713908431e-15
set exponent_threshold 34.0
set default_saturation 1.0e-14

# number with scale suffix
proc spice_value {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text - number suffix]} {
        throw [list GALEAK HAND VALUE $what] "$what: \"$text\" is not a number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc assignments {text} {
    set result {}
    foreach {- key value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} $text] {
        dict set result [string tolower $key] $value
    }
    return $result
}

# Comment lines go before continuation lines are joined, since the kit's
# wrappers keep commented-out lines between a MOSFET line and its last
# continuation.
proc model_statements {model_file process} {
    set statements {}
    foreach line [galeak::kit model_section $model_file $process] {
        if {![regexp {^\.include (.+)$} $line - path]} { continue }
        set kept {}
        foreach raw [split [read_text $path] "\n"] {
            if {[string index [string trimleft $raw] 0] ne "*"} {
                lappend kept $raw
            }
        }
        regsub -all {\n\s*\+} [join $kept "\n"] " " joined
        foreach statement [split $joined "\n"] {
            set statement [string trim $statement]
            if {$statement ne ""} {
                lappend statements $statement
            }
        }
    }
    return $statements
}

proc option_scale {statements} {
    set found {}
    foreach statement $statements {
        if {[regexp -nocase {^\.options?\s} $statement] && [dict exists [assignments $statement] scale]} {
            lappend found [spice_value [dict get [assignments $statement] scale] "option scale"]
        }
    }
    if {[llength $found] == 0} {
        throw {GALEAK HAND SCALE} "the model files set no scale option"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        throw {GALEAK HAND SCALE} "the model files set scale to [join [lsort -unique -real $found] { and }]"
    }
    return [lindex $found 0]
}

# defaults and MOSFET parameters
proc wrapper {statements name} {
    set inside 0
    set defaults {}
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set defaults [assignments $statement]
            }
            continue
        }
        if {$keyword eq ".ends"} { break }
        if {$keyword eq ".param"} {
            set defaults [dict merge $defaults [assignments $statement]]
        } elseif {[string index $keyword 0] eq "m"} {
            return [dict create model [lindex $words 5] defaults $defaults passed [assignments $statement]]
        }
    }
    throw [list GALEAK HAND WRAPPER $name] "the model files hold no subcircuit $name with a MOSFET line"
}

# parameter as the wrapper passes it
proc handed {wrapper parameters name cell} {
    if {![dict exists $wrapper passed $name] || [dict get $wrapper passed $name] ne "\{$name\}"} {
        set passed [expr {[dict exists $wrapper passed $name] ? [dict get $wrapper passed $name] : "nothing"}]
        throw [list GALEAK HAND WRAPPER $name] "$cell: the wrapper passes $passed as $name, not \{$name\}"
    }
    if {[dict exists $parameters $name]} {
        return [spice_value [dict get $parameters $name] "$cell $name"]
    }
    if {[dict exists $wrapper defaults $name]} {
        return [spice_value [dict get $wrapper defaults $name] "wrapper default $name"]
    }
    throw [list GALEAK HAND WRAPPER $name] "$cell: $name is neither given nor defaulted by the wrapper"
}

# ngspice's BSIM4v5 parameter code multiplies w, l, ps and pd by the scale
# option and as and ad by its square, so the netlist's um and um2 become m.
proc instance {wrapper parameters scale cell} {
    set result [dict create \
        length [expr {[handed $wrapper $parameters l $cell] * $scale}] \
        width [expr {[handed $wrapper $parameters w $cell] * $scale}] \
        fingers [handed $wrapper $parameters nf $cell]]
    foreach {terminal area perimeter} {drain ad pd source as ps} {
        dict set result $terminal [dict create \
            area [expr {[handed $wrapper $parameters $area $cell] * $scale * $scale}] \
            perimeter [expr {[handed $wrapper $parameters $perimeter $cell] * $scale}]]
    }
    return $result
}

proc within {value low high} {
    expr {$value >= $low * (1 - 1e-9) && $value <= $high * (1 + 1e-9)}
}

# Two cards that meet at the device's size both hold it, and the hand
# figure is computed from each.
proc cards {statements base length width} {
    set held {}
    foreach statement $statements {
        if {![regexp -nocase {^\.model\s+(\S+)\.(\d+)\s+[np]mos\s+(.*)$} $statement - name bin rest] || $name ne $base} {
            continue
        }
        set card [assignments $rest]
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $card $key]} {
                throw [list GALEAK HAND CARD $base.$bin] "card $base.$bin has no $key"
            }
            set $key [spice_value [dict get $card $key] "$base.$bin $key"]
        }
        if {[within $length $lmin $lmax] && [within $width $wmin $wmax]} {
            lappend held $base.$bin $card
        }
    }
    if {[llength $held] == 0} {
        throw [list GALEAK HAND CARD $base] "no card of $base holds l $length m and w $width m"
    }
    return $held
}

# card value or its default
proc parameter {card names default} {
    foreach name $names {
        if {[dict exists $card $name]} {
            return [spice_value [dict get $card $name] $name]
        }
    }
    return $default
}

# Bulk to terminal, in the frame of an NMOS as ngspice's BSIM4v5 code
# computes it, so bias is the bulk voltage less the terminal's times the
# device type.
proc junction_current {card geometry terminal bias gmin temperature} {
    if {$terminal eq "drain"} {
        set names {area {jsd jss} side {jswd jsws} gate {jswgd jswgs} emission {njd njs} exponent {xtid xtis}
            tunnelling {{jtsd jtss} {jtsswd jtssws} {jtsswgd jtsswgs}}}
    } else {
        set names {area jss side jsws gate jswgs emission njs exponent xtis
            tunnelling {jtss jtssws jtsswgs}}
    }
    if {$bias >= 0} {
        throw {GALEAK HAND BIAS} "the $terminal junction is not reverse-biased ($bias V)"
    }
    set diode [parameter $card diomod 1]
    if {$diode != 1} {
        throw {GALEAK HAND CARD diomod} "the card gives diomod $diode, the hand figure follows diomod 1"
    }
    foreach group [dict get $names tunnelling] {
        if {[parameter $card $group 0.0] != 0} {
            throw {GALEAK HAND CARD tunnelling} "the card gives [lindex $group 0] [parameter $card $group 0.0], which the hand figure leaves out"
        }
    }
    # saturation densities at temperature
    set kelvin [expr {$temperature + $::celsius_to_kelvin}]
    set nominal [expr {[parameter $card tnom 27.0] + $::celsius_to_kelvin}]
    set emission [parameter $card [dict get $names emission] 1.0]
    set thermal [expr {$::boltzmann_over_charge * $kelvin}]
    set factor 1.0
    if {$kelvin != $nominal} {
        set thermal_nominal [expr {$::boltzmann_over_charge * $nominal}]
        set gap_nominal [expr {1.16 - 7.02e-4 * $nominal * $nominal / ($nominal + 1108.0)}]
        set gap [expr {1.16 - 7.02e-4 * $kelvin * $kelvin / ($kelvin + 1108.0)}]
        set exponent [expr {$gap_nominal / $thermal_nominal - $gap / $thermal
            + [parameter $card [dict get $names exponent] 3.0] * log($kelvin / $nominal)}]
        set factor [expr {exp($exponent / $emission)}]
    }
    foreach {key default} {area 1.0e-4 side 0.0 gate 0.0} {
        set density($key) [expr {max(0.0, [parameter $card [dict get $names $key] $default] * $factor)}]
    }
    # width of the gate edge
    set fingers [dict get $geometry fingers]
    set length [expr {[dict get $geometry length] + [parameter $card xl 0.0]}]
    set width [expr {[dict get $geometry width] / $fingers + [parameter $card xw 0.0]}]
    set length_power [expr {pow($length, [parameter $card wln 1.0])}]
    set width_power [expr {pow($width, [parameter $card wwn 1.0])}]
    set offset [expr {[parameter $card {dwj dwc wint} 0.0] + [parameter $card wlc 0.0] / $length_power
        + [parameter $card wwc 0.0] / $width_power + [parameter $card wwlc 0.0] / ($length_power * $width_power)}]
    set edge [expr {$width - 2.0 * $offset}]
    # area and perimeter
    set area [dict get $geometry $terminal area]
    set perimeter [dict get $geometry $terminal perimeter]
    if {[parameter $card permod 1] != 0} {
        set perimeter [expr {$perimeter - $edge * $fingers}]
    }
    if {$area <= 0.0 && $perimeter <= 0.0} {
        set saturation $::default_saturation
    } else {
        set saturation [expr {$area * $density(area) + $perimeter * $density(side) + $edge * $fingers * $density(gate)}]
    }
    if {$saturation <= 0.0} {
        return [expr {$gmin * $bias}]
    }
    # diode current, diomod 1
    set scaled [expr {$bias / ($thermal * $emission)}]
    if {$scaled < -$::exponent_threshold} {
        return [expr {$saturation * ($::minimum_exponential - 1.0) + $gmin * $bias}]
    }
    return [expr {$saturation * (exp($scaled) - 1.0) + $gmin * $bias}]
}

# current from every holding card
proc hand_current {statements wrapper geometry terminal bias gmin temperature cell} {
    set currents {}
    foreach {name card} [cards $statements [dict get $wrapper model] [dict get $geometry length] [dict get $geometry width]] {
        try {
            lappend currents $name [junction_current $card $geometry $terminal $bias $gmin $temperature]
        } trap {GALEAK HAND} {message options} {
            throw [dict get $options -errorcode] "$cell, card $name: $message"
        }
    }
    foreach {name current} $currents {
        if {$current != [lindex $currents 1]} {
            throw [list GALEAK HAND CARD $cell] "$cell: cards [lindex $currents 0] and $name give $terminal currents [lindex $currents 1] and $current A"
        }
    }
    return [lindex $currents 1]
}

# device and terminal on net
proc diffusion_on {devices model net cell} {
    set found {}
    foreach device $devices {
        if {[dict get $device model] ne $model} { continue }
        foreach terminal {drain source} {
            if {[dict get $device $terminal] eq $net} {
                lappend found [list $device $terminal]
            }
        }
    }
    if {[llength $found] != 1} {
        throw [list GALEAK HAND DEVICE $cell] "$cell has [llength $found] diffusions of $model on $net, expected one"
    }
    return [lindex $found 0]
}

proc csv_rows {path what} {
    if {![file readable $path]} {
        throw [list GALEAK HAND MISSING $path] "$what $path is missing"
    }
    set rows {}
    foreach line [split [string trim [read_text $path]] "\n"] {
        lappend rows [::csv::split $line]
    }
    return $rows
}

# quantities of one device
proc run_quantities {path state device} {
    set rows [csv_rows $path terminals]
    set header [concat state device [galeak::terminals quantities]]
    if {[lindex $rows 0] ne $header} {
        throw [list GALEAK HAND GARBLED $path] "$path: header \"[join [lindex $rows 0] ,]\" is not \"[join $header ,]\""
    }
    foreach row [lrange $rows 1 end] {
        if {[lrange $row 0 1] ne [list $state $device]} { continue }
        if {[llength $row] != [llength $header]} {
            throw [list GALEAK HAND GARBLED $path] "$path: row of $device in $state has [llength $row] fields, expected [llength $header]"
        }
        set values {}
        foreach name [lrange $header 2 end] value [lrange $row 2 end] {
            if {![string is double -strict $value]} {
                throw [list GALEAK HAND GARBLED $path] "$path: $name of $device in $state is \"$value\", not a number"
            }
            dict set values $name $value
        }
        return $values
    }
    throw [list GALEAK HAND MISSING $path] "$path has no row of $device in $state"
}

# one value of states.csv
proc run_state_value {path state column} {
    set rows [csv_rows $path states]
    set position [lsearch -exact [lindex $rows 0] $column]
    if {$position < 0} {
        throw [list GALEAK HAND GARBLED $path] "$path has no column $column"
    }
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] ne $state} { continue }
        set value [lindex $row $position]
        if {![string is double -strict $value]} {
            throw [list GALEAK HAND GARBLED $path] "$path: $column in $state is \"$value\", not a number"
        }
        return $value
    }
    throw [list GALEAK HAND MISSING $path] "$path has no state $state"
}

# gmin and temperature
proc deck_settings {path} {
    if {![file readable $path]} {
        throw [list GALEAK HAND MISSING $path] "deck $path is missing"
    }
    set text [read_text $path]
    if {![regexp -line {^\.options\s.*\mgmin=(\S+)} $text - gmin]
        || ![regexp -line {^\.temp\s+(\S+)\s*$} $text - temperature]} {
        throw [list GALEAK HAND GARBLED $path] "deck $path sets no gmin or no .temp"
    }
    return [dict create gmin [spice_value $gmin "$path gmin"] temperature [spice_value $temperature "$path temp"]]
}

# hand and simulated currents
proc junction_figures {run netlist model net state bulk_voltage} {
    global hand_cell hand_paths
    if {![file readable $netlist]} {
        throw [list GALEAK HAND MISSING $netlist] "netlist $netlist of $hand_cell is missing"
    }
    set statements [model_statements [dict get $hand_paths models] [dict get $::hand_corner process]]
    set wrapper [wrapper $statements $model]
    set devices [dict get [galeak::kit subcircuit $netlist $hand_cell] devices]
    lassign [diffusion_on $devices $model $net $hand_cell] device terminal
    set geometry [instance $wrapper [dict get $device parameters] [option_scale $statements] $hand_cell]
    set settings [deck_settings [file join $run leakage.sp]]
    set quantities [run_quantities [file join $run terminals.csv] $state [dict get $device name]]
    set voltage [run_state_value [file join $run states.csv] $state V_$net]
    # The cards' rbodymod 1 puts body resistors of tens of ohms before each
    # junction, too little to move the bias of a femtoampere current.
    set bias [expr {[galeak::terminals polarity $device] * ($bulk_voltage - $voltage)}]
    set simulated [dict get $quantities [dict get {drain ibd source ibs} $terminal]]
    set hand [hand_current $statements $wrapper $geometry $terminal $bias \
        [dict get $settings gmin] [dict get $settings temperature] $hand_cell]
    return [dict create device [dict get $device name] terminal $terminal bias $bias \
        gmin [dict get $settings gmin] hand $hand simulated $simulated geometry $geometry]
}

# relative to the simulated figure
proc agree {hand simulated limit what} {
    foreach value [list $hand $simulated] {
        if {![string is double -strict $value]} {
            throw [list GALEAK HAND VALUE $what] "$what: \"$value\" is not a number"
        }
    }
    if {$simulated == 0} {
        throw [list GALEAK HAND AGREE $what] "$what: the simulated current is 0"
    }
    set difference [expr {abs($hand - $simulated) / abs($simulated)}]
    if {$difference > $limit} {
        throw [list GALEAK HAND AGREE $what] "$what: hand $hand A and simulated $simulated A differ by [format %.3g [expr {100 * $difference}]] %, more than [expr {100 * $limit}] %"
    }
    return 1
}

set pmos sky130_fd_pr__pfet_01v8_hvt
set supply [dict get $hand_corner vdd]

# the layout run's largest junction, the full supply across it, some 370 times its gmin term
test junction_hand-1.1 {the layout's output PMOS drain junction on X agrees with its hand figure within 1 %} -body {
    set figures [junction_figures $layout_run $extraction $pmos X !A&!SLEEP $supply]
    agree [dict get $figures hand] [dict get $figures simulated] 0.01 "$hand_cell layout"
} -result 1

test junction_hand-1.2 {the chosen junction's current is at least 100 times its gmin term} -body {
    set figures [junction_figures $layout_run $extraction $pmos X !A&!SLEEP $supply]
    expr {abs([dict get $figures simulated]) > 100 * abs([dict get $figures gmin] * [dict get $figures bias])}
} -result 1

# the default of BSIM4v5temp in ngspice's bsim4v5/b4v5temp.c for a junction
# with no area and no perimeter past the gate edge: SourceSatCurrent = 1.0e-14;
test junction_hand-1.3 {the same junction in the kit-netlist run leaks the 1e-14 A default within 0.1 %} -body {
    set figures [junction_figures $kit_run [dict get $hand_paths spice] $pmos X !A&!SLEEP $supply]
    set saturation [expr {-([dict get $figures simulated] - [dict get $figures gmin] * [dict get $figures bias]) / (1.0 - $minimum_exponential)}]
    agree $saturation $default_saturation 0.001 "$hand_cell kit netlist"
} -result 1

test junction_hand-1.4 {the kit netlist's junction, with no area or perimeter, takes the default in the hand figure too} -body {
    set figures [junction_figures $kit_run [dict get $hand_paths spice] $pmos X !A&!SLEEP $supply]
    list [dict get $figures geometry [dict get $figures terminal]] \
        [agree [dict get $figures hand] [dict get $figures simulated] 0.001 "$hand_cell kit netlist"]
} -result {{area 0.0 perimeter 0.0} 1}

test junction_hand-2.1 {SPICE numbers with and without a scale suffix} -body {
    list [spice_value 420000u w] [spice_value 1.0u scale] [spice_value 2E5 vsat] [spice_value 1meg r] [spice_value .5 x]
} -result {0.42 1e-6 200000.0 1000000.0 0.5}

test junction_hand-2.2 {a garbled number fails} -body {
    spice_value 1e-12x ad
} -returnCodes error -errorCode {GALEAK HAND VALUE ad} -result {ad: "1e-12x" is not a number}

test junction_hand-2.3 {a card parameter given as an expression fails} -body {
    parameter [dict create wint {{9.364E-9+sw_activecd}}] {dwj dwc wint} 0.0
} -returnCodes error -errorCode {GALEAK HAND VALUE wint} -match glob -result {*is not a number}

test junction_hand-2.4 {hand figures 0.99 % above and below the simulated one pass} -body {
    list [agree 1.0099e-15 1e-15 0.01 test] [agree 0.9901e-15 1e-15 0.01 test]
} -result {1 1}

test junction_hand-2.5 {hand figures 1.01 % above and below the simulated one fail} -body {
    list [catch {agree 1.0101e-15 1e-15 0.01 test}] [catch {agree 0.9899e-15 1e-15 0.01 test}]
} -result {1 1}

test junction_hand-2.6 {a garbled or missing figure fails the comparison} -body {
    list [catch {agree 1e-15x 1e-15 0.01 test}] [catch {agree {} 1e-15 0.01 test}] [catch {agree 1e-15 0 0.01 test}]
} -result {1 1 1}

set test_statements {
    {.model nch.1 nmos level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6 jss = 2E-3 jsws = 6E-10 tnom = 25}
    {.model nch.2 nmos level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5E-7 wmax = 1E-6 jss = 3E-3 jsws = 6E-10 tnom = 25}
    {.model nch.3 nmos level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 3E-6 wmax = 5E-6 jss = 2E-3 jsws = 6E-10 tnom = 25}
}
set test_geometry [dict create length 1.5e-7 width 1e-6 fingers 1.0 \
    drain {area 2e-13 perimeter 2e-6} source {area 0.0 perimeter 0.0}]

test junction_hand-3.1 {at the same temperature as tnom the junction takes area and perimeter past the gate edge, unscaled} -body {
    set card [assignments [lindex $test_statements 0]]
    format %.6g [junction_current $card $test_geometry drain -1.0 1e-18 25]
} -result [format %.6g [expr {(2e-13 * 2e-3 + (2e-6 - 1e-6) * 6e-10) * ($minimum_exponential - 1.0) - 1e-18}]]

test junction_hand-3.2 {a junction with no area or perimeter past the gate edge takes the 1e-14 A default} -body {
    format %.6g [junction_current [assignments [lindex $test_statements 0]] $test_geometry source -1.8 1e-18 25]
} -result [format %.6g [expr {1e-14 * ($minimum_exponential - 1.0) - 1.8e-18}]]

test junction_hand-3.3 {a forward-biased junction fails} -body {
    junction_current [assignments [lindex $test_statements 0]] $test_geometry drain 0.2 1e-18 25
} -returnCodes error -errorCode {GALEAK HAND BIAS} -match glob -result {*not reverse-biased*}

test junction_hand-3.4 {a card with another diode model or with trap-assisted tunnelling fails} -body {
    set card [assignments [lindex $test_statements 0]]
    list [catch {junction_current [dict replace $card diomod 2] $test_geometry drain -1.0 1e-18 25}] \
        [catch {junction_current [dict replace $card jtss 1e-7] $test_geometry drain -1.0 1e-18 25}]
} -result {1 1}

test junction_hand-3.5 {a device at the edge of two cards is held by both} -body {
    set held [cards $test_statements nch 1.5e-7 1e-6]
    lmap {name card} $held {set name}
} -result {nch.1 nch.2}

test junction_hand-3.6 {two cards that hold the device and give unequal currents fail, in either order} -body {
    set wrapper [dict create model nch]
    set ordered [lrange $test_statements 0 1]
    set reversed [list [lindex $test_statements 1] [lindex $test_statements 0]]
    list [catch {hand_current $ordered $wrapper $test_geometry drain -1.0 1e-18 25 test} first] \
        [catch {hand_current $reversed $wrapper $test_geometry drain -1.0 1e-18 25 test} second] \
        [string match {*cards nch.1 and nch.2*} $first] [string match {*cards nch.2 and nch.1*} $second]
} -result {1 1 1 1}

test junction_hand-3.7 {a device that no card holds fails} -body {
    cards $test_statements nch 1.5e-7 2e-5
} -returnCodes error -errorCode {GALEAK HAND CARD nch} -result {no card of nch holds l 1.5e-7 m and w 2e-5 m}

test junction_hand-3.8 {a wrapper that scales ad itself fails} -body {
    handed [dict create passed {ad {{ad*1e-12}}} defaults {ad 0}] {ad 0.26} ad test
} -returnCodes error -errorCode {GALEAK HAND WRAPPER ad} -result {test: the wrapper passes {ad*1e-12} as ad, not {ad}}

test junction_hand-3.9 {the kit's wrapper passes ad, as, pd and ps on as given and the models set scale 1u} -body {
    set statements [model_statements [dict get $hand_paths models] [dict get $hand_corner process]]
    set wrapper [wrapper $statements $pmos]
    list [dict get $wrapper model] [lmap name {ad as pd ps} {dict get $wrapper passed $name}] \
        [lmap name {ad as pd ps} {dict get $wrapper defaults $name}] [option_scale $statements]
} -result {phighvt_model {{{ad}} {{as}} {{pd}} {{ps}}} {0 0 0 0} 1e-6}

# copy of the layout run
proc copied_run {name} {
    set run [file join $::folder $name]
    file mkdir $run
    foreach file {terminals.csv states.csv leakage.sp} {
        file copy -force [file join $::layout_run $file] [file join $run $file]
    }
    file copy -force $::extraction [file join $run netlist.spice]
    return $run
}

test junction_hand-4.1 {a layout run without terminals.csv fails} -body {
    set run [copied_run no_terminals]
    file delete [file join $run terminals.csv]
    junction_figures $run [file join $run netlist.spice] $pmos X !A&!SLEEP $supply
} -returnCodes error -errorCode {GALEAK HAND MISSING *} -match glob -result {terminals */no_terminals/terminals.csv is missing}

test junction_hand-4.2 {a missing extracted netlist fails} -body {
    set run [copied_run no_netlist]
    file delete [file join $run netlist.spice]
    junction_figures $run [file join $run netlist.spice] $pmos X !A&!SLEEP $supply
} -returnCodes error -errorCode {GALEAK HAND MISSING *} -match glob -result {netlist */no_netlist/netlist.spice of sky130_fd_sc_hd__lpflow_isobufsrc_1 is missing}

test junction_hand-4.3 {a garbled value of the chosen junction fails} -body {
    set run [copied_run garbled_value]
    set path [file join $run terminals.csv]
    set rows [lmap line [split [string trim [read_text $path]] "\n"] {
        expr {[string match {!A&!SLEEP,X0,*} $line] ? [regsub {^((?:[^,]*,){4})[^,]*} $line {\1-6.6e-16x}] : $line}
    }]
    write_text $path "[join $rows \n]\n"
    junction_figures $run [file join $run netlist.spice] $pmos X !A&!SLEEP $supply
} -returnCodes error -errorCode {GALEAK HAND GARBLED *} -match glob -result {*: ibd of X0 in !A&!SLEEP is "-6.6e-16x", not a number}

test junction_hand-4.4 {a terminals.csv with a garbled header or without the device's row fails} -body {
    set run [copied_run garbled_header]
    set path [file join $run terminals.csv]
    set text [read_text $path]
    write_text $path [string map {ibd,ibs ibs,ibd} $text]
    set header [catch {junction_figures $run [file join $run netlist.spice] $pmos X !A&!SLEEP $supply} message options]
    set header_code [lrange [dict get $options -errorcode] 0 2]
    write_text $path [join [lsearch -all -inline -not [split $text "\n"] {!A&!SLEEP,X0,*}] "\n"]
    set row [catch {junction_figures $run [file join $run netlist.spice] $pmos X !A&!SLEEP $supply} message options]
    list $header $header_code $row [lrange [dict get $options -errorcode] 0 2]
} -result {1 {GALEAK HAND GARBLED} 1 {GALEAK HAND MISSING}}

test junction_hand-4.5 {an extracted netlist without the junction's device fails} -body {
    set run [copied_run no_device]
    set path [file join $run netlist.spice]
    write_text $path [join [lsearch -all -inline -not [split [read_text $path] "\n"] {X0 X *}] "\n"]
    junction_figures $run $path $pmos X !A&!SLEEP $supply
} -returnCodes error -errorCode {GALEAK HAND DEVICE sky130_fd_sc_hd__lpflow_isobufsrc_1} -result {sky130_fd_sc_hd__lpflow_isobufsrc_1 has 0 diffusions of sky130_fd_pr__pfet_01v8_hvt on X, expected one}

test junction_hand-4.6 {a deck without gmin fails} -body {
    set run [copied_run no_gmin]
    set path [file join $run leakage.sp]
    write_text $path [regsub {gmin=\S+ } [read_text $path] {}]
    junction_figures $run [file join $run netlist.spice] $pmos X !A&!SLEEP $supply
} -returnCodes error -errorCode {GALEAK HAND GARBLED *} -match glob -result {deck * sets no gmin or no .temp}

cleanupTests
