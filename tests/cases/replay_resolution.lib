/* The header of samples/sky130_fd_sc_hd__ss_n40C_1v44_galeak.lib with lpflow_decapkapwr_3 and lpflow_clkinvkapwr_16, for the replay's resolution rule. The decap is written as the writer writes a cell with no input and a state under resolution: groups with no when and value 0. The values of clkinvkapwr_16 are its job's measured currents at ss_n40C_1v44, the job run with a body source per device, times the pin voltage in nW to 6 digits, and a current under 1e-15 A is written as 0, as the writer writes them. */
library ("sky130_fd_sc_hd__ss_n40C_1v44_galeak") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.4400000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    capacitive_load_unit (1.0000000000, "pf");
    voltage_map ("KAPWR", 1.4400000000);
    voltage_map ("LOWLVPWR", 1.4400000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.4400000000);
    voltage_map ("VPWR", 1.4400000000);
    voltage_map ("VPWRIN", 1.4400000000);
    operating_conditions ("ss_n40C_1v44") {
        voltage : 1.4400000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n40C_1v44";
    cell ("sky130_fd_sc_hd__lpflow_decapkapwr_3") {
        area : 3.753600;
        cell_leakage_power : 0;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        leakage_power () {
            related_pg_pin : "KAPWR";
            value : 0;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0;
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_16") {
        area : 30.028800;
        always_on : "true";
        cell_leakage_power : 0.00134301;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        leakage_power () {
            related_pg_pin : "KAPWR";
            when : "!A";
            value : 0.000230437;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A";
            value : 0;
        }
        leakage_power () {
            related_pg_pin : "KAPWR";
            when : "A";
            value : 0;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A";
            value : 0.00245557;
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
        }
    }
}
