library ("case_nom_disagrees") {
    voltage_unit : "1V";
    voltage_map("VPWR", 1.60);
    voltage_map("VGND", 0.0);
    nom_voltage : 1.80;
    cell ("case_inv") {
        area : 1.0;
    }
}
