# foqa and fo16

fo16 is a small SKY130 standard-cell library for the pad ring: a 16-track row, 5.44 um tall on a 0.34 um track pitch, with its own 0.46 um site, 0.96 um met1 rails and pins on li1. Its cells drive and receive at the pads, so they use wide folded devices with two cuts on every contact that can hold them. foqa is the Python QA kit that goes with it. It checks any library laid out the way open_pdks installs one, for the faults that the usual flow misses: LEF that drifts from the GDS, coordinates off the kit's grid, wells and implants that break at a cell edge or leave diffusion out of a tap's reach, connections that rest on a single cut, cells that break when they abut, and pins a router can't reach. fo16 is also foqa's test bed: each fault that foqa is meant to catch is planted into a copy of fo16, and foqa must find it there.

Every fo16 view is built from source. The layout comes from a text stick diagram per cell (`fo16/sticks`, described in `doc/sticks.md`), the schematics from Hdl21, and the abstracts from Magic.

## Set-up

On a fresh machine two commands do everything:

```
make          # installs the venvs on first use, then builds every fo16 view into build/fo16
make test     # what CI runs: the build, extraction, the routed bank, signoff run, foqa check and pytest
```

`make` needs Python 3.11 as `python3`, the SKY130 kit in `$PDK_ROOT` (sky130A), and Magic, Netgen, ngspice, Icarus Verilog and KLayout's Python module on the machine. `make block` also needs OpenROAD and KLayout, and OpenROAD-flow-scripts in `$FLOW_HOME`. It makes two venvs: `.venv/tools` (gdstk, KLayout's Python module, pytest and foqa itself) and `.venv/hdl21` (Hdl21 and sky130-hdl21, which need a pydantic older than the tools' own).

The project also needs `signoff`, the sign-off command installed on the machine. It judges what the build made and builds nothing. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. The locked part of the configuration, `signoff/fo16.limits.toml`, is a copy of the project's shared lock and is never edited here.

## Build steps

| target | tool | result |
|---|---|---|
| `make gds` | `python -m fo16.layout` (gdstk) | `build/fo16/gds/CELL.gds`, `fo16.gds` |
| `make cdl` | `fo16/schematics` (Hdl21) | `build/fo16/cdl/CELL.cdl`, `fo16.cdl`, `build/fo16/spice/` |
| `make lef`, `make mag` | Magic `lef write -toplayer` (`fo16/abstract/views.tcl`) | `build/fo16/lef/CELL.lef`, `fo16.lef`, `fo16site.lef`, `build/fo16/mag/` |
| `make maglef` | Magic `lef read` | `build/fo16/maglef/` |
| `make extract` | `signoff extract` | `build/extracted/CELL.spice` |
| `make lib` | `python -m fo16.char` (ngspice) | `build/fo16/lib/fo16__tt_025C_1v80.lib`, `fo16__ss_100C_1v60.lib` |
| `make lib-ff` | `python -m fo16.char --corner ff_n40C_1v95` | `build/fo16/lib/fo16__ff_n40C_1v95.lib` |
| `make verilog` | `python -m fo16.char.verilog`, from the tt Liberty | `build/fo16/verilog/` |
| `make views` | copies the built views | `lef/`, `lib/`, `verilog/`, `cdl/` |
| `make datasheet` | `python -m fo16.bench.datasheet`, after `make signoff` | `doc/datasheets/fo16_schmitt_2.md` |
| `make corners` | `make`, `make block` and `make lib-ff`, then `signoff run signoff/fo16-ff.toml` and `python -m fo16.bench.spec_report` | `build/signoff/fo16-ff/report.json`, `reports/fo16-ff.md` |
| `make block` | OpenROAD-flow-scripts on `block/bank.v`, then `python -m fo16.block.instances` | `build/block/6_final.odb`, `6_final.gds` |
| `make bank-report` | `python -m fo16.block.report`, after `make block` | `reports/bank.md` |
| `make vs-hd` | `foqa pins` on fo16 and hd, `python -m fo16.bench.kit_sim` and `python -m fo16.bench.versus`, after `make` | `reports/fo16_vs_hd.md` |
| `make hd-report` | `foqa check --pairs all` over the kit's hd under GNU time, then `python -m foqa.summary` with `reports/sky130_fd_sc_hd.labels.toml`; about three hours on 2 cores, and a stopped run goes on from its batches | `build/hd/hd.json`, `reports/sky130_fd_sc_hd.md` |
| `make signoff` | `signoff run signoff/fo16.toml` | `build/signoff/fo16/report.json` |
| `make pytest` | pytest | |

`make signoff` judges what is already built, so it follows `make`. `JOBS=N` sets how many ngspice runs go side by side (2 by default). `CELL=fo16_inv_4` limits the layout, schematic and abstract steps to one cell. Each of these steps still rewrites its library file (`fo16.gds`, `fo16.cdl` with `fo16.spice`, `fo16.lef`) from the files of every cell, and the result is byte-equal to what a whole build writes from the same cell files. The other cells must have been built once before, since a missing or unreadable file of another cell stops the build. A failed abstract step also removes `fo16.lef`, because Magic has already rewritten the cell's own LEF by then.

The LEF, Liberty, Verilog and CDL views are also committed in `lef/`, `lib/`, `verilog/` and `cdl/`, each with a first line that names its generator. signoff's rebuilt check holds them equal to the ones just built, so after a change that moves them, run `make` and `make views` and commit the result.

CI builds and judges tt and ss. The ff corner (ff, 1.95 V, -40 C) is judged by `make corners`, which characterises it on the same extracted netlists and runs `signoff run signoff/fo16-ff.toml` whole, failing when it fails. That configuration includes `signoff/fo16.toml` and the locked ff limits, so its verdict covers the same cells, benches, views and faults at three corners, and it holds the committed ff Liberty to its rebuilt twin. `signoff/fo16.toml` names the tt and ss Liberty files alone, because CI builds no ff file. After a change that moves the ff tables, run `make lib-ff views`, commit `lib/fo16__ff_n40C_1v95.lib`, then run `make corners` and commit `reports/fo16-ff.md`, the run's verdict and spec table, which the datasheet reads.

The schematics in `fo16/schematics/cells.py` are turned into Hdl21 modules on the sky130-hdl21 transistors, which are subcircuit calls to `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. sky130-hdl21 7.0.0 gives its diodes as D elements with the parameters `area` and `pj`, which the kit's diode subcircuits don't take, so `fo16/schematics/hdl21_netlist.py` declares `sky130_fd_pr__diode_pd2nw_05v5` and `sky130_fd_pr__diode_pw2nd_05v5` as Hdl21 external modules of its own, with the kit's ports (anode, cathode) and parameters (`area` in um2, `perim` in um). The netlist is written from the elaborated module, because Hdl21 7.0.0 writes no CDL and its SPICE gives W and L with unit suffixes and every model parameter. CI runs the Hdl21 netlister, and each netlist's first line says so. `make NETLISTER=plain` runs the plain Python netlister instead, which writes the same CDL from the same descriptions without the venv.

## Cells

| cell | function | width (um) | area (um2) | nearest kit cell |
|---|---|---|---|---|
| fo16_inv_4 | Y = !A | 1.38 | 7.5072 | sky130_fd_sc_hd__inv_4 |
| fo16_buf_8 | X = A | 2.76 | 15.0144 | sky130_fd_sc_hd__buf_8 |
| fo16_buf_16 | X = A | 5.06 | 27.5264 | sky130_fd_sc_hd__buf_16 |
| fo16_ebufn_8 | Z = A while TE_B is low, else high impedance | 4.60 | 25.024 | sky130_fd_sc_hd__ebufn_8 |
| fo16_schmitt_2 | X = A, with hysteresis | 5.52 | 30.0288 | none in the kit's hd library |
| fo16_tie_1 | HI = 1, LO = 0 | 1.38 | 7.5072 | sky130_fd_sc_hd__conb_1 |
| fo16_tap_1 | ties VPB to VPWR and VNB to VGND | 0.46 | 2.5024 | sky130_fd_sc_hd__tapvpwrvgnd_1 |
| fo16_esddiode_2 | diodes from DIODE to VPB and from VNB to DIODE | 1.84 | 10.0096 | sky130_fd_sc_hd__diode_2 (one diode) |
| fo16_fill_1 | rails, wells and implants | 0.46 | 2.5024 | sky130_fd_sc_hd__fill_1 |
| fo16_fill_4 | rails, wells and implants | 1.84 | 10.0096 | sky130_fd_sc_hd__fill_4 |

The areas are the lvs figures of `signoff run signoff/fo16.toml` in CI, and signoff holds the four drivers to the kit's areas as goals (fo16_inv_4 to three sites, because the kit's inv_4 widths need two gates in this row). fo16_inv_4 has two fingers on each side, 1.30 um n and 2.00 um p, so its total widths equal the kit's inv_4. fo16_buf_8 has one finger of 1.28 um n and 1.95 um p in its first stage and four in its second, 5.12 and 7.80 um against the kit's 5.2 and 8.0. The fingers are a little short of the kit's so that li1 can pass between the diffusions on tracks 5 and 8, around the input's landing points. The first stage reaches the second stage's gate bar over met1, because the output straps cross the gap in between. fo16_buf_16 takes the kit's buf_16 area, eleven sites, with ten gates of 2.00 um p and 1.30 um n in one diffusion run: two first-stage fingers either side of their shared drain, and eight second-stage fingers, for the kit's 4.0 and 2.6 um and 16.0 and 10.4 um. The second stage's gates stand on one poly bar across the gap, fed at four pads, and mid reaches the pads on met1 along the gap track from the first stage's drain. The four output straps are joined in li1 on track 7, between the pads and the p contacts. fo16_tie_1 is a cross-coupled pair: HI drives the nfet's gate and LO the pfet's, so no gate is tied to a rail. fo16_tap_1, fo16_fill_1 and fo16_fill_4 have no logic and are judged by the rails bench (`benches/rails.sp`), which gives each cell a supply of its own and holds its current to 1 nA at each corner. Magic extracts no well junction in these cells, so the bench sees a rail short or a stray device but nothing of the wells' own leakage. The fills hold the rails with li1 beneath, the nwell and both implants at the library's common heights, and the markers, so a gap filled between any two cells keeps the wells and implants running. With no diffusion, a fill marks its pwell with a 0.17 um square of the pwell pin layer (122/16) under its VNB label, because Magic makes pwell only around diffusion and taps.

fo16_ebufn_8 is not a stacked tri-state driver like the kit's ebufn_8. A NAND of A and TE drives the output pfet and a NOR of A and TE_B the output nfet, so each output device stands alone: 4.0 um of pfet and 2.2 um of nfet, which drive about as hard as the kit's two stacks of 8 and 5.2 um. It has three diffusion runs, each with its own finger widths: the output stage (2.00 um p, 1.10 um n), the NAND (1.00 and 0.75 um) and the NOR with the enable inverter (2.00 and 0.65 um). Two tight breaks between them fit the cell in ten sites, 5% under the kit's area. The output's n fingers stay at 1.10 um, so that the NOR's output can be carried over them on poly to its contact beside the output strap. The A gates of the NAND and the NOR face each other across a break, so one pair of poly contacts in the break feeds both.

`reports/fo16_vs_hd.md` (`make vs-hd`) sets every fo16 cell beside its nearest hd cell at tt and ss, with area, delay, slew, energy, input capacitance, leakage and pin access, and one point of hd's own tables simulated again. The table below is printed by `python -m fo16.bench.compare`, which reads the committed `lib/fo16__tt_025C_1v80.lib` and the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` at tt, 0.1 ns input slew and 5 fF per unit of drive, with bilinear interpolation. fo16's tables come from netlists extracted with wire resistance (`parasitics = "rc"`), and "Characterisation" sets them beside the same layouts extracted with capacitance only.

| cell | load (fF) | rise (ps) | fall (ps) | rise plus fall energy (fJ) | A capacitance (fF) |
|---|---|---|---|---|---|
| fo16_inv_4 | 20 | 84.0 | 57.9 | 16.7 | 9.35 |
| sky130_fd_sc_hd__inv_4 | 20 | 96.4 | 56.6 | 17.0 | 9.00 |
| fo16_buf_8 | 40 | 142.6 | 169.8 | 107.9 | 5.04 |
| sky130_fd_sc_hd__buf_8 | 40 | 139.9 | 163.0 | 107.8 | 7.01 |
| fo16_buf_16 | 80 | 138.7 | 164.9 | 208.9 | 9.54 |
| sky130_fd_sc_hd__buf_16 | 80 | 161.6 | 181.2 | 219.9 | 13.64 |
| fo16_ebufn_8 (A to Z) | 40 | 171.5 | 155.2 | 68.1 | 7.10 |
| sky130_fd_sc_hd__ebufn_8 (A to Z) | 40 | 215.8 | 206.1 | 70.4 | 4.47 |

fo16's pfets are regular-Vt and the kit's high-Vt, which makes fo16's rising edges faster and its leakage higher. fo16_buf_8 is 2 and 4% slower than the kit's buf_8. Its first stage is one finger against the kit's three, and a second finger would need a seventh site. fo16_buf_16 is 14 and 9% faster than the kit's buf_16 in the same area, with 5% less energy and 30% less input capacitance.

fo16_buf_16's output is labelled at the middle of the li1 that joins its four output straps, as fo16_buf_8's is between its two, so the extracted port sits where the straps' currents meet. A router lands on the left strap (x = 1.61 um). With the label there, on a copy extracted and characterised at tt the same way, the delays at 80 fF were 1.8 ps longer rising and 2.3 ps longer falling.

fo16_esddiode_2 puts a rail diode on a pad-side net: a p+ junction in the nwell from DIODE to VPB (`sky130_fd_pr__diode_pd2nw_05v5`) and an n+ junction in the pwell from VNB to DIODE (`sky130_fd_pr__diode_pw2nd_05v5`). Each junction is 1.57 by 1.275 um (2.00 um2, 5.69 um of perimeter) under areaid.diode (81/23), without which Magic makes no diode, with twelve licons under one li1 plate that joins both junctions as the DIODE pin. The cell has no taps of its own, like every fo16 cell but the tap. The diode bench (`benches/esd.sp`) forces 1 mA into DIODE and then draws it out, and holds DIODE at each rail for the leakage. In the spec table of `signoff run signoff/fo16.toml`, DIODE clamps 0.941 V above VPWR and 0.865 V below VGND at tt, and 0.767 and 0.757 V at ss, and its leakage reads 0.0018 nA at tt and 0.027 nA at ss. The bench keeps ngspice's default gmin of 1e-12 S, so the tt reading is that floor times the supply, not the junctions' leakage. A DC sweep of DIODE's voltage (`python -m fo16.bench.esd`) is the second method, and agrees to the millivolt. The Liberty gives DIODE's capacitance (charge over swing, 4.5 fF at tt) and, at a gmin of 1e-15 S, the junctions' own leakage in each state. Its Verilog model has no logic. The LEF's ANTENNADIFFAREA and ANTENNAGATEAREA are those that Magic writes, 4.0035 and 2.00175 um2.

fo16_schmitt_2 is the receiver: a six-transistor Schmitt trigger and an output inverter, with thresholds at 0.58 and 0.42 of the supply at tt in the spec table of `signoff run signoff/fo16.toml`. It also takes twelve sites, because its two feedback drains are strapped across the cell to the far rail at opposite ends, and the output inverter then needs a diffusion run of its own. Its thresholds are rows of the locked specification, measured by `benches/schmitt.sp` in signoff's spec check at tt and ss. The ff corner has rows of its own, judged by `make corners`. Its datasheet is `doc/datasheets/fo16_schmitt_2.md`, written by `make datasheet` after `make signoff` from both runs' spec tables.

Every signal pin gives a router two or more landing points on the routing tracks, with room to leave the cell on met1, as "Stick diagrams" sets out. `python -m fo16.layout.access build/fo16/gds/CELL.gds` lists them, and with `--mcons` it also counts the mcons on each li1 to met1 connection against the most that fit.

The eight-lane bank in `block/` places and routes every cell of the library with OpenROAD (`make block`, described in "The bank"): the central cells, fo16_buf_16 on the shared output enable, an fo16_esddiode_2 on each of its sixteen pad-side ports, and the fills in every gap. signoff's routed check judges it. `make` installs foqa into the tools venv, so `foqa check --lib build/fo16` runs every check after the set-up, and `foqa lefgds`, `grid`, `wells`, `pins`, `contacts` or `abut` runs one ("foqa" describes them). `make test` runs `foqa check` on fo16 after the build and fails unless it finds nothing, and pytest runs it once over the kit's hd with abut on a fixed sample. `reports/sky130_fd_sc_hd.md` (`make hd-report`) is foqa's whole run over hd, outside CI, with a sample of its findings read and labelled. The parts of the specification not built yet are listed in `signoff/pending`.

## Documents

- `doc/sticks.md`: the stick format and what the generator draws.
- `doc/characterisation.md`: how the Liberty tables are measured, and the characteriser's tests.
- `doc/bank.md`: the routed bank, its ports, constraints and platform; its figures are in `reports/bank.md`.
- `doc/design_review.rst`: the findings of the plan's review and of the sign-off runs, with their fixes and tests.
- `doc/foqa.md`: foqa, its inputs, report and checks, and the rules for the checks still to come.
- `fo16/row.toml` and `fo16/rules.toml`: the row description, and the kit's minimum spacings beside the library's relaxed ones.
