library ("case_no_map") {
    voltage_unit : "1V";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
    }
    voltage_map("VGND", 0.0);
    nom_voltage : 1.80;
    cell ("case_inv") {
        area : 1.0;
    }
}
