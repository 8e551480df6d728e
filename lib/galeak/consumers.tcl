namespace eval ::galeak::consumers {
    namespace export run measure design map_design prove netlist drivers probabilities hand opensta_rule parse_power quiet report
    namespace ensemble create
    # No duty is 0.5, the duty OpenSTA gives an input without activity, so
    # a port whose activity OpenSTA did not take shows as a difference.
    # The gates design's duties differ from each other, so that a swap of
    # two pins of a cell shows as well.
    variable designs {
        isolation {
            path tests/cases/isolation.v top isolation
            duties {data 0.6 sleep 0.2 sleep_b 0.7 clock 0.4}
            kept {its level shifter and its kapwr clock buffer}
        }
        gates {
            path tests/cases/gates.v top gates
            duties {a 0.6 b 0.3 c 0.8 d 0.45}
            kept {}
        }
    }
    variable period 10
    # The library holds the state tables to six significant digits, so
    # OpenSTA and the hand sum agree to about 1e-6 where its rule changes
    # nothing. OpenSTA sums in single precision, which bounds how closely
    # its rule can be matched.
    variable agreement 1e-4
    variable precision 1e-6
}

proc ::galeak::consumers::Require {tool} {
    if {[auto_execok $tool] eq ""} {
        throw [list GALEAK TOOL MISSING $tool] "$tool is not on PATH"
    }
}

# a tool's output, kept in log; a non-zero exit throws
proc ::galeak::consumers::Execute {tool log arguments} {
    Require $tool
    set failed [catch {exec {*}[auto_execok $tool] {*}$arguments 2>@1} output options]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            # Yosys prints lines after its error, so the error line is named
            set lines [lsearch -all -inline -not [split [string trim $output] "\n"] {child process exited abnormally}]
            set line [lindex [lsearch -all -inline -regexp $lines {^(ERROR|Error)\M}] 0]
            if {$line eq ""} { set line [lindex $lines end] }
            throw [list GALEAK CONSUMERS [string toupper $tool]] "$tool exited with status [lindex $code 2]: $line (log $log)"
        }
        if {[lindex $code 0] ne "NONE"} {
            throw [list GALEAK CONSUMERS [string toupper $tool]] "$tool failed: $output"
        }
    }
    return $output
}

proc ::galeak::consumers::Version {tool arguments pattern} {
    Require $tool
    if {[catch {exec {*}[auto_execok $tool] {*}$arguments 2>@1} output]
        || ![regexp -line -- $pattern $output version]} {
        throw [list GALEAK CONSUMERS [string toupper $tool]] "$tool printed no version: $output"
    }
    return $version
}

proc ::galeak::consumers::WriteFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The design mapped onto the library with ABC's classic mapper, written to
# netlist. Yosys's default ABC script fails on a library without timing.
# The library's cells are read first as black boxes, so that a cell the
# design names is kept. That is the only way a buffer or a level shifter
# reaches the netlist, since ABC's mapper places none.
proc ::galeak::consumers::map_design {library design top netlist} {
    file delete -force $netlist
    set script [join [list "read_liberty -lib $library" "read_verilog $design" "synth -top $top -flatten" \
        "abc -liberty $library -script +strash;map;topo" opt_clean "write_verilog -noattr $netlist"] "; "]
    # ABC makes its scratch folder under TMPDIR
    set saved [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) /tmp
    set failed [catch {Execute yosys [file join [file dirname $netlist] yosys.log] [list -p $script]} output options]
    if {$saved eq ""} { unset ::env(TMPDIR) } else { set ::env(TMPDIR) $saved }
    if {$failed} {
        return -options $options $output
    }
    if {![file readable $netlist]} {
        throw {GALEAK CONSUMERS YOSYS} "yosys exited 0 but wrote no netlist $netlist"
    }
    return $netlist
}

