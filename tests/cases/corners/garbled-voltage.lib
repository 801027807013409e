library ("case_garbled") {
    voltage_unit : "1V";
    voltage_map("VPWR", 1.6O);
    voltage_map("VGND", 0.0);
    nom_voltage : 1.60;
    cell ("case_inv") {
        area : 1.0;
    }
}
