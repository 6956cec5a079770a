/* two cells for the Verilog writer's tests */
library ("cases") {
    time_unit : "1ns";
    cell ("buf_case") {
        area : 1.0;
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | C";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, 0.03", \
                            "0.04, 0.123, 0.06", \
                            "0.07, 0.08, 0.09");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, 0.03", \
                            "0.04, 0.045, 0.06", \
                            "0.07, 0.08, 0.09");
                }
            }
        }
        pin ("B") { direction : "input"; }
        pin ("C") { direction : "input"; }
    }
    cell ("tie_case") {
        area : 1.0;
        pin ("HI") { direction : "output";  }
    }
}
