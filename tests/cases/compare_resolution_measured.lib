/* galeak's library for the cells of compare_resolution_shipped.lib, each state under resolution written as 0; values made up */
library ("compare_resolution_measured") {
    leakage_power_unit : "1pW";
    voltage_map ("VPWR", 1.8);
    cell ("decap") {
        cell_leakage_power : 0;
        leakage_power () { related_pg_pin : "VPWR"; value : 0; }
    }
    cell ("decap_zero") {
        cell_leakage_power : 0;
        leakage_power () { related_pg_pin : "VPWR"; value : 0; }
    }
    cell ("decap_within") {
        cell_leakage_power : 0;
        leakage_power () { related_pg_pin : "VPWR"; value : 0; }
    }
    cell ("decap_loud") {
        cell_leakage_power : 0.5;
        leakage_power () { related_pg_pin : "VPWR"; value : 0.5; }
    }
    cell ("partial") {
        cell_leakage_power : 2.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 4.0; }
    }
    cell ("gate") {
        cell_leakage_power : 1.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 2.0; }
    }
    cell ("gate_zero") {
        cell_leakage_power : 1.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 2.0; }
    }
    cell ("gate_negative") {
        cell_leakage_power : 1.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 2.0; }
    }
}
