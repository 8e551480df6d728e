/* a small library in the kit's form, for the reader's tests */
library ("small") {
    technology ("cmos");
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    cell ("inverter") {
        area : 3.75;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("scalar") {
                    values ("0.1, \
                             0.2");
                }
            }
        }
    }
    cell ("buffer") {
        area : 5.0;
        pin ("A") { direction : input; }
        pin ("X") { direction : output; function : "A"; }
    }
}
