library ("case_no_nom") {
    voltage_unit : "1V";
    voltage_map("VPWR", 1.80);
    voltage_map("VGND", 0.0);
    nom_temperature : 25.0;
    cell ("case_inv") {
        area : 1.0;
    }
}
