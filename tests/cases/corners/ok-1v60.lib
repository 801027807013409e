library ("case_ss_1v60") {
    voltage_unit : "1V";
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60;
        process : 1.0;
        temperature : 100.0;
    }
    /* Supply map */
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.60);
    nom_voltage : 1.60;
    cell ("case_inv") {
        area : 1.0;
    }
}