# The proof that the mapped netlist equals its source, with Yosys's log
# in the netlist's folder. ABC maps an inverter onto a library without one
# as a plain wire and Yosys still exits 0, so only the proof catches it.
# Each side reads the library without -lib, so that every cell has its
# function, and is flattened, since the proof does not look into cells.
# Returns the count of proven $equiv cells.
proc ::galeak::consumers::prove {library source top netlist} {
    set log [file join [file dirname $netlist] equiv.log]
    foreach path [list $source $netlist] {
        if {![file readable $path]} {
            throw [list GALEAK CONSUMERS MISSING $path] "design $top: $path is missing, so the mapping is not proved"
        }
    }
    set script [join [list \
        "read_liberty $library" "read_verilog $source" "prep -top $top" flatten "rename $top gold" "design -stash gold" \
        "read_liberty $library" "read_verilog $netlist" "prep -top $top" flatten "rename $top gate" "design -stash gate" \
        "design -copy-from gold -as gold gold" "design -copy-from gate -as gate gate" \
        "equiv_make gold gate equiv" "hierarchy -top equiv" equiv_simple "equiv_status -assert"] "; "]
    if {[catch {Execute yosys $log [list -p $script]} output options]} {
        set code [dict get $options -errorcode]
        if {$code eq {GALEAK CONSUMERS YOSYS} && [file readable $log]} {
            set channel [open $log r]
            set text [read $channel]
            close $channel
            if {[regexp -line {^ERROR: Found ([0-9]+) unproven \$equiv cells} $text - count]} {
                throw {GALEAK CONSUMERS EQUIVALENCE} "design $top: the mapped netlist is not proved equal to its source, Yosys found $count unproven \$equiv cells (log $log)"
            }
        }
        return -options $options $output
    }
    if {![regexp -line {^\s*Of those cells ([0-9]+) are proven and 0 are unproven\.$} $output - proven]
        || $proven == 0 || ![regexp -line {^\s*Equivalence successfully proven!$} $output]} {
        throw {GALEAK CONSUMERS EQUIVALENCE} "design $top: equiv_status printed no proof over at least one \$equiv cell (log $log)"
    }
    return $proven
}

# The input ports and instances of a flat structural netlist as written by
# Yosys. Returns a dict of inputs (port names) and instances, a list of
# dicts of name, cell and pins (pin to net).
proc ::galeak::consumers::netlist {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    set inputs {}
    set instances {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {[regexp {^input (?:\[[^\]]*\] )?(.+)$} $statement - names]} {
            foreach name [split $names ,] { lappend inputs [string trim $name] }
            continue
        }
        if {![regexp {^(\S+) (\S+) ?\((.*)\)$} $statement - cell name body]
            || $cell in {module output inout wire reg assign}} {
            continue
        }
        set pins {}
        set rest $body
        foreach {whole pin net} [regexp -all -inline {\.(\S+?) ?\( ?([^()]*?) ?\)} $body] {
            if {[dict exists $pins $pin]} {
                throw [list GALEAK CONSUMERS NETLIST $name] "instance $name connects pin $pin twice"
            }
            dict set pins $pin $net
            set rest [string map [list $whole ""] $rest]
        }
        if {[dict size $pins] == 0 || [string trim $rest " ,"] ne ""} {
            throw [list GALEAK CONSUMERS NETLIST $name] "instance $name has connections the reader does not take: $body"
        }
        lappend instances [dict create name $name cell $cell pins $pins]
    }
    if {[llength $instances] == 0} {
        throw {GALEAK CONSUMERS NETLIST} "the netlist has no instance"
    }
    return [dict create inputs $inputs instances $instances]
}

