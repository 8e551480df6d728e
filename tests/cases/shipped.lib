/* a shipped library in the kit's form for the comparison tests: no related_pg_pin, values made up */
library ("shipped") {
    leakage_power_unit : "1pW";
    voltage_map ("VPWR", 1.8);
    cell ("two_pins") {
        leakage_power () { when : "!B&A"; value : 3.5; }
        leakage_power () { when : "!A"; value : 4.0; }
        leakage_power () { when : "A"; value : 1.0; }
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!(A&B)"; }
    }
}
