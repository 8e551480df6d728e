/* a cell whose string is never closed, for the reader's group-end scan */
library (open_string) {
    leakage_power_unit : 1nW;
    cell (open) {
        comment : "a string that is never closed;
        area : 1.25;
    }
}
