library ("case_stop") {
    voltage_map("VPWR", 1.80);
    nom_voltage : 1.80;
    cell ("case_inv") {
        area : 1.0;
    }
    this line is not read: the header ends at the first cell group
    nom_voltage : 9.99;
}
