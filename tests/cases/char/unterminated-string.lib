/* Tables with unequal values along both indexes, each given in both orders. */
library ("tables") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("ug_table_1") {
        pin ("A") {
            direction : "input";
            timing () {
                related_pin : "A";
                rise_constraint ("pw_3") {
                    index_1 ("0.1, 0.5, 1.5");
                    values ("0.2, 0.8, 2.5");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "A;
            timing () {
                /* index_1 is the transition, index_2 the load */
                cell_rise ("del_2x3") {
                    index_1 ("0.1, 0.2");
                    index_2 ("1, 2, 4");
                    values ("10, 20, 40", \
                            "11, 21, 41");
                }
                /* the same surface with the indexes swapped */
                cell_fall ("del_3x2") {
                    index_1 ("1, 2, 4");
                    index_2 ("0.1, 0.2");
                    values ("10, 11", \
                            "20, 21", \
                            "40, 41");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
