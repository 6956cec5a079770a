/* one buffer for the comparison's tests. At 0.1 ns and 10 fF, fo16_buf_2's point, each table is read at its
   middle row and column; at 15 fF, halfway between the middle column and the last */
library ("cases") {
    cell ("fo16_buf_2") {
        area : 2.0;
        cell_leakage_power : 1.5;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("t_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.005, 0.01, 0.02");
                    values ("0.0, 0.0, 0.0", "0.010, 0.020, 0.040", "0.0, 0.0, 0.0");
                }
                fall_power ("t_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.005, 0.01, 0.02");
                    values ("0.0, 0.0, 0.0", "0.001, 0.002, 0.004", "0.0, 0.0, 0.0");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("t_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.005, 0.01, 0.02");
                    values ("0.0, 0.0, 0.0", "0.05, 0.10, 0.20", "0.0, 0.0, 0.0");
                }
                cell_fall ("t_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.005, 0.01, 0.02");
                    values ("0.0, 0.0, 0.0", "0.04, 0.08, 0.12", "0.0, 0.0, 0.0");
                }
                rise_transition ("t_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.005, 0.01, 0.02");
                    values ("0.0, 0.0, 0.0", "0.03, 0.06, 0.12", "0.0, 0.0, 0.0");
                }
                fall_transition ("t_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.005, 0.01, 0.02");
                    values ("0.0, 0.0, 0.0", "0.02, 0.04, 0.08", "0.0, 0.0, 0.0");
                }
            }
        }
    }
}
