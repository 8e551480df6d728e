/* cells whose quoted strings hold braces, for the reader's group-end scan */
library ("brace_in_string") {
    leakage_power_unit : "1nW";
    voltage_map("VPWR", 1.8000000000);
    cell ("closing") {
        comment : "a } inside a string";
        area : 1.25;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("opening") {
        comment : "a { inside a string";
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("after") {
        area : 3.75;
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
