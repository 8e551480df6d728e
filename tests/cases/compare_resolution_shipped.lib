/* a kit Liberty for the comparison tests of states under resolution; 0.00324 nW is the kit's cell_leakage_power of decapkapwr_3 at tt to three digits, the other values are made up */
library ("compare_resolution_shipped") {
    leakage_power_unit : "1nW";
    voltage_map ("VPWR", 1.8);
    cell ("decap") {
        cell_leakage_power : 0.00324;
    }
    cell ("decap_zero") {
        cell_leakage_power : 0.0;
    }
    cell ("decap_within") {
        cell_leakage_power : 0.000001;
    }
    cell ("decap_loud") {
        cell_leakage_power : 0.00324;
    }
    cell ("partial") {
        cell_leakage_power : 0.002;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("gate") {
        cell_leakage_power : 0.002;
        leakage_power () { when : "A"; value : 0.00324; }
        leakage_power () { when : "!A"; value : 0.003; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("gate_zero") {
        cell_leakage_power : 0.001;
        leakage_power () { when : "A"; value : 0.0; }
        leakage_power () { when : "!A"; value : 0.002; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell ("gate_negative") {
        cell_leakage_power : 0.0005;
        leakage_power () { when : "A"; value : -0.001; }
        leakage_power () { when : "!A"; value : 0.002; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
}
