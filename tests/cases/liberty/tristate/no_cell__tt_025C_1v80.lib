/* no ebufn cell at all */
library ("no_cell") {
    cell ("fo16_inv_4") {
        area : 7.5;
        pin ("A") { direction : "input"; capacitance : 0.009; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
}
