library ("garbled") {
    leakage_power_unit : "1nW";
    cell ("inverter") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
