namespace eval ::galeak::states {
    namespace export enumerate inputs outputs
    namespace ensemble create
}

proc ::galeak::states::inputs {description} {
    set names {}
    foreach pin [dict get $description pins] {
        if {[dict get $pin direction] eq "input"} {
            lappend names [dict get $pin name]
        } elseif {[dict get $pin direction] ni {output}} {
            throw [list GALEAK STATES UNSUPPORTED [dict get $description cell]] \
                "[dict get $description cell] pin [dict get $pin name] is [dict get $pin direction], which galeak does not handle yet"
        }
    }
    return $names
}

proc ::galeak::states::outputs {description} {
    set result {}
    foreach pin [dict get $description pins] {
        if {[dict get $pin direction] eq "output"} {
            if {![dict exists $pin function]} {
                throw [list GALEAK STATES FUNCTION [dict get $pin name]] \
                    "[dict get $description cell] output [dict get $pin name] has no function"
            }
            if {[dict exists $pin three_state]} {
                throw [list GALEAK STATES UNSUPPORTED [dict get $description cell]] \
                    "[dict get $description cell] output [dict get $pin name] is three-state, which galeak does not handle yet"
            }
            lappend result [dict get $pin name] [::galeak::logic parse [dict get $pin function]]
        }
    }
    return $result
}

# Every input combination; a latch adds its stored value where the enable
# holds it. Each state is a dict: when, inputs, stored (empty for a
# combinational cell), holding, outputs.
proc ::galeak::states::enumerate {description} {
    set cell [dict get $description cell]
    set inputs [inputs $description]
    set outputs [outputs $description]
    set sequential [dict get $description sequential]
    if {[llength $sequential] > 1 || ([llength $sequential] == 1 && [dict get [lindex $sequential 0] type] ne "latch")} {
        throw [list GALEAK STATES UNSUPPORTED $cell] "$cell: only a single latch group is handled yet"
    }
    set latch [lindex $sequential 0]
    if {$latch ne ""} {
        lassign [dict get $latch names] stored_name inverted_name
        set attributes [dict get $latch attributes]
        foreach key {clear preset clear_preset_var1 clear_preset_var2} {
            if {[dict exists $attributes $key]} {
                throw [list GALEAK STATES UNSUPPORTED $cell] "$cell: latch attribute $key is not handled yet"
            }
        }
        foreach key {enable data_in} {
            if {![dict exists $attributes $key]} {
                throw [list GALEAK STATES LATCH $cell] "$cell: latch group has no $key"
            }
        }
        set enable [::galeak::logic parse [dict get $attributes enable]]
        set data [::galeak::logic parse [dict get $attributes data_in]]
        lassign [ShowingOutput $cell $outputs $stored_name $inverted_name] shown shown_inverted
    }
    set states {}
    foreach values [::galeak::logic assignments $inputs] {
        if {$latch eq ""} {
            lappend states [State $outputs $inputs $values {} 0 {} 0]
            continue
        }
        if {[::galeak::logic evaluate $enable $values]} {
            set stored [::galeak::logic evaluate $data $values]
            lappend states [State $outputs $inputs $values [list $stored_name $inverted_name] $stored $shown $shown_inverted 0]
        } else {
            foreach stored {0 1} {
                lappend states [State $outputs $inputs $values [list $stored_name $inverted_name] $stored $shown $shown_inverted 1]
            }
        }
    }
    return $states
}

# the output whose function is the stored value or its inverse
proc ::galeak::states::ShowingOutput {cell outputs stored_name inverted_name} {
    foreach {name tree} $outputs {
        switch -- $tree [list var $stored_name] {
            return [list $name 0]
        } [list var $inverted_name] {
            return [list $name 1]
        } [list not [list var $stored_name]] {
            return [list $name 1]
        } [list not [list var $inverted_name]] {
            return [list $name 0]
        }
    }
    throw [list GALEAK STATES LATCH $cell] "$cell: no output shows the stored value $stored_name"
}

proc ::galeak::states::State {outputs inputs values names stored shown shown_inverted {holding 0}} {
    if {[llength $names] == 0} {
        set known $values
        set when [::galeak::logic format $inputs $values]
        set stored {}
    } else {
        set known [dict merge $values [dict create [lindex $names 0] $stored [lindex $names 1] [expr {!$stored}]]]
        set when [::galeak::logic format $inputs $values]
        # A transparent state leaves the stored value out: it equals the data
        # there, and a reader that multiplies pin probabilities would count it twice.
        if {$holding} {
            append when & [expr {($stored != $shown_inverted) ? $shown : "!$shown"}]
        }
    }
    set levels {}
    foreach {name tree} $outputs {
        dict set levels $name [::galeak::logic evaluate $tree $known]
    }
    return [dict create when $when inputs $values stored $stored holding $holding outputs $levels]
}

package provide galeak::states 0.1
