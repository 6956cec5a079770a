<!-- Written by fo16/bench/versus.py (make vs-hd) from the committed fo16 views, the kit's hd views and the runs named below; do not edit. -->
# fo16 beside sky130_fd_sc_hd

Each fo16 cell is set beside the hd cell of the same function with the nearest drive, from the committed Liberty of fo16 and the kit's hd Liberty at tt_025C_1v80 and ss_100C_1v60, at 0.1 ns input slew and 5 fF of load for each unit of drive (20 fF for a x4 cell). Each entry is fo16 / hd (ratio). A figure that hd's Liberty does not give is a dash: the kit gives no Liberty for its tap and fill cells, whose area comes from its LEF. Energy is fo16's per edge from VPWR, and hd's as its tables give it, whose split between the edges follows another convention, so the sum of the two is the figure to compare, and the only energy judged below. Leakage is the mean over the input states.

fo16_schmitt_2 has no hd cell of the same function, so it has no row.

### tt_025C_1v80

| fo16 cell | hd cell | area (um2) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | rise energy (fJ) | fall energy (fJ) | energy, both edges (fJ) | input (fF) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fo16_buf_16 | buf_16 | 27.526 / 27.526 (1.00) | 138.7 / 161.6 (0.86) | 164.9 / 181.2 (0.91) | 65.5 / 101.3 (0.65) | 48.0 / 61.8 (0.78) | 89.7 / 216.7 (0.41) | 119.2 / 3.2 (36.70) | 208.9 / 219.9 (0.95) | 9.54 / 13.64 (0.70) | 3.337 / 0.01268 (263.23) |
| fo16_buf_8 | buf_8 | 15.014 / 15.014 (1.00) | 142.6 / 139.9 (1.02) | 169.8 / 163.0 (1.04) | 65.9 / 76.4 (0.86) | 48.7 / 44.4 (1.10) | 46.1 / 107.6 (0.43) | 61.9 / 0.2 (382.75) | 107.9 / 107.8 (1.00) | 5.04 / 7.01 (0.72) | 1.646 / 0.00742 (221.87) |
| fo16_ebufn_8 | ebufn_8 | 25.024 / 26.275 (0.95) | 171.5 / 215.8 (0.79) | 155.2 / 206.1 (0.75) | 110.1 / 158.6 (0.69) | 70.0 / 70.1 (1.00) | 22.8 / 101.1 (0.23) | 45.4 / -30.7 (-1.48) | 68.1 / 70.4 (0.97) | 7.10 / 4.47 (1.59) | 1.822 / 0.006328 (287.88) |
| fo16_esddiode_2 | diode_2 | 10.010 / 2.502 (4.00) | - | - | - | - | - | - | - | 4.51 / 0.88 (5.14) | 9.568e-06 / 6.338e-06 (1.51) |
| fo16_fill_1 | fill_1 | 2.502 / 1.251 (2.00) | - | - | - | - | - | - | - | - | - |
| fo16_fill_4 | fill_4 | 10.010 / 5.005 (2.00) | - | - | - | - | - | - | - | - | - |
| fo16_inv_4 | inv_4 | 7.507 / 6.256 (1.20) | 84.0 / 96.4 (0.87) | 57.9 / 56.6 (1.02) | 66.9 / 68.1 (0.98) | 42.3 / 41.0 (1.03) | 23.8 / 57.2 (0.42) | -7.1 / -40.2 (0.18) | 16.7 / 17.0 (0.98) | 9.35 / 9.00 (1.04) | 0.6674 / 0.004463 (149.56) |
| fo16_tap_1 | tapvpwrvgnd_1 | 2.502 / 1.251 (2.00) | - | - | - | - | - | - | - | - | - |
| fo16_tie_1 | conb_1 | 7.507 / 3.754 (2.00) | - | - | - | - | - | - | - | - | -8.242e-18 / 0.00324 (-0.00) |

### ss_100C_1v60

| fo16 cell | hd cell | area (um2) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | rise energy (fJ) | fall energy (fJ) | energy, both edges (fJ) | input (fF) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fo16_buf_16 | buf_16 | 27.526 / 27.526 (1.00) | 180.4 / 255.9 (0.70) | 211.3 / 284.8 (0.74) | 82.5 / 150.5 (0.55) | 64.8 / 96.4 (0.67) | 73.5 / 177.3 (0.41) | 94.6 / 6.1 (15.44) | 168.2 / 183.4 (0.92) | 9.37 / 13.31 (0.70) | 15.73 / 22.1 (0.71) |
| fo16_buf_8 | buf_8 | 15.014 / 15.014 (1.00) | 186.7 / 229.0 (0.82) | 218.9 / 260.4 (0.84) | 83.8 / 120.6 (0.69) | 66.0 / 75.2 (0.88) | 37.8 / 88.3 (0.43) | 49.3 / 2.3 (21.25) | 87.1 / 90.6 (0.96) | 4.96 / 6.86 (0.72) | 7.8 / 12.21 (0.64) |
| fo16_ebufn_8 | ebufn_8 | 25.024 / 26.275 (0.95) | 233.8 / 356.5 (0.66) | 208.7 / 338.2 (0.62) | 139.4 / 249.3 (0.56) | 100.2 / 122.1 (0.82) | 19.1 / 81.2 (0.23) | 36.1 / -24.6 (-1.47) | 55.2 / 56.6 (0.98) | 7.00 / 4.51 (1.55) | 9.004 / 9.44 (0.95) |
| fo16_esddiode_2 | diode_2 | 10.010 / 2.502 (4.00) | - | - | - | - | - | - | - | 5.13 / 0.98 (5.23) | 0.03017 / 0.001443 (20.91) |
| fo16_fill_1 | fill_1 | 2.502 / 1.251 (2.00) | - | - | - | - | - | - | - | - | - |
| fo16_fill_4 | fill_4 | 10.010 / 5.005 (2.00) | - | - | - | - | - | - | - | - | - |
| fo16_inv_4 | inv_4 | 7.507 / 6.256 (1.20) | 97.9 / 130.3 (0.75) | 76.9 / 90.9 (0.85) | 78.1 / 101.0 (0.77) | 50.4 / 56.0 (0.90) | 19.1 / 46.8 (0.41) | -5.2 / -31.6 (0.16) | 13.9 / 15.2 (0.92) | 9.19 / 8.97 (1.02) | 3.146 / 6.1 (0.52) |
| fo16_tap_1 | tapvpwrvgnd_1 | 2.502 / 1.251 (2.00) | - | - | - | - | - | - | - | - | - |
| fo16_tie_1 | conb_1 | 7.507 / 3.754 (2.00) | - | - | - | - | - | - | - | - | -2.673e-17 / 0.003033 (-0.00) |

