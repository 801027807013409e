library ("case_ff_1v65") {
    voltage_unit : "1V";
    operating_conditions ("ff_100C_1v65") {
        voltage : 1.65;
    }
    voltage_map("VPWR", 1.65);
    voltage_map("VGND", 0.0);
    nom_voltage : 1.65;
    cell ("case_inv") {
        area : 1.0;
    }
}
