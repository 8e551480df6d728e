namespace eval ::galeak::describe {
    namespace export cell header pin_voltage
    namespace ensemble create
    variable pin_attributes {
        direction function three_state clock related_power_pin related_ground_pin
        power_down_function isolation_cell_data_pin isolation_cell_enable_pin
        level_shifter_data_pin input_signal_level
    }
    variable cell_attributes {is_isolation_cell always_on is_level_shifter level_shifter_type}
    variable cell_ranges {input_voltage_range output_voltage_range}
    variable header_attributes {
        technology delay_model time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit capacitive_load_unit default_operating_conditions
        nom_process nom_temperature nom_voltage
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }
}

# the kit header: library name, simple attributes, complex attributes and
# operating conditions, as they are written again
proc ::galeak::describe::header {library} {
    variable header_attributes
    set simple {}
    foreach name $header_attributes {
        set value [::galeak::liberty attribute $library $name {}]
        if {$value ne ""} {
            lappend simple $name $value
        }
    }
    set complex {}
    foreach name {technology capacitive_load_unit voltage_map} {
        foreach arguments [::galeak::liberty complex $library $name] {
            lappend complex [list $name $arguments]
        }
    }
    set conditions {}
    foreach group [::galeak::liberty groups $library operating_conditions] {
        lappend conditions [list [lindex $group 1 0] [::galeak::liberty attributes $group]]
    }
    foreach name {leakage_power_unit default_operating_conditions} {
        if {![dict exists $simple $name]} {
            throw [list GALEAK LIBERTY ATTRIBUTE $name] "library [lindex $library 1 0] has no $name"
        }
    }
    return [dict create name [lindex $library 1 0] simple $simple complex $complex \
        operating_conditions $conditions]
}

proc ::galeak::describe::cell {library cellName ports devices area} {
    variable pin_attributes
    variable cell_attributes
    variable cell_ranges
    set group [::galeak::liberty find_group $library cell $cellName]
    set voltages {}
    foreach arguments [::galeak::liberty complex $library voltage_map] {
        dict set voltages [lindex $arguments 0] [lindex $arguments 1]
    }
    set pg_pins {}
    foreach pg [::galeak::liberty groups $group pg_pin] {
        set name [lindex $pg 1 0]
        set pin [dict create name $name]
        foreach key {pg_type voltage_name related_bias_pin physical_connection} {
            set value [::galeak::liberty attribute $pg $key {}]
            if {$value ne ""} { dict set pin $key $value }
        }
        if {![dict exists $pin pg_type] || ![dict exists $pin voltage_name]} {
            throw [list GALEAK LIBERTY PGPIN $cellName $name] "$cellName pg_pin $name has no pg_type or voltage_name"
        }
        if {![dict exists $voltages [dict get $pin voltage_name]]} {
            throw [list GALEAK LIBERTY PGPIN $cellName $name] "$cellName pg_pin $name: voltage_map has no [dict get $pin voltage_name]"
        }
        dict set pin voltage [dict get $voltages [dict get $pin voltage_name]]
        lappend pg_pins $pin
    }
    set pins {}
    foreach pg [::galeak::liberty groups $group pin] {
        set pin [dict create name [lindex $pg 1 0]]
        foreach key $pin_attributes {
            set value [::galeak::liberty attribute $pg $key {}]
            if {$value ne ""} { dict set pin $key $value }
        }
        if {![dict exists $pin direction]} {
            throw [list GALEAK LIBERTY PIN $cellName [dict get $pin name]] "$cellName pin [dict get $pin name] has no direction"
        }
        lappend pins $pin
    }
    if {[llength [::galeak::liberty groups $group bus]] || [llength [::galeak::liberty groups $group bundle]]} {
        throw [list GALEAK LIBERTY UNSUPPORTED $cellName] "$cellName has a bus or bundle, which galeak does not read yet"
    }
    set attributes {}
    foreach key $cell_attributes {
        set value [::galeak::liberty attribute $group $key {}]
        if {$value ne ""} { dict set attributes $key $value }
    }
    set ranges {}
    foreach key $cell_ranges {
        foreach arguments [::galeak::liberty complex $group $key] {
            lappend ranges [list $key $arguments]
        }
    }
    set sequential {}
    foreach type {latch ff statetable ff_bank latch_bank} {
        foreach item [::galeak::liberty groups $group $type] {
            lappend sequential [dict create type $type names [lindex $item 1] \
                attributes [::galeak::liberty attributes $item]]
        }
    }
    # the netlist and the Liberty must name the same ports
    set named {}
    foreach pin [concat $pg_pins $pins] {
        lappend named [dict get $pin name]
    }
    foreach port $ports {
        if {$port ni $named} {
            throw [list GALEAK DESCRIBE PORTS $cellName] "$cellName: netlist port $port is not a pin or pg_pin of the Liberty"
        }
    }
    foreach name $named {
        if {$name ni $ports} {
            throw [list GALEAK DESCRIBE PORTS $cellName] "$cellName: Liberty pin $name is not a port of the netlist"
        }
    }
    return [dict create cell $cellName area $area ports $ports devices $devices \
        pg_pins $pg_pins pins $pins attributes $attributes ranges $ranges sequential $sequential \
        power [Power $cellName $pg_pins $devices]]
}

# Each power pin with the supplies charged to it: itself and the n-well
# whose related power pin it is. used is 1 where a device or a well sits on it.
proc ::galeak::describe::Power {cellName pg_pins devices} {
    set channels {}
    set bulks {}
    foreach device $devices {
        dict set channels [dict get $device drain] 1
        dict set channels [dict get $device source] 1
        dict set bulks [dict get $device bulk] 1
    }
    set power {}
    foreach pg $pg_pins {
        if {[dict get $pg pg_type] in {primary_power backup_power internal_power}} {
            set name [dict get $pg name]
            dict set power $name [dict create supplies [list $name] used [dict exists $channels $name]]
        }
    }
    foreach pg $pg_pins {
        if {[dict get $pg pg_type] ne "nwell"} { continue }
        set well [dict get $pg name]
        set owner {}
        foreach other $pg_pins {
            if {[dict exists $power [dict get $other name]]
                && [dict exists $other related_bias_pin] && [dict get $other related_bias_pin] eq $well} {
                lappend owner [dict get $other name]
            }
        }
        if {[llength $owner] != 1} {
            throw [list GALEAK DESCRIBE WELL $cellName $well] "$cellName: n-well $well is the related_bias_pin of [llength $owner] power pins, expected one"
        }
        set owner [lindex $owner 0]
        dict with power $owner {
            lappend supplies $well
            if {[dict exists $bulks $well] || [dict exists $channels $well]} { set used 1 }
        }
    }
    return $power
}

# the bias of a pg pin at a corner: supplies and the n-well at VDD, the
# rest at 0 V
proc ::galeak::describe::pin_voltage {pg vdd} {
    if {[dict get $pg pg_type] in {primary_power backup_power internal_power nwell}} {
        return $vdd
    }
    return 0
}

package provide galeak::describe 0.1