# The input pins of each instance, each with the input port that drives it.
# The hand sum multiplies the pins' probabilities, so every input pin must
# be driven by its own input port bit. Returns a dict of instance to a dict
# of cell and drivers (pin to net).
proc ::galeak::consumers::drivers {design library} {
    set result {}
    foreach instance [dict get $design instances] {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        if {[catch {::galeak::liberty find_group $library cell $cell} group]} {
            throw [list GALEAK CONSUMERS CELL $cell] "instance $name is a $cell, which the library does not hold"
        }
        set drivers {}
        foreach pin [::galeak::liberty groups $group pin] {
            if {[::galeak::liberty attribute $pin direction] ne "input"} { continue }
            set pinName [lindex $pin 1 0]
            if {![dict exists $instance pins $pinName]} {
                throw [list GALEAK CONSUMERS DRIVER $name] "input $pinName of instance $name is not connected"
            }
            set net [dict get $instance pins $pinName]
            if {![regexp {^([^\[\]]+)(?:\[[0-9]+\])?$} $net - port] || $port ni [dict get $design inputs]} {
                throw [list GALEAK CONSUMERS DRIVER $name] "input $pinName of instance $name is driven by $net, not by an input port"
            }
            if {$net in [dict values $drivers]} {
                throw [list GALEAK CONSUMERS DRIVER $name] "instance $name has two inputs on $net, so their probabilities are not independent"
            }
            dict set drivers $pinName $net
        }
        if {[dict size $drivers] == 0} {
            throw [list GALEAK CONSUMERS DRIVER $name] "instance $name ($cell) has no input pin"
        }
        dict set result $name [dict create cell $cell drivers $drivers]
    }
    return $result
}

# the probability that an expression over the input pins holds, each pin
# at its duty and independent of the others
proc ::galeak::consumers::Probability {tree duties what} {
    foreach name [::galeak::logic variables $tree] {
        if {![dict exists $duties $name]} {
            throw [list GALEAK CONSUMERS STATE $what] "$what names $name, which is not an input pin, so it has no probability"
        }
    }
    set sum 0.0
    foreach values [::galeak::logic assignments [dict keys $duties]] {
        if {[::galeak::logic evaluate $tree $values]} {
            set sum [expr {$sum + [Weight $values $duties]}]
        }
    }
    return $sum
}

proc ::galeak::consumers::Weight {values duties} {
    set product 1.0
    dict for {pin duty} $duties {
        set product [expr {$product * ([dict get $values $pin] ? $duty : 1.0 - $duty)}]
    }
    return $product
}

# The probability of each state of a table, given the duty of each input
# pin. Every input assignment must fall in exactly one state. Returns a
# dict of state to probability.
proc ::galeak::consumers::probabilities {rows duties cell} {
    dict for {pin duty} $duties {
        if {![string is double -strict $duty] || $duty < 0 || $duty > 1} {
            throw [list GALEAK CONSUMERS DUTY $pin] "$cell: duty \"$duty\" of $pin is not a probability"
        }
    }
    set trees {}
    set result {}
    foreach row $rows {
        set state [dict get $row state]
        set tree [::galeak::logic parse $state]
        Probability $tree $duties "$cell state $state"
        dict set trees $state $tree
        dict set result $state 0.0
    }
    foreach values [::galeak::logic assignments [dict keys $duties]] {
        set selecting [lmap {state tree} $trees {
            expr {[::galeak::logic evaluate $tree $values] ? $state : [continue]}
        }]
        if {[llength $selecting] != 1} {
            set found [expr {[llength $selecting] ? [join $selecting {, }] : "no state"}]
            throw [list GALEAK CONSUMERS STATE $cell] "$cell: the inputs [::galeak::logic format [dict keys $duties] $values] fall in $found, not in exactly one state"
        }
        set state [lindex $selecting 0]
        dict set result $state [expr {[dict get $result $state] + [Weight $values $duties]}]
    }
    return $result
}

# the hand leakage in W: each state's probability times its P_total
proc ::galeak::consumers::hand {rows duties cell} {
    set sum 0.0
    dict for {state probability} [probabilities $rows $duties $cell] {
        foreach row $rows {
            if {[dict get $row state] eq $state} {
                set sum [expr {$sum + $probability * [dict get $row P_total]}]
            }
        }
    }
    return $sum
}

