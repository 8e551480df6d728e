/* a kit Liberty for the comparison tests in which some cells have no leakage_power group; values made up */
library ("shipped_none") {
    leakage_power_unit : "1nW";
    voltage_map ("VPWR", 1.8);
    cell ("quiet") {
        cell_leakage_power : 0.0000000000;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("grouped") {
        cell_leakage_power : 0.002;
        leakage_power () { when : "A"; value : 0.001; }
        leakage_power () { when : "!A"; value : 0.003; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("grouped_zero") {
        cell_leakage_power : 0.0;
        leakage_power () { when : "A"; value : 0.0; }
        leakage_power () { when : "!A"; value : 0.004; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("silent") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("below_limit") {
        cell_leakage_power : 0.00209;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("past_limit") {
        cell_leakage_power : 0.00211;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("garbled") {
        cell_leakage_power : zero;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
}
