/* a written library in galeak's form for the findings and comparison tests; the values are made up */
library ("findings") {
    leakage_power_unit : "1pW";
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    cell ("two_pins") {
        pg_pin ("KAPWR") { pg_type : "primary_power"; voltage_name : "KAPWR"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        leakage_power () { related_pg_pin : "KAPWR"; when : "A&!B"; value : 1.5; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!B&A"; value : 2.0; }
        leakage_power () { related_pg_pin : "KAPWR"; when : "!A"; value : 0.25; }
        leakage_power () { related_pg_pin : "VPWR"; when : "!A"; value : 4.0; }
        leakage_power () { related_pg_pin : "KAPWR"; when : "A&B"; value : 0.5; }
        leakage_power () { related_pg_pin : "VPWR"; when : "B&A"; value : 0.75; }
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!(A&B)"; }
    }
    cell ("twice") {
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 1.0; }
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : 2.0; }
        pin ("A") { direction : "input"; }
    }
    cell ("no_when") {
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        leakage_power () { related_pg_pin : "VPWR"; value : 1.0; }
        pin ("A") { direction : "input"; }
    }
    cell ("garbled_value") {
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        leakage_power () { related_pg_pin : "VPWR"; when : "A"; value : "abc"; }
        pin ("A") { direction : "input"; }
    }
}