# OpenSTA's leakage rule applied to the groups the library holds. Only
# groups at a primary_power pin count, each weighted by the probability of
# its when. Each such pin with groups is summed on its own, and the
# probability that no group of that pin above zero covers is charged at
# cell_leakage_power, so a level shifter's two pins are each charged what
# they leave uncovered. A cell with no such group gets cell_leakage_power.
# The value of a group at or below zero is still added (value); without it
# the rule gives without. Returns a dict of value, without, dropped (the
# other pins with groups), uncovered (dicts of when, pin, value and
# probability), cell_leakage and primary, all powers in W.
proc ::galeak::consumers::opensta_rule {library cell duties} {
    set name [lindex $cell 1 0]
    set primary {}
    foreach pg [::galeak::liberty groups $cell pg_pin] {
        if {[::galeak::liberty attribute $pg pg_type {}] eq "primary_power"} {
            lappend primary [lindex $pg 1 0]
        }
    }
    set scale [::galeak::liberty unit_scale [::galeak::liberty attribute $library leakage_power_unit] W]
    set cell_leakage [::galeak::liberty attribute $cell cell_leakage_power {}]
    if {$cell_leakage ne ""} {
        if {![::galeak::log finite $cell_leakage]} {
            throw [list GALEAK CONSUMERS RULE $name] "$name: cell_leakage_power \"$cell_leakage\" is not a number"
        }
        set cell_leakage [expr {$cell_leakage * $scale}]
    }
    set value 0.0
    set without 0.0
    set covered {}
    set dropped {}
    set uncovered {}
    foreach entry [::galeak::liberty leakage $library $cell] {
        set pin [dict get $entry related_pg_pin]
        set when [dict get $entry when]
        if {$pin eq "" || $when eq ""} {
            throw [list GALEAK CONSUMERS RULE $name] "$name: a leakage_power group without related_pg_pin or when is outside the rule"
        }
        if {$pin ni $primary} {
            if {$pin ni $dropped} { lappend dropped $pin }
            continue
        }
        set probability [Probability [::galeak::logic parse $when] $duties "$name group $when"]
        set power [dict get $entry value]
        set value [expr {$value + $power * $probability}]
        if {![dict exists $covered $pin]} {
            dict set covered $pin 0.0
        }
        if {$power > 0} {
            set without [expr {$without + $power * $probability}]
            dict set covered $pin [expr {[dict get $covered $pin] + $probability}]
        } else {
            lappend uncovered [dict create when $when pin $pin value $power probability $probability]
        }
    }
    if {$cell_leakage ne ""} {
        foreach probability [expr {[dict size $covered] ? [dict values $covered] : 0.0}] {
            set value [expr {$value + $cell_leakage * (1.0 - $probability)}]
            set without [expr {$without + $cell_leakage * (1.0 - $probability)}]
        }
    }
    return [dict create value $value without $without dropped $dropped uncovered $uncovered \
        cell_leakage $cell_leakage primary $primary]
}

