library ("ugard__tt_025C_1v80") {
    define (ugard_process, library, string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    ugard_process : "tt";
    cell ("ug_fake_1") {
        area : 17.5168;
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
        }
    }
}