## Where fo16 is behind

At tt_025C_1v80, fo16's area is 5% or more above hd's in fo16_esddiode_2 (4.00), fo16_fill_1 (2.00), fo16_fill_4 (2.00), fo16_inv_4 (1.20), fo16_tap_1 (2.00), fo16_tie_1 (2.00).
At tt_025C_1v80, fo16's fall slew is 5% or more above hd's in fo16_buf_8 (1.10).
At tt_025C_1v80, fo16's input is 5% or more above hd's in fo16_ebufn_8 (1.59), fo16_esddiode_2 (5.14).
At tt_025C_1v80, fo16's leakage is 5% or more above hd's in fo16_buf_16 (263.23), fo16_buf_8 (221.87), fo16_ebufn_8 (287.88), fo16_esddiode_2 (1.51), fo16_inv_4 (149.56).
At ss_100C_1v60, fo16's area is 5% or more above hd's in fo16_esddiode_2 (4.00), fo16_fill_1 (2.00), fo16_fill_4 (2.00), fo16_inv_4 (1.20), fo16_tap_1 (2.00), fo16_tie_1 (2.00).
At ss_100C_1v60, fo16's input is 5% or more above hd's in fo16_ebufn_8 (1.55), fo16_esddiode_2 (5.23).
At ss_100C_1v60, fo16's leakage is 5% or more above hd's in fo16_esddiode_2 (20.91).

The tie, tap, diode and fill cells are twice hd's area or more because the fo16 row is 16 tracks (5.44 um) where hd's is 9 (2.72 um), and these cells are as wide as hd's or wider. fo16's pfets are regular-Vt where hd's are high-Vt, which makes fo16's rising edges faster and its leakage higher. fo16_buf_8's first stage is one finger against the kit's three, and fo16_esddiode_2's junctions are 2 um2 each against diode_2's 0.43 um2, so DIODE loads its net about five times as much. fo16_inv_4 takes three sites of the taller row, 7.507 um2, where hd's inv_4 is five of its own, 6.256 um2. fo16_ebufn_8's A drives the NAND and NOR that steer its output stage directly, 4.4 um of gate width, which makes its input larger than hd's.

## Pin access

Track crossings on which a router can land each signal pin, counted by `foqa pins` on both libraries.

| fo16 cell | pins | hd cell | pins |
|---|---|---|---|
| fo16_buf_16 | A 2, X 6 | buf_16 | A 5, X 26 |
| fo16_buf_8 | A 2, X 7 | buf_8 | A 3, X 6 |
| fo16_ebufn_8 | A 2, TE_B 2, Z 8 | ebufn_8 | A 2, TE_B 2, Z 17 |
| fo16_esddiode_2 | DIODE 24 | diode_2 | DIODE 12 |
| fo16_fill_1 | none | fill_1 | none |
| fo16_fill_4 | none | fill_4 | none |
| fo16_inv_4 | A 2, Y 12 | inv_4 | A 4, Y 9 |
| fo16_tap_1 | none | tapvpwrvgnd_1 | none |
| fo16_tie_1 | HI 6, LO 4 | conb_1 | HI 4, LO 4 |

## hd's Liberty beside a simulation of its own

`python -m fo16.bench.kit_sim` simulates sky130_fd_sc_hd__inv_4 again on the netlist that `signoff extract` writes from the kit's GDS, with the kit's models at tt, at 0.1 ns and 20 fF, and sets each figure beside the kit's tt Liberty. Delays and slews must agree within 5% or 2 ps, as signoff's arcs check holds fo16's, and energy, capacitance and leakage within a factor of 1.35.

| figure | ngspice | hd Liberty | ratio | agrees |
|---|---|---|---|---|
| cell_rise | 0.097059 | 0.096429 | 1.007 | yes |
| cell_fall | 0.056912 | 0.0566 | 1.006 | yes |
| rise_transition | 0.066402 | 0.068063 | 0.976 | yes |
| fall_transition | 0.039521 | 0.041013 | 0.964 | yes |
| energy | 0.018023 | 0.016961 | 1.063 | yes |
| capacitance | 0.0095918 | 0.009004 | 1.065 | yes |
| leakage A | 0.01084 | 0.0074091 | 1.463 | no |
| leakage !A | 0.00082948 | 0.0015164 | 0.547 | no |

The simulation differs from hd's Liberty beyond those bounds in leakage A, leakage !A. It is reported as found, and nothing was adjusted to meet it.