# The leakage of report_power's Total line and of each row of its
# -instances table, in W. Every line of the table must be four numbers and
# an instance name.
proc ::galeak::consumers::parse_power {text} {
    set total ""
    set instances {}
    set table 0
    foreach line [split $text "\n"] {
        if {[regexp {^Total\s} $line]} {
            if {![regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$} $line - internal switching leakage sum]
                || ![Numbers $internal $switching $leakage $sum]} {
                throw {GALEAK CONSUMERS OPENSTA} "report_power Total line \"$line\" is not four numbers and a share"
            }
            set total $leakage
            continue
        }
        if {$table == 0} {
            if {[regexp {^\s*Internal\s+Switching\s+Leakage\s+Total\s*$} $line]} { set table 1 }
            continue
        }
        if {$table == 1} {
            if {[regexp {^-+$} $line]} { set table 2 }
            continue
        }
        if {$table == 3} { continue }
        if {[string trim $line] eq ""} {
            set table 3
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line - internal switching leakage sum name]
            || ![Numbers $internal $switching $leakage $sum]} {
            throw {GALEAK CONSUMERS OPENSTA} "report_power -instances line \"$line\" is not four numbers and an instance"
        }
        if {[dict exists $instances $name]} {
            throw {GALEAK CONSUMERS OPENSTA} "report_power -instances lists $name twice"
        }
        dict set instances $name $leakage
    }
    if {$total eq ""} {
        throw {GALEAK CONSUMERS OPENSTA} "report_power printed no Total line"
    }
    if {$table < 2 || [dict size $instances] == 0} {
        throw {GALEAK CONSUMERS OPENSTA} "report_power printed no instance table"
    }
    return [dict create total $total instances $instances]
}

proc ::galeak::consumers::Numbers {args} {
    foreach value $args {
        if {![::galeak::log finite $value]} { return 0 }
    }
    return 1
}

# OpenSTA reads a library with a warning and still exits 0, for instance
# when a group's when names a pin the cell lacks, and then ignores that
# group. Any warning in its log therefore fails the run.
proc ::galeak::consumers::quiet {text log} {
    set warnings [lsearch -all -inline -regexp [split $text "\n"] {^Warning\M}]
    if {[llength $warnings]} {
        set count [expr {[llength $warnings] == 1 ? "1 warning" : "[llength $warnings] warnings"}]
        throw {GALEAK CONSUMERS WARNING} "OpenSTA printed $count in $log, the first: [lindex $warnings 0]"
    }
    return $text
}

# The OpenSTA script, with the duty of each input port and no toggling.
# The virtual clock gives the activities a period.
proc ::galeak::consumers::Script {library netlist top duties} {
    variable period
    set lines [list "read_liberty $library" "read_verilog $netlist" "link_design $top" \
        "create_clock -name clock -period $period"]
    dict for {port duty} $duties {
        lappend lines "set_power_activity -input_ports $port -activity 0 -duty $duty"
    }
    lappend lines "report_power -digits 8" "report_power -instances \[get_cells *\] -digits 8"
    return "[join $lines \n]\n"
}

proc ::galeak::consumers::Port {net} {
    regexp {^[^\[\]]+} $net port
    return $port
}

# the design of that name from the table of designs
proc ::galeak::consumers::design {name} {
    variable designs
    if {![dict exists $designs $name]} {
        throw [list GALEAK CONSUMERS DESIGN $name] "unknown design \"$name\"; the designs are [join [lsort [dict keys $designs]] {, }]"
    }
    return [dict get $designs $name]
}

