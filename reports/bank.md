<!-- Written by fo16/block/report.py from the routed bank; do not edit. -->
# fo16 bank, routed

Made by `make block bank-report` after `make`. The figures are OpenROAD's reading of `build/block/6_final.odb`, the detailed router's wire length, the antenna check after routing, and OpenSTA's worst path from each input port with the parasitics that the flow extracted (`6_final.spef`, the same at both corners) and the constraints of `block/bank.sdc`.

| figure | value |
|---|---|
| die | 46.00 x 54.40 um, 2502.4 um2 |
| core | 36.80 x 43.52 um, 1601.5 um2 |
| netlist cells | 58, 875.8 um2, 54.7% of the core |
| taps | 26 fo16_tap_1, at most 27.14 um apart along a row |
| fills | 49 fo16_fill_4, 68 fo16_fill_1 |
| wire length | 555 um |
| antenna violations | 0 nets, 0 pins |

| cell | count |
|---|---|
| fo16_buf_16 | 1 |
| fo16_buf_8 | 8 |
| fo16_ebufn_8 | 8 |
| fo16_esddiode_2 | 16 |
| fo16_fill_1 | 68 |
| fo16_fill_4 | 49 |
| fo16_inv_4 | 16 |
| fo16_schmitt_2 | 8 |
| fo16_tap_1 | 26 |
| fo16_tie_1 | 1 |

| input | worst path to | tt (ns) | ss (ns) |
|---|---|---|---|
| data_out[0] | pad_out[0] | 0.406 | 0.542 |
| data_out[1] | pad_out[1] | 0.405 | 0.540 |
| data_out[2] | pad_out[2] | 0.403 | 0.538 |
| data_out[3] | pad_out[3] | 0.404 | 0.539 |
| data_out[4] | pad_out[4] | 0.405 | 0.540 |
| data_out[5] | pad_out[5] | 0.404 | 0.540 |
| data_out[6] | pad_out[6] | 0.403 | 0.538 |
| data_out[7] | pad_out[7] | 0.404 | 0.539 |
| oe_n | pad_out[5] | 0.473 | 0.627 |
| pad_in[0] | data_in[0] | 0.290 | 0.384 |
| pad_in[1] | data_in[1] | 0.287 | 0.379 |
| pad_in[2] | data_in[2] | 0.286 | 0.379 |
| pad_in[3] | data_in[3] | 0.287 | 0.380 |
| pad_in[4] | data_in[4] | 0.289 | 0.382 |
| pad_in[5] | data_in[5] | 0.290 | 0.384 |
| pad_in[6] | data_in[6] | 0.286 | 0.379 |
| pad_in[7] | data_in[7] | 0.287 | 0.379 |

oe_buf, which drives the shared enable, is fo16_buf_16. The script then puts fo16_buf_8 in its place, on the same route and parasitics, and times the enable again:

| driver of the enable | worst path from oe_n | tt (ns) | ss (ns) |
|---|---|---|---|
| fo16_buf_16 | pad_out[5] | 0.473 | 0.627 |
| fo16_buf_8 | pad_out[5] | 0.507 | 0.677 |
