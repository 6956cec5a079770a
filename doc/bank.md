# The bank

The bank is the block that shows every fo16 cell routing in a real design. It holds eight pad lanes. Each lane has an output path, where fo16_inv_4 and fo16_buf_8 drive a fo16_ebufn_8 onto the lane's pad output, and an input path, where fo16_schmitt_2 cleans the pad's input and fo16_inv_4 drives it into the core. One fo16_buf_16 fans the shared output enable out to the eight fo16_ebufn_8 cells, and one fo16_tie_1 drives the bank's two identification outputs. Each of the sixteen pad-side ports (pad_out and pad_in) has its own fo16_esddiode_2 in its lane (out_esd_0 on pad_out[0], in_esd_0 on pad_in[0], and so on), which clamps the port to the rails. The netlist is structural Verilog (`block/bank.v`) with every instance by name, 58 in all.

## Ports

| port | direction | function |
|---|---|---|
| data_out[7:0] | input | data from the core to the pads |
| oe_n | input | output enable, low to drive the pads |
| pad_out[7:0] | output | !data_out while oe_n is low, else high impedance |
| pad_in[7:0] | input | data from the pads |
| data_in[7:0] | output | !pad_in, with the Schmitt trigger's hysteresis, to the core |
| id_hi | output | 1 |
| id_lo | output | 0 |

## Constraints

There is no clock. `block/bank.sdc` sets a virtual clock of 10 ns so that the port delays have a reference, with zero input and output delays and 0.1 ns slews on the inputs. Each pad output carries 0.1 pF: the input of the kit's sky130_fd_io__top_gpiov2 at about 25 fF on OE_N, and the wire along the ring. The core-side outputs carry 5 fF. A path's delay is then its arrival time at the output port.

## Place and route

`make block` runs OpenROAD-flow-scripts (`$FLOW_HOME`) with `block/config.mk` in `build/block/flow`, and copies `6_final.odb`, `6_final.gds` and `6_final.spef` to `build/block`, where signoff's routed check reads them. It must follow `make`, because it reads the built LEF, Liberty and GDS of the library.

The flow is told to keep the netlist exactly as written:

| setting | why |
|---|---|
| SYNTH_NETLIST_FILES = block/bank.v | no synthesis, so Yosys removes nothing |
| `set_dont_touch` on every instance, in PRE_FLOORPLAN_TCL | the floorplan's repair_timing is the first resizer step |
| GPL_TIMING_DRIVEN = 0 | timing-driven placement starts with remove_buffers, which would take out every X = A cell |
| DONT_BUFFER_PORTS = 1 | no buffers at the ports |
| SKIP_REPAIR_TIE_FANOUT = 1 | fo16_tie_1 stays the one tie cell |
| OR_SEED = 1 | the detailed router's seed. Placement takes no seed; two runs, on 4 and on 2 threads, gave the same report |
| SKIP_ANTENNA_REPAIR = 1 and SKIP_ANTENNA_REPAIR_POST_DRT = 1, in the platform | repair_antennas takes any CORE ANTENNACELL as its diode, so it would add fo16_esddiode_2 cells that the netlist does not hold |

OpenROAD's global_connect skips an instance marked dont_touch, so `block/dont_touch.tcl` joins the supply pins first and marks the instances after. The diodes are marked with the rest. The taps and fills that come later are joined by the PDN step. With antenna repair off, the check_antennas that the flow runs after detailed routing is the only antenna check. `make bank-report` gives its counts of nets and pins over the rule, which were zero in the run of `reports/bank.md`. Nothing fails the build on a violation, so the report is where one shows.

`make block` ends with `python -m fo16.block.instances`, which reads the instance list of `6_final.odb` through OpenROAD and compares it with the netlist. Any instance that is dropped, changed to another cell or added fails the build. The one exception is an added instance of fo16_tap_1, fo16_fill_1 or fo16_fill_4, which are the taps and fills that the flow places. An instance of the netlist is held to its own cell whatever that cell is, so a diode of the netlist that turns into a fill fails as well. `tests/test_block.py` applies `tests/faults/bank_dropped_instance.patch` to a copy of the netlist, and removes one diode from another copy, and requires the comparison to fail on each.

## The platform

`block/platform/fo16` is the flow's platform for the fo16 row. The kit's technology LEF, its layer map and the layer RC are those of the flow's sky130hd platform, named by their path under `$FLOW_HOME` and not copied. The cells' LEF, Liberty (tt) and GDS come from `build/fo16`.

| item | setting |
|---|---|
| site | fo16site, 0.46 x 5.44 um |
| tracks | met1 horizontal at 0.34 um from 0.17 um; li1, met2 vertical at 0.46 um from 0.23 um; met3 to met5 as the kit's technology LEF gives them |
| power | met1 followpins 0.96 um wide on the cells' rails, met4 straps 1.6 um wide at 13.8 um, met5 straps 1.6 um wide at 13.6 um |
| taps | fo16_tap_1 at both ends of every row and in a checkerboard of 14 um between, so taps stand at most 28 um apart along a row |
| fill | fo16_fill_4, then fo16_fill_1 in the gaps that remain, so fo16_tap_1 stands only where the tap rule puts it |
| placement density | 0.65 |
| pins | met2 and met3 |

The die is 46.00 by 54.40 um and the core 80 sites by 8 rows, both on the routing grid. The core's origin is a whole number of sites and rows from the die's, so that every cell's tracks line up with the flow's.

The figures of the last run are in `reports/bank.md`, written by `make bank-report` from OpenROAD's and OpenSTA's own output. The enable was the bank's slowest path while fo16_buf_8 drove it, so the report also times it with fo16_buf_8 put back in oe_buf's place (OpenSTA's replace_cell) on the same route and parasitics. In the run of the report, fo16_buf_16 takes the enable from 0.507 to 0.473 ns at tt and from 0.677 to 0.627 ns at ss. The last route with fo16_buf_8 on the enable gave 0.506 and 0.676 ns. signoff's routed check judges the GDS with Magic's and KLayout's DRC and with LVS against the database's netlist.