# Maps the design, proves the mapping, runs OpenSTA on it and works out
# the hand sum and OpenSTA's rule for each instance. Options are those of
# run; design names the design, isolation when absent, and folder, when
# given, replaces build/consumers/CORNER/DESIGN.
proc ::galeak::consumers::measure {root cornerName options} {
    variable period
    set designName isolation
    if {[dict exists $options design]} {
        set designName [dict get $options design]
    }
    set design [design $designName]
    set duties [dict get $design duties]
    foreach tool {yosys sta} { Require $tool }
    set build [dict get $options build]
    set folder [file join $build consumers $cornerName $designName]
    if {[dict exists $options folder]} {
        set folder [dict get $options folder]
    }
    file mkdir $folder
    set library [file normalize [dict get $options library]]
    set parsed [::galeak::liberty read $library]
    set listed [::galeak::kit cells [dict get $options cells]]
    set source [file join $root [dict get $design path]]
    set top [dict get $design top]
    if {![file readable $source]} {
        throw [list GALEAK CONSUMERS DESIGN $designName] "design $designName: its file $source is missing"
    }

    # map, prove and read the netlist
    set mapped [map_design $library $source $top [file join $folder $top.v]]
    prove $library $source $top $mapped
    set channel [open $mapped r]
    set structure [netlist [read $channel]]
    close $channel
    set ports [lsort [dict get $structure inputs]]
    if {$ports ne [lsort [dict keys $duties]]} {
        throw {GALEAK CONSUMERS DUTY} "the design's input ports are [join $ports {, }], the duties are for [join [dict keys $duties] {, }]"
    }
    set instances [drivers $structure $parsed]

    # state tables and pin duties
    set tables {}
    set rules {}
    dict for {name instance} $instances {
        set cell [dict get $instance cell]
        if {$cell ni $listed} {
            throw [list GALEAK CONSUMERS CELL $cell] "instance $name is a $cell, which is not in [dict get $options cells]"
        }
        if {![dict exists $tables $cell]} {
            dict set tables $cell [::galeak::writer read_table [file join $build $cornerName $cell states.csv] $cell]
        }
        set pins {}
        dict for {pin net} [dict get $instance drivers] {
            dict set pins $pin [dict get $duties [Port $net]]
        }
        dict set instances $name duties $pins
    }

    # run OpenSTA
    set script [file join $folder power.tcl]
    WriteFile $script [Script $library $mapped $top $duties]
    set log [file join $folder power.log]
    set power [parse_power [quiet [Execute sta $log [list -no_splash -exit $script]] $log]]
    set missing [lmap name [dict keys $instances] {expr {[dict exists $power instances $name] ? [continue] : $name}}]
    set extra [lmap name [dict keys [dict get $power instances]] {expr {[dict exists $instances $name] ? [continue] : $name}}]
    if {[llength $missing] || [llength $extra]} {
        throw {GALEAK CONSUMERS OPENSTA} "report_power's instances do not match the netlist (missing: [join $missing {, }]; unknown: [join $extra {, }])"
    }

    # hand sum and rule per instance
    set results {}
    foreach name [lsort -dictionary [dict keys $instances]] {
        set instance [dict get $instances $name]
        set cell [dict get $instance cell]
        set pins [dict get $instance duties]
        set group [::galeak::liberty find_group $parsed cell $cell]
        lappend results [dict create name $name cell $cell drivers [dict get $instance drivers] \
            opensta [dict get $power instances $name] \
            hand [hand [dict get $tables $cell] $pins $cell] \
            rule [opensta_rule $parsed $group $pins]]
    }
    return [dict create name $designName library $library design $source top $top netlist $mapped proved 1 folder $folder \
        tables [file join $build $cornerName] \
        duties $duties period $period total [dict get $power total] instances $results \
        yosys [Version yosys -V {^Yosys \S+}] sta [Version sta -version {^\S+$}]]
}

