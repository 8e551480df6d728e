library ("nokit__ss_n40C_1v28") {
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    default_operating_conditions : "ss_n40C_1v28";
    operating_conditions ("ss_n40C_1v28") {
        voltage : 1.2800000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    cell ("nokit__inv_1") {
        area : 3.7536;
    }
}
