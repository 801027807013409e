library ("ugard_timing_test") {
    time_unit : "1ns";
    cell ("ug_latp_1") {
        area : 17.5168;
        pin ("D") {
            direction : "input";
            timing () {
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1201823, 0.2454590, 0.3470703", "0.3955566, 0.4252234, 0.4491422", "1.0552734, 0.8969824, 0.8128903");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.2");
                    values ("0.1649414, 0.3774414, 0.6843099", "0.4214355, 0.4135336, 0.5899740", "1.0215495, 0.4796875, 0.4886816");
                }
                related_pin : "GATE";
                timing_type : "setup_falling";
            }
            timing () {
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0765625, -0.1900391, -0.2559245", "-0.1746582, -0.2686523, -0.3290991", "-0.2008569, -0.2839844, -0.3478809");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1152995, -0.3253906, -0.6040039", "-0.0608398, -0.2531576, -0.5205404", "0.0404134, -0.1354492, -0.3856445");
                }
                related_pin : "GATE";
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pw_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1470378, 0.8333333, 2.5");
                }
            }
        }
    }
}
