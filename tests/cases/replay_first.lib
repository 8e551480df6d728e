/* A cut of samples/sky130_fd_sc_hd__tt_025C_1v80_galeak.lib, its header and the six cells of cells/first.txt, for the replay tests. */
library ("sky130_fd_sc_hd__tt_025C_1v80_galeak") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    capacitive_load_unit (1.0000000000, "pf");
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.256000;
        is_isolation_cell : "true";
        cell_leakage_power : 0.00358666;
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
            related_pg_pin : "VPWR";
            when : "!A&!SLEEP";
            value : 0.00279696;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&SLEEP";
            value : 0.0027952;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!SLEEP";
            value : 0.00451325;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&SLEEP";
            value : 0.00424122;
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        area : 23.772800;
        is_isolation_cell : "true";
        cell_leakage_power : 0.015071;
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
            related_pg_pin : "VPWR";
            when : "!A&!SLEEP";
            value : 0.00181514;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&SLEEP";
            value : 0.022226;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!SLEEP";
            value : 0.00899701;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&SLEEP";
            value : 0.0272457;
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.507200;
        is_isolation_cell : "true";
        cell_leakage_power : 0.00625636;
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
            related_pg_pin : "VPWR";
            when : "!A&!SLEEP";
            value : 0.00289102;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&SLEEP";
            value : 0.00683406;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!SLEEP";
            value : 0.00843365;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&SLEEP";
            value : 0.00686672;
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(!SLEEP&A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1n_1") {
        area : 7.507200;
        is_isolation_cell : "true";
        cell_leakage_power : 0.00503808;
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
            related_pg_pin : "VPWR";
            when : "!A&!SLEEP_B";
            value : 0.00436389;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&SLEEP_B";
            value : 0.0069391;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!SLEEP_B";
            value : 0.00436336;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&SLEEP_B";
            value : 0.00448597;
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP_B") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (!SLEEP_B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.763200;
        is_isolation_cell : "true";
        cell_leakage_power : 0.00779772;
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
            related_pg_pin : "VPWR";
            when : "!D&!SLEEP_B&!Q";
            value : 0.00824471;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!D&!SLEEP_B&Q";
            value : 0.00735227;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!D&SLEEP_B";
            value : 0.00823142;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "D&!SLEEP_B&!Q";
            value : 0.0082937;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "D&!SLEEP_B&Q";
            value : 0.00735175;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "D&SLEEP_B";
            value : 0.00731244;
        }
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
        }
        pin ("SLEEP_B") {
            direction : "input";
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.758400;
        always_on : "true";
        cell_leakage_power : 0.00831848;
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
            value : 0.00028954;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A";
            value : 0;
        }
        leakage_power () {
            related_pg_pin : "KAPWR";
            when : "A";
            value : 4.9365e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A";
            value : 0.0162981;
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
