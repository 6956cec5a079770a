/* Z is a plain output here, with no three_state */
library ("not_three_state") {
    cell ("fo16_ebufn_8") {
        area : 30.0;
        pin ("A") { direction : "input"; capacitance : 0.009; }
        pin ("TE_B") { direction : "input"; capacitance : 0.008; }
        pin ("Z") { direction : "output"; function : "A"; capacitance : 0.003; }
    }
}
