/* galeak's library for the cells of shipped_none.lib; values made up */
library ("measured_none") {
    leakage_power_unit : "1pW";
    voltage_map ("VPWR", 1.8);
    cell ("quiet") {
        cell_leakage_power : 0.125;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 0.1; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 0.15; }
    }
    cell ("grouped") {
        cell_leakage_power : 2.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 1.0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 2.0; }
    }
    cell ("grouped_zero") {
        cell_leakage_power : 2.25;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 0.5; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 4.0; }
    }
    cell ("silent") {
        cell_leakage_power : 1.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 1.0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 1.0; }
    }
    cell ("below_limit") {
        cell_leakage_power : 2.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 2.0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 2.0; }
    }
    cell ("past_limit") {
        cell_leakage_power : 2.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 2.0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 2.0; }
    }
    cell ("garbled") {
        cell_leakage_power : 2.0;
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 2.0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 2.0; }
    }
}
