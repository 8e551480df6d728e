/* a library that holds cell_a and leaves out cell_b; values made up */
library ("corners_left") {
    leakage_power_unit : "1pW";
    voltage_map ("VPWR", 1.8);
    cell ("cell_a") {
        cell_leakage_power : 4.5;
        pg_pin ("VPWR") { voltage_name : "VPWR"; pg_type : "primary_power"; }
        leakage_power () { related_pg_pin : "VPWR"; when : "A&B"; value : 1.8; }
        leakage_power () { related_pg_pin : "VPWR"; when : "A&!B"; value : 3.6; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A&B"; value : 5.4; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A&!B"; value : 7.2; }
    }
}
