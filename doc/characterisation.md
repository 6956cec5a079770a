# Characterisation

fo16's Liberty comes from our own ngspice runs on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's combined models (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and the corner). The netlists carry the resistance of poly, li1, metal and contacts as well as capacitance, because `signoff/fo16.toml` sets `parasitics = "rc"` for the library. signoff simulates the same netlists again in its arcs check, so the tables are only as good as their agreement there: within 5% or 2 ps for delay and slew.

```
make lib        # build/fo16/lib/fo16__tt_025C_1v80.lib and fo16__ss_100C_1v60.lib
make lib-ff     # build/fo16/lib/fo16__ff_n40C_1v95.lib, outside CI
make verilog    # build/fo16/verilog/CELL.v and fo16.v, from the tt Liberty
make views      # copies lef/, lib/, verilog/ and cdl/ into the committed folders
```

The characteriser is `fo16/char` (`python -m fo16.char --corner tt_025C_1v80 --corner ss_100C_1v60 --jobs 2`). A corner is named as the kit names its Liberty files, and the name gives the process, temperature and supply. Each Liberty is read back before it is written, and its name, operating conditions, voltage and temperature must be those of its corner. Each cell's ports, directions and Liberty functions come from `fo16/schematics/cells.py`.

## Conventions

The units and thresholds are those of the kit's hd library, and ngspice runs as the kit sets it up.

| item | value |
|---|---|
| units | 1 ns, 1 pF, 1 V, 1 nW leakage, internal energy in pJ |
| delay | 50% of the supply, input to output |
| slew | 20% to 80%, slew_derate_from_library 1.0 |
| input | a straight ramp whose 20% to 80% time is the slew |
| slews | 7, geometric from 0.01 to 1.5 ns |
| loads | 7, geometric from 0.5 fF to the load at which the slower output edge reaches 1.5 ns of slew at 0.01 ns input slew |
| pin capacitance | charge over swing at 0.01 ns and 0.5 fF, per input edge; `capacitance` is their mean |
| internal energy | per output edge, the energy drawn from VPWR over the edge's window, less the standing power over the window and, on a rising output, the load's CV2 |
| leakage | DC operating point of each input state at gmin 1e-15, the supply times the current that returns through the sources at 0 V; `cell_leakage_power` is their mean |
| ngspice start-up | the kit's start-up file (`libs.tech/ngspice/spinit`), written as `.spiceinit` beside every deck: `set ngbehavior=hsa` and `set ng_nomodcheck` |

Without the hsa mode the kit's models give other currents, most at ff in fo16_schmitt_2's small devices. The deck of `tests/test_corners.py` gives its rising delay at ff, 0.01 ns and 341 fF as 1037.5 ps with the start-up file and 1090.9 ps without it.

