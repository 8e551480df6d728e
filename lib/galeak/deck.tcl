namespace eval ::galeak::deck {
    namespace export render read_template leakage source_name node_name
    namespace ensemble create
    # ngspice's default vntol of 1 uV ends the Newton loop before the
    # drain-source voltage of an on device, about 1e-10 V, settles.
    variable options {gmin 1e-18 abstol 1e-16 reltol 1e-6 vntol 1e-12}
}

proc ::galeak::deck::read_template {path} {
    if {![file readable $path]} {
        throw [list GALEAK DECK TEMPLATE $path] "deck template \"$path\" is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# fill @name@ placeholders by string map; any left over is an error
proc ::galeak::deck::render {template values} {
    set map {}
    dict for {name value} $values {
        lappend map @${name}@ $value
    }
    set text [string map $map $template]
    if {[regexp -- {@([A-Za-z_][A-Za-z0-9_]*)@} $text - name]} {
        throw [list GALEAK DECK PLACEHOLDER $name] "deck placeholder \"@$name@\" has no value"
    }
    return $text
}

proc ::galeak::deck::source_name {port instance} {
    return [string tolower "v_${port}_$instance"]
}

proc ::galeak::deck::node_name {port instance} {
    return [string tolower "${port}_$instance"]
}

# The deck for one job. groups is a list of {instance states nodeset}, one
# per stored value; each state is stepped in its own .op. The netlist is
# the copy that bodies writes, whose body ports follow the cell's ports.
proc ::galeak::deck::leakage {template description corner models netlist groups {overrides {}}} {
    variable options
    set settings [dict merge $options $overrides]
    set cell [dict get $description cell]
    set vdd [dict get $corner vdd]
    set pg_pins {}
    foreach pg [dict get $description pg_pins] {
        dict set pg_pins [dict get $pg name] [::galeak::describe pin_voltage $pg $vdd]
    }
    set inputs [::galeak::states inputs $description]
    set instances {}
    set nodesets {}
    set steps {}
    set longest 0
    foreach group $groups {
        lassign $group instance states nodeset
        set longest [expr {max($longest, [llength $states])}]
        set first [dict get [lindex $states 0] inputs]
        set nodes {}
        foreach port [dict get $description ports] {
            set node [node_name $port $instance]
            lappend nodes $node
            if {[dict exists $pg_pins $port]} {
                lappend instances "[source_name $port $instance] $node 0 dc [dict get $pg_pins $port]"
            } elseif {$port in $inputs} {
                lappend instances "[source_name $port $instance] $node 0 dc [expr {[dict get $first $port] ? $vdd : 0}]"
            }
        }
        foreach body [::galeak::bodies ports $description] {
            lassign $body port pin
            set node [node_name $port $instance]
            lappend nodes $node
            lappend instances "[source_name $port $instance] $node 0 dc [dict get $pg_pins $pin]"
        }
        lappend instances "x$instance [join $nodes { }] $cell"
        dict for {node value} $nodeset {
            if {$node in [dict get $description ports]} {
                set name [node_name $node $instance]
            } else {
                set name x$instance.$node
            }
            lappend nodesets ".nodeset v($name)=[expr {$value ? $vdd : 0}]"
        }
    }
    for {set step 0} {$step < $longest} {incr step} {
        set prints {}
        foreach group $groups {
            lassign $group instance states
            if {$step >= [llength $states]} { continue }
            set state [lindex $states $step]
            foreach port $inputs {
                lappend steps "alter [source_name $port $instance] dc=[expr {[dict get $state inputs $port] ? $vdd : 0}]"
            }
            set vectors {}
            foreach port [dict get $description ports] {
                if {[dict exists $pg_pins $port] || $port in $inputs} {
                    lappend vectors "i([source_name $port $instance])"
                }
            }
            foreach body [::galeak::bodies ports $description] {
                lappend vectors "i([source_name [lindex $body 0] $instance])"
            }
            foreach output [dict keys [dict get $state outputs]] {
                lappend vectors "v([node_name $output $instance])"
            }
            lappend prints "echo \"galeak state $instance $step [dict get $state when]\"" "print [join $vectors { }]"
            foreach device [dict get $description devices] {
                lappend prints "print [join [lmap quantity [::galeak::terminals quantities] {
                    ::galeak::terminals vector $instance $device $quantity
                }] { }]"
            }
        }
        lappend steps op {*}$prints
    }
    if {[llength $nodesets] == 0} {
        set nodesets [list "* none"]
    }
    return [render $template [dict create \
        cell $cell corner [dict get $corner name] process [dict get $corner process] \
        model_file [dict get $models file] models [join [dict get $models lines] "\n"] \
        netlist $netlist temp [dict get $corner temp] \
        gmin [dict get $settings gmin] abstol [dict get $settings abstol] reltol [dict get $settings reltol] \
        vntol [dict get $settings vntol] \
        instances [join $instances "\n"] nodesets [join $nodesets "\n"] steps [join $steps "\n"]]]
}

package provide galeak::deck 0.1
