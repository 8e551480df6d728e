/* a cell whose comment opens with a slash after its star and holds a brace */
library ("comment_slash") {
    leakage_power_unit : "1nW";
    voltage_map("VPWR", 1.8000000000);
    cell ("commented") {
        /*/ } */
        area : 1.25;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("after") {
        area : 3.75;
    }
}