proc ::galeak::consumers::Relative {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc ::galeak::consumers::Picowatts {value {digits 4}} {
    return [format %.${digits}g [expr {$value * 1e12}]]
}

proc ::galeak::consumers::Relation {a b} {
    if {$a == $b} { return 0.0 }
    return [expr {abs($a - $b) / max(abs($a), abs($b))}]
}

proc ::galeak::consumers::Remark {result} {
    variable agreement
    variable precision
    if {[Relation [dict get $result opensta] [dict get $result hand]] <= $agreement} {
        return agrees
    }
    set rule [dict get $result rule]
    set reasons {}
    if {[llength [dict get $rule dropped]]} {
        lappend reasons "drops the groups at [join [dict get $rule dropped] { and }]"
    }
    foreach entry [dict get $rule uncovered] {
        lappend reasons "charges `[dict get $entry when]`, at or below zero at [dict get $entry pin], at cell_leakage_power"
    }
    set text [expr {[llength $reasons] ? "The rule [join $reasons { and }]." : "The rule changes nothing here."}]
    if {[Relation [dict get $rule value] [dict get $result opensta]] <= $precision} {
        return "$text It matches OpenSTA."
    }
    return "$text It does not match OpenSTA."
}

proc ::galeak::consumers::Difference {value reference} {
    set picowatts [format %+.4g [expr {($value - $reference) * 1e12}]]
    if {$reference == 0} {
        return "$picowatts | "
    }
    set percent [format %+.3f [expr {100.0 * ($value - $reference) / abs($reference)}]]
    if {$percent in {-0.000 +0.000}} { set percent 0.000 }
    return "$picowatts | $percent"
}

proc ::galeak::consumers::Count {count} {
    switch -- $count {
        1 { return "its instance" }
        2 { return both }
    }
    return "all $count"
}

# the report text from the result of measure
proc ::galeak::consumers::report {root cornerName kit measured command} {
    variable agreement
    variable precision
    set prefix ${kit}__
    set kept [dict get [design [expr {[dict exists $measured name] ? [dict get $measured name] : "isolation"}]] kept]
    set lines [list "# OpenSTA leakage at $cornerName" ""]
    lappend lines "Generated by galeak; do not edit. Remake with `$command`." ""
    set mapping "[dict get $measured yosys] maps `[Relative $root [dict get $measured design]]` (top `[dict get $measured top]`) onto galeak's library `[Relative $root [dict get $measured library]]` with ABC's classic mapper, into `[Relative $root [dict get $measured netlist]]`."
    if {$kept ne ""} {
        append mapping " ABC's mapper places no buffer, so the design instantiates $kept as library cells, which Yosys reads from the same library as black boxes and keeps."
    }
    if {[dict exists $measured proved] && [dict get $measured proved]} {
        append mapping " Yosys proves the mapped netlist equal to the source with `equiv_make`, `equiv_simple` and `equiv_status -assert`, each side flattened over the functions of the library's cells."
    }
    lappend lines "$mapping OpenSTA [dict get $measured sta] reads the same library, with no warning, and the netlist, and reports the leakage of each instance at the input duties below, under a virtual clock of period [dict get $measured period] ns and with no toggling. Cells are named without the kit prefix `$prefix`." ""
    set supplies [expr {$kept ne "" ? "P_total holds the power of every supply, so a level shifter's LOWLVPWR or VPWRIN and a kapwr cell's KAPWR are in the hand value. " : ""}]
    lappend lines "The hand value of an instance is the sum over the states of its cell's table `[Relative $root [dict get $measured tables]]/CELL/states.csv` of the state's probability times its P_total. ${supplies}Every cell input in the netlist is driven by an input port bit, so the probability of a state is the product over the cell's inputs of the port's duty where the input is 1 and of one less the duty where it is 0. The difference is OpenSTA less the hand value, relative to the hand value. An instance agrees when the two lie within a relative $agreement of each other, since the library holds the tables to six significant digits. This report gates nothing." ""
    lappend lines "## Input duties" "" "| port | duty |" "|---|---|"
    dict for {port duty} [dict get $measured duties] {
        lappend lines "| $port | $duty |"
    }
    lappend lines "" "## Instances" ""
    lappend lines "| instance | cell | inputs | OpenSTA pW | by hand pW | difference pW | difference % | remark |" "|---|---|---|---|---|---|---|---|"
    set sum 0.0
    set cells {}
    foreach result [dict get $measured instances] {
        set cell [dict get $result cell]
        set opensta [dict get $result opensta]
        set hand [dict get $result hand]
        set sum [expr {$sum + $hand}]
        dict lappend cells $cell $result
        set inputs [join [lmap {pin net} [dict get $result drivers] {string cat $pin = $net}] {, }]
        lappend lines "| [dict get $result name] | [string map [list $prefix {}] $cell] | $inputs | [Picowatts $opensta] | [Picowatts $hand] | [Difference $opensta $hand] | [Remark $result] |"
    }
    set total [dict get $measured total]
    lappend lines "| all | | | [Picowatts $total] | [Picowatts $sum] | [Difference $total $sum] | OpenSTA's Total line |"
    lappend lines "" "## Cells" ""
    lappend lines "OpenSTA's rule is applied here to the groups each cell holds in the library. Only the groups whose related_pg_pin is a primary_power pin of the cell count, VPWR and for a level shifter also LOWLVPWR or VPWRIN, each weighted by the probability of its `when`. For each of those pins, the probability that no group of it above zero covers is charged at cell_leakage_power, and the weighted value of a group at or below zero is still added. The rule matches OpenSTA where the two lie within a relative $precision of each other, the precision of OpenSTA's single-precision sums." ""
    dict for {cell results} $cells {
        set count [llength $results]
        set first [lindex $results 0]
        set rule [dict get $first rule]
        set line "- [string map [list $prefix {}] $cell], [expr {$count == 1 ? "1 instance" : "$count instances"}]."
        set dropped [dict get $rule dropped]
        set uncovered [dict get $rule uncovered]
        set primary [join [dict get $rule primary] { and }]
        set pins [expr {[llength [dict get $rule primary]] == 1 ? "the primary_power pin" : "the primary_power pins"}]
        if {[llength $dropped] == 0 && [llength $uncovered] == 0} {
            append line " Every group is at $primary, $pins, and above zero, so the rule is the hand sum over the library's rounded values."
        }
        if {[llength $dropped]} {
            set verb [expr {[llength $dropped] == 1 ? "is" : "are"}]
            append line " The rule drops the groups at [join $dropped { and }], which $verb not [expr {[llength [dict get $rule primary]] == 1 ? $pins : "among $pins"}] $primary."
        }
        if {[llength $uncovered]} {
            set at [expr {$count == 1 ? "" : "At [dict get $first name], "}]
            foreach entry $uncovered {
                append line " $at`[dict get $entry when]` at [dict get $entry pin] holds [Picowatts [dict get $entry value] 6] pW, so the rule charges its probability of [format %g [dict get $entry probability]] at cell_leakage_power, [Picowatts [dict get $rule cell_leakage] 6] pW."
            }
            append line " The rule gives [Picowatts [dict get $rule value] 6] pW, and without the weighted values of the groups at or below zero it would give [Picowatts [dict get $rule without] 6] pW."
        }
        set matches 0
        set alternatives 0
        set agreeing 0
        foreach result $results {
            if {[Relation [dict get $result rule value] [dict get $result opensta]] <= $precision} { incr matches }
            if {[Relation [dict get $result rule without] [dict get $result opensta]] <= $precision} { incr alternatives }
            if {[Relation [dict get $result opensta] [dict get $result hand]] <= $agreement} { incr agreeing }
        }
        if {$matches == $count} {
            append line " The rule matches OpenSTA on [Count $count]."
        } else {
            append line " The rule matches OpenSTA on $matches of $count."
        }
        if {[llength $uncovered]} {
            append line [expr {$alternatives ? " Without those values it also matches on $alternatives of $count." : " Without those values it matches on none."}]
        }
        if {$agreeing == $count} {
            append line " OpenSTA agrees with the hand sum on [Count $count]."
        } else {
            append line " OpenSTA differs from the hand sum on [expr {$count - $agreeing}] of $count."
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# The consumers report for one corner. Options are the dict of cells, kit,
# build, library, output and design from bin/galeak.
proc ::galeak::consumers::run {root cornerName options} {
    set measured [measure $root $cornerName $options]
    set command "make report CORNER=$cornerName (bin/galeak consumers $cornerName)"
    if {[dict get $measured name] eq "gates"} {
        set command "make FAMILY=gates report CORNER=$cornerName (bin/galeak consumers $cornerName -cells cells/gates.txt -design gates)"
    }
    return [report $root $cornerName [dict get $options kit] $measured $command]
}

package provide galeak::consumers 0.1