Energy is counted where it is drawn, from VPWR, because VGND at 0 V delivers none. A rising output takes its load's charge from VPWR, so the load's CV2 comes off the rising edge and the falling edge keeps only the cell's own energy. The input's charge is not internal energy, but the part of it that returns through VPWR (through the p devices' gate overlap, or the 2 fF of the inverting test case below) is drawn while the input falls and given back while it rises. It shows on each edge with opposite signs and cancels over a cycle.

This is also how signoff's arcs check counts, as far as its decks and report show: each input edge is a transient of its own, the currents of VPWR, VPB, VGND and VNB are written out (`build/signoff/fo16/models/CELL/CORNER/arcs*.sp`), and the report gives what "the supplies give beyond leakage and the load's CV2". It compares only the sum of rise_power and fall_power, so the split per edge is held by our own tests below. The kit's hd tables split the energy in yet another way (their fall_power goes negative at heavy loads), so fo16 and hd are compared by the sum.

## Runs

There is one ngspice process per table (an arc at a corner), because loading the kit's models takes about 8 s. Inside it, a `.control` loop steps the slew and load with `alter`. Each transient runs one input rise and one fall, so a process gives both edges of the arc. Each ngspice run has `set num_threads=1`, and `--jobs` runs them side by side. A static run per cell and corner gives the leakage and checks that every output sits within 10% of the rail that its function gives.

The load axis is found first, in the same process. Two probes at 0.5 fF and 50 fF, then up to three secant steps, find the load at which the slower edge's slew is 1.5 ns. It is rounded to three digits and must give a slew within 3% of 1.5 ns. A cell whose output slew passes 1.5 ns already at 0.5 fF gets no table.

The time step is at most 10 ps, and less for light loads and fast inputs (a tenth of the predicted output slew, an eighth of the input ramp, down to 1 ps). A plain 10 ps step put signoff's fast-edge slews 1.6 ps off, close to the 2 ps allowed. Each edge has a window of seven times its predicted slew after the ramp, so that it settles, and the output must end within 2% of its rail. A window ends 20 ps before the next edge, whose first currents would spill into it.

## Wire resistance

Extraction with capacitance alone left out the resistance of the gate fingers, the straps and the contacts. The table sets each driver's delay at tt, 0.1 ns input slew and 5 fF per unit of drive, with capacitance only ("c") and with resistance ("rc"), before and after the cells were redrawn for routing. Each figure is read from a tt Liberty file with bilinear interpolation. The "c" files come from `python -m fo16.char CELL --corner tt_025C_1v80` on netlists extracted by `signoff extract` from a copy of `signoff/fo16.toml` with `parasitics = "c"`, and the "rc" ones from the same run on the library's own netlists. The "before" layouts are those of commit 6026f61.

| cell | load (fF) | before, c (ps) | before, rc (ps) | rise, fall gain | after, c (ps) | after, rc (ps) | rise, fall gain |
|---|---|---|---|---|---|---|---|
| fo16_inv_4 | 20 | 75.4, 51.9 | 84.0, 57.9 | 11.4%, 11.6% | 75.4, 51.9 | 84.0, 57.9 | 11.4%, 11.6% |
| fo16_buf_8 | 40 | 124.9, 150.0 | 142.2, 169.0 | 13.8%, 12.7% | 128.1, 154.2 | 142.6, 169.8 | 11.3%, 10.1% |
| fo16_ebufn_8 | 40 | 144.7, 145.9 | 167.2, 160.6 | 15.6%, 10.1% | 154.3, 144.1 | 171.5, 155.2 | 11.1%, 7.7% |
| fo16_schmitt_2 | 10 | 169.5, 223.0 | 187.1, 243.8 | 10.4%, 9.3% | 170.6, 224.4 | 188.6, 245.3 | 10.6%, 9.3% |
| fo16_buf_16 | 80 | | | | 122.7, 146.6 | 138.7, 164.9 | 13.0%, 12.5% |

fo16_inv_4 has no long wire, so its gain is the floor that the other drivers are held to. Most of that floor is in the supply straps and the gate fingers. Setting every resistor of fo16_inv_4's rail nets to 0.01 ohm in its rc netlist took 5.3 ps off the rising delay, and doing the same to its signal nets took 3.2 ps. fo16_ebufn_8 still gained 12.1% on its rising edge after its output strap and gate contacts had been widened, and the same change to its rail nets took 12.0 ps off: its output pfets carry twice fo16_inv_4's load through supply straps of the same size. Widening the supply straps where the cell had room, across the break beside the output stage in fo16_ebufn_8 and at the ends of fo16_buf_8, brought both to the floor or under it. fo16_buf_8's gate bar is a 0.72 um poly bar fed at two contacts from met1 taken off the first stage's drain straps.

fo16_buf_16 was drawn later and has no "before". It stays above fo16_inv_4's floor, by 1.6 points rising and 0.8 falling, and `signoff/pending` lists the gap. In transients at tt, 0.1 ns and 80 fF on its rc netlist, setting the resistors of one net to 1 mohm took these off the rising and falling delays of 140.0 and 166.9 ps: VPWR 4.7 and 7.7 ps, VGND 4.2 and 3.4, mid 3.2 and 3.0, A 2.3 and 2.8, and X 1.7 and 1.7. The same runs on drafts of the layout showed what helped. Taking mid onto met1 down the first stage's drain strap, with eleven mcons, brought mid's share from 4.8 and 5.0 ps to 3.2 and 2.9. Moving the output's label from the left strap's lower end to the middle of the li1 that joins the four output straps, as fo16_buf_8's is labelled, brought X's from 5.3 and 3.8 ps to 1.8 and 1.6. Widening the supply straps from 0.23 to 0.35 um wherever the output straps leave room moved nothing by more than 0.4 ps. A has a single poly contact where fo16_inv_4 has two, because the first stage's drain strap and the second stage's gates take the other places on the gap track.

## Diodes

fo16_esddiode_2 has an input and no output, so it gets no table. Its Liberty gives DIODE's leakage in each state and its capacitance, charge over swing on a ramp at 0.01 ns, which signoff does not simulate again (the cell is judged by the esd bench in place of the logic and arcs checks).

The kit's diode subcircuits carry a series resistance of 600 or 981 pohm divided by the junction's area in um2, so a 2 um2 junction has a few tenths of a nanoohm. A current read at a source held at 1.8 V then rounds to steps of 2^-21 A (0.48 uA), one step of the node voltage in double precision over that resistance. Read at VPWR and at DIODE, the leakage with DIODE high came out as 1,717 nW where the junction leaks about 12 fW. Every source of the static run stands at 0 V or at the supply, so the leakage is taken as the supply times the current that returns through the sources at 0 V, whose readings don't round. On the other cells this moved the leakage by under 0.01%. DIODE's charge is read from the start of each ramp to 0.1 ns after it, before the rounding adds up over the nanosecond that DIODE holds at the supply. Over that whole nanosecond it took 0.27 fF off the rising edge's 4.5 fF.

At tt, DIODE's capacitance is 4.50 fF rising and 4.53 fF falling in the built tt Liberty. The hand figure is 4.53 fF: the depletion charge of both junctions' area and sidewall terms between DIODE at 0 V and at 1.8 V (the integral of cj A / (1 + V / pb)^mj and its sidewall twin, with the kit's cj, mj, pb, cjsw, mjsw and php at tt), 3.76 fF, and the 0.77 fF that extraction puts on DIODE's li1. `tests/test_esd.py` holds the Liberty to it within 3%.

## Three-state outputs

signoff simulates the enable tables again, but not the output's capacitance, the disable tables or the leakage of the states that float the output. These follow conventions of our own.

| figure | how it is measured |
|---|---|
| output capacitance | the enable pin held at its disabling level, a ramp forced on the output at 0.01 ns, charge over swing |
| three_state_enable | the enable pin's 50% point to the output's 50% point, the output pulled beforehand to the rail opposite its final level by a switch that opens 20 ps before the edge |
| three_state_disable | the output held at mid-supply through a 1 ohm resistor, from the enable pin's 50% point to the moment the driver's current falls below a tenth of its value before the edge; cell_fall is 1 to Z and cell_rise is 0 to Z |
| leakage with the output floating | the output forced to each rail in turn, and the larger power drawn from VPWR |

Holding the output at mid-supply during the disable edge keeps it still, so the current through the resistor is the driver's own and not the charging of the output's capacitance. The disable tables therefore hardly change with the load. The disable arcs carry scalar zero transitions, as the kit's do, because OpenSTA asks for them. Internal energy is given for the data arc alone, not for the enable arcs.

`fo16/bench/tristate.py` measures one point of each of these figures again, by other means, and sets it beside the tt Liberty file (`python -m fo16.bench.tristate`). The capacitance comes from a constant 20 uA into the floating output, timed from 20% to 80% of the supply. The enable delay starts from an initial condition rather than a pull switch. The disable delay is the driver's current written out by ngspice and crossed in Python. The leakage is the VPWR current of a transient, averaged over 2 ns with the output forced to each rail, where the characteriser takes an operating point. TE_B's capacitance on each edge is a constant 30 uA taking the pin over its swing, with A high, timed from rail to rail. Times must agree within 5% or 2 ps, the rest within 10%. The bench exits 1 on a mismatch and 2 when a figure can't be measured, naming the ngspice log and the figure.

The leakage of both methods settles to the same operating point, so the second method agrees with the first to about five digits. It guards the characteriser's choice of states and rails, not ngspice's operating point. TE_B's rise and fall capacitance differ by about 1% in fo16_ebufn_8, so the bench can't tell them apart if they are swapped. The ideal three-state stage in the tests holds that mapping instead.

## Failures

A run that can't give a figure stops the whole characterisation, and no Liberty file is left behind, old or new. This covers a missing or garbled extracted netlist, a netlist whose ports differ from the schematic's, a kit with no readable start-up file, a run whose log does not show the hs compatibility mode, an ngspice error, a measurement that does not trigger, an output that does not settle or sits at the wrong level, and a load search that ends away from 1.5 ns.

## Tests

`tests/test_char.py` runs the characteriser on ideal cells in `tests/cases/char/`, made of voltage-controlled switches and capacitors, each checked against a hand calculation at tt:

| case | figure | expected |
|---|---|---|
| switch stage, 20 kohm up and 10 kohm down, and the reverse, 10 fF of its own | delay and slew at 0.01 ns, every load, each edge | 0.693 RC and 1.386 RC with that edge's R |
| the same | last load | the slower edge's slew is 1.5 ns, the faster's 0.75 ns, in both orders |
| the same, with 1 Mohm from the input to VGND, or from VPWR to the input | pin capacitance per edge | 5 fF, plus the resistor's charge over the window on the edge that ends at the far rail |
| the same | leakage in each state | V2 / R of each resistor that carries current in that state, in both orders |
| the same | energy per edge | CV2 = 32.4 fJ of the 10 fF on the rising output and none on the falling one, plus V2 t / 2R for the resistor fed from VPWR during each ramp, with its sign |
| inverter, 20 kohm up and 10 kohm down, 2 fF from the input to VPWR | delay and energy per edge | 0.693 RC per edge; 38.9 fJ rising and -6.5 fJ falling |
| three-state stage, TE_B active low, 0.5 fF from TE_B to Z | TE_B's capacitance per edge | 5.0 fF enabling and 4.48 fF disabling, in the Liberty's rise and fall as TE_B's sense gives |
| the same | Z held off, enable and disable delays, leakage | 10.5 fF; enable and disable from the switches' thresholds and RC; V2 / R of a 100 Mohm pull-up in each state that leaves Z low |
| pull-ups of 110 and 100 kohm | lightest load | no table, and a table |
| a low level of 0.111 and 0.087 of the supply | static levels | refused, and accepted |
| an input with no output behind 0.5 nohm, then 1 Gohm to VGND, 4 fF to VNB and 1 fF to VPB | leakage and pin capacitance | V2 / R with DIODE high and none with it low, 5 fF on both edges, within 2% |
| the kit's two junctions of fo16_esddiode_2's size, with no wiring | pin capacitance | the same charge rising and falling, within 1.5% |

A switch closes between two time points, so the energy of an edge can be off by half a time step of the switch's current (0.8 fJ through 20 kohm). The tests allow that and no more, which is far less than the 32 fJ that a swapped edge would move.

`tests/test_char_reading.py` feeds the characteriser's reading of ngspice's output with written lines: a case just past each limit (an output 2% short of its rail, a load search 3% from 1.5 ns, an output slew of zero, no driver current before a disabling edge), a missing or garbled line of each kind, the enable pin's capacitance for an active-low and an active-high enable, the worse of the two rails for the floating leakage and the least of the arcs' last loads for max_capacitance, each in both orders, and the Liberty and Verilog of a three-state output.

`tests/test_char.py` also runs one static deck of an ideal cell and requires its log to show the hs mode, and stops a characterisation whose kit has no start-up file, or one that sets no hsa mode. `tests/test_corners.py` simulates fo16_schmitt_2 again at ff with its own deck and the kit's start-up file, at 0.01 ns into the ff table's last load, a point that signoff's arcs check did not simulate in the `make corners` run, and holds the committed ff Liberty's delays and slews there to 5% or 2 ps.

`tests/test_char_fault.py` applies `tests/faults/char_te_sense.patch` to a copy of the characteriser, which then holds Z off in the states that drive it, as a swapped sense of TE_B would. It characterises fo16_ebufn_8 at tt from the patched copy and from a clean copy side by side, and the second bench must report the Z capacitance as a mismatch on the first and agree with the second.

The Verilog writer (`python -m fo16.char.verilog`) reads the Liberty file back. Each module holds the cell's function as an `assign`, and a `specify` path per arc with cell_rise and cell_fall at the tables' middle index.
