Design review
=============

Before any design work, the plan's review worked concrete cases through it on this machine's kit and tools. Each row below is one finding: the case that failed, how bad it is, what changed, and the test or run that covers it. A part that is not built yet names the step of the plan's order of work that brings it, and has a row in ``signoff/pending``.

Findings of the review of the plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stock OpenROAD-flow-scripts run removes bank cells: Yosys drops the diode stand-ins, ``remove_buffers`` drops every X = A cell and ``buffer_ports`` adds buffers, so the routed check fails.
     - critical
     - The bank's netlist goes in through SYNTH_NETLIST_FILES, with GPL_TIMING_DRIVEN = 0, DONT_BUFFER_PORTS = 1, SKIP_REPAIR_TIE_FANOUT = 1 and ``set_dont_touch`` on every instance before the floorplan's first resizer step. The supplies are joined before the instances are marked, because global_connect skips a marked instance. ``make block`` compares the instances of the final database with the netlist.
     - The instance comparison at the end of ``make block`` on every CI run, and ``tests/test_block.py``, which drops an instance from a copy of the netlist (``tests/faults/bank_dropped_instance.patch``) and requires the comparison to fail. signoff's routed check passes the bank's DRC and LVS with every cell as now drawn ("The bank").
   * - 2
     - foqa passes on broken input. Magic turns a missing GDS into an empty cell with no DRC error, a truncated GDS loads part of the library, and KLayout reads a LEF cut after an END without a warning.
     - critical
     - foqa checks its inputs before it judges (END LIBRARY, equal cell, pin and port sets across views, array counts and box, tool log sentinels, time-outs) and exits 2 on any of them.
     - ``tests/test_foqa.py``: a LEF cut short, a garbled LEF, views whose cells or pins differ, a GDS cut short or missing, a kit that does not exist (``nokit``) and a cell the library does not hold, each expecting exit 2. The array counts, tool logs and time-outs come with foqa abut in step 8.
   * - 3
     - The first bank names core cells that are drawn later, so it can't link. Without fill, gaps of 1 to 3 sites break nwell.2a. Core rows added to the locked limits later break the lock.
     - critical
     - The first bank uses the central cells only, with fo16_tap_1 as filler. Locked rows are added with their part, and that issue syncs the project's copy.
     - The lock check passes on every run. The bank is built from the central cells with fo16_tap_1 as filler, and signoff's routed check passes it, nwell.2a included, on every run.
   * - 4
     - signoff re-simulates neither the Z capacitance, three_state_disable nor the high-impedance leakage, and a Z capacitance measured with TE_B low reads about twice the driver-off value.
     - major
     - Tri-state conventions: Z with TE_B high, disable timed to the driver's current falling below 10% of its on value, leakage with Z at each rail.
     - ``fo16/bench/tristate.py`` measures one point of each figure again by other means and sets it beside the tt Liberty file, in ``tests/test_tristate.py`` on every CI run. ``tests/test_char_fault.py`` plants a swapped sense of TE_B in a copy of the characteriser, and the second bench must report the copy's Z capacitance as a mismatch and agree with a clean copy (row R5). Disable is timed with Z held at mid-supply, so that Z's own charging current stays out of the driver's (Characterisation, section Three-state outputs).
   * - 5
     - A limits file with only the ff corner is refused, and rows limited to tt and ss never judge ff, where a trial Schmitt reached VT+ = 1.303 V.
     - major
     - Schmitt bounds are fractions of each corner's supply, one row per corner, and the ff configuration carries its own rows.
     - The tt and ss rows are in the locked limits now and open until step 4 (fo16_schmitt_2). ``make corners`` comes in step 11.
   * - 6
     - ``foqa contacts`` would report a clean fo16, because a 0.42 to 0.58 um finger holds one licon, and spacings drawn below the relaxed value on purpose would set the exit code.
     - major
     - Every contacted finger holds two licons. Spacings below the relaxed value are notes. The finger needs 0.63 um, not 0.59 um (row B below).
     - ``tests/test_layout.py`` counts the licons on every contact column of every cell, and the case ``finger_too_narrow`` (0.625 um) must stop the generator. ``foqa contacts`` exits 0 on fo16 with its 14 single poly licons on the gap track as notes, and ``tests/test_foqa_contacts.py`` holds a second cut that just fits and one that just does not.
   * - 7
     - Magic's default ``lef write`` puts the li1 rail and straps into the power pins and every li1 piece of Y into its pin, with no DIRECTION or USE, so ``foqa lefgds`` could not pass a clean cell.
     - major
     - ``lef write -toplayer``, with SITE, CLASS, SYMMETRY, DIRECTION and USE set in Magic before writing. li1.pin covers every li1 shape of a signal net.
     - signoff's lef check on every run (size, pins and cover for each cell), and ``foqa lefgds``, which exits 0 on fo16 in ``tests/test_foqa.py``.
   * - 8
     - A landing within 30 minutes on 8 cores takes 66 to 108 minutes on 2, because characterisation, signoff and the router scale with the cores.
     - major
     - The budget is 50 minutes on 2 cores (``taskset -c 0,1``, ``-j 2``), and each stage has a time-out.
     - Every ``make`` stage runs under ``timeout``. The stage times on 2 cores go in the closing note of each landing that changes the flow.
   * - 9
     - Edge-profile classes do not shrink the kit's hd library: one junction per class pair is still 83 to 93% of its 382,375 junctions, and one array of all of them needs 17 to 30 GB.
     - major
     - ``--pairs all`` runs in resumable batches of about 1,600 junctions through ``make hd-report``, outside CI. CI runs a fixed-seed sample.
     - Not built yet (step 10): the hd report names its run and time.
   * - 10
     - Every fault rebuilt the whole library, about 13 minutes of 8-core work each.
     - major
     - Each fault's build remakes only its own view for its own cell. ``make gds``, ``cdl``, ``lef`` and ``maglef`` take ``CELL=NAME`` and then leave the library files alone.
     - lvs_ebufn_swap's build is ``make cdl CELL=fo16_ebufn_8``, a few seconds, and signoff's faults check must see lvs fail on it on every CI run. ``tests/test_faults.py`` checks that the patch still applies to a copy. The foqa faults come in steps 6 and 7.
   * - 11
     - One ngspice process per point spends the whole CI budget on model loading, and a 50 ps time step moves delays by up to 5.8 ps.
     - major
     - One process per table stepping with ``alter`` in a ``.control`` loop, with a 10 ps maximum step.
     - ``fo16/char`` runs one ngspice process per table. Its stage time is printed on every CI run, and signoff's arcs check passes at tt and ss. A 10 ps step alone put fast-edge slews 1.6 ps off signoff's, so light loads and fast inputs get a step down to 1 ps (Characterisation, section Runs).
   * - 12
     - fo16_inv_4 can't reach the hd inv_4's 6.256 um2, because the kit's widths need two gates in this row.
     - minor
     - The area goal for fo16_inv_4 allows 7.51 um2, three sites.
     - signoff's goals check: fo16_inv_4 is three sites, 7.5072 um2 by its lvs figure.
   * - 13
     - The rails bench on a tap or fill cell reads only the leakage that Magic extracts, and Magic extracts no well junction there.
     - minor
     - The README says what the bench can and can't see.
     - The rails row at tt and ss in every signoff run (0 nA for fo16_tap_1).

Cases from the second review of the plan
----------------------------------------

These were found by reading the plan and the specification. All three are in foqa, which is not built yet, so no simulation could show them. Their rules are set down in the document "foqa: rules for the checks".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - lefgds_pin_shift is built with ``make lef CELL=fo16_inv_4``, which writes no Liberty. foqa exits 2 on the missing file, and the plan only refuses a failed build, so the fault counts as caught with no pin compared.
     - critical
     - A fault is caught only on exit 1 with its expected check, cell and finding in the JSON, and its command exits 0 on the clean copy.
     - The four foqa faults of ``signoff/fo16.toml`` each have the finding's own line as ``says``, and ``tests/test_foqa_faults.py`` requires exit 1 with the finding's check, cell, layer and location on the patched copy and exit 0 on the clean one. abut_vgnd_edge is the fifth, in the same way.
   * - S2
     - The plan lists a single cut only where a second fits, but the specification asks for every single-cut connection. fo16_inv_4's poly contacts on the gap track have room for one licon only, and would never be listed.
     - major
     - Every single cut is listed: a finding where a second fits, a note where none does.
     - ``foqa contacts`` lists fo16's 14 single poly licons on the gap track as notes and exits 0, and ``tests/test_foqa_contacts.py`` holds a case of each kind.
   * - S3
     - The abutment arrays put a flipped row only above each row, so no two rows meet at VGND. A cell with n diffusion 0.10 um above y = 0 passes, yet fails difftap.3 against a flipped row below.
     - major
     - Every cell meets a mirrored neighbour at both rails: the tested rows alternate flips, and one batch places each cell over its own mirror (row C3).
     - ``tests/faults/abut_vgnd_edge.patch`` moves fo16_inv_4's n diffusion to 0.10 um above its VGND edge. ``foqa abut`` reports it only at the VGND rail, ``fo16_inv_4 R0 above fo16_inv_4 MX``, in signoff's faults check and in ``tests/test_foqa_faults.py``, and the clean fo16 passes with every junction.

Changes to the row found while drawing the first cells
------------------------------------------------------

These were not part of a review. They were found by reading the kit's Magic rules and by the sign-off runs on the first three cells, and each changed the row description in ``fo16/row.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - At the plan's 0.46 um gate pitch, two gates with three contact columns need 0.92 + 0.52 = 1.44 um, and three sites give 1.38 um, so fo16_inv_4 could not be three sites.
     - major
     - Gate pitch 0.43 um: 0.15 um of poly, 0.055 um to each licon (licon.11 outside the standard-cell relief) and a 0.17 um licon. Contact columns start 0.26 um in from the side.
     - ``test_widths_are_whole_sites``, and signoff's drc and abutment checks.
   * - B
     - Two licons on a finger's outer contact column need 0.06 um at both ends (licon.5c), since only 0.04 um is left at the cell's side, so 0.59 um holds one.
     - major
     - Contacted fingers are at least 0.63 um.
     - ``test_every_diffusion_contact_has_two_cuts`` and the case ``finger_too_narrow``.
   * - C
     - A poly contact must stay 0.235 um from p diffusion (licon.9 with psdm.5a) and 0.11 um from psdm, which a p diffusion starting 0.225 um above the gap track's licon would break.
     - major
     - p diffusion from y = 2.54 um, and the nsdm to psdm edge at 2.41 um.
     - signoff's drc check on every cell.
   * - D
     - Tap implant islands that touched the row edge met a tap placed elsewhere in the flipped row corner to corner (KLayout nsdm.1, nsdm.2, psdm.1, psdm.2 in signoff's abutment array), and taps 0.125 um from the edge were 0.25 um from a mirrored tap (difftap.3).
     - major
     - Each tap sits in an implant island 0.38 um in from its rail, with the band's own implant between the island and the row edge.
     - signoff's abutment check.
   * - E
     - A poly pad drawn 0.005 um from the gate of its own net left a notch (poly.2 in Magic's DRC of fo16_inv_4).
     - minor
     - A pad beside a gate of its own net grows onto it, and a pad beside another net's gate stops the generator.
     - signoff's drc check, and the case ``pad_beside_other_gate``.
   * - F
     - The VNB label on the row edge lay outside the pwell that Magic draws around n diffusion, so ``lef write`` left PIN VNB out without a message.
     - minor
     - VNB is labelled over the n diffusion, and ``fo16/abstract/library.py`` stops when the LEF's pins differ from the schematic's ports.
     - The case ``no_vnb.lef`` in ``tests/test_abstract.py``.
   * - G
     - mcon pairs at 0.18 um either side of a rail need li1 0.265 um either side, and a drain strap must stay 0.17 um from it.
     - minor
     - n and p diffusions start 0.47 um from the rails, which leaves 1.43 um for an n finger and 2.43 um for a p finger.
     - signoff's drc check on every cell, and the case ``widest_fingers`` (1.43 and 2.43 um), which must draw.
   * - H
     - A six-transistor Schmitt trigger with two input fingers and one feedback finger on each side put VT+ at ss just under the specification's 0.65 of the supply, in a simulation of its schematic with the kit's models. That draft and its run are not kept in the project, so their figures are not given.
     - major
     - Each feedback device is two gates in series, a quarter of the strength of the input fingers. On the extracted layout VT+ at ss is 0.960 V, 0.600 of the supply, in the spec table of ``signoff run signoff/fo16.toml`` (``build/signoff/fo16/spec/values.csv``).
     - The spec rows at tt and ss on every signoff run, and ``tests/test_schmitt.py``, which sets a DC sweep beside signoff's run of the bench. ff is not judged until its configuration exists.
   * - I
     - signoff's spec row ``area_inv_4`` measures the bounding box of every layer (11.264 um2 with the nwell overhang and half rails), while its lvs figure for the same cell is the 7.5072 um2 boundary.
     - minor
     - The locked limits now hold goals on the boundary area in place of the stretch rows (row R4).
     - signoff's goals check on every run.

Review of the first cells
-------------------------

After the first six cells landed, their GDS was measured and rendered beside the kit's buf_8 and ebufn_8. These findings redrew fo16_buf_8, fo16_ebufn_8, fo16_schmitt_2 and fo16_tie_1, and changed the stick format (per-run finger widths, tight breaks, route widths, pads below the gap track, mcon arrays and placed labels, in "Stick diagrams").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input pins were single 0.34 x 0.17 um li1 pads on one track, and inner met1 blocked up to 95% of a track. fo16_ebufn_8's A and TE_B had no crossing of the routing tracks that could take an mcon, and eight of eleven signal pins had fewer than two.
     - major
     - Every signal pin gives two or more landing points, each an mcon on a crossing of the tracks with room for the L1M1 pad and a met1 wire out to a side of the cell (the rule in ``fo16/row.toml``). Straps are widened or carried along a track to reach the vertical tracks. Inner met1 is left only where li1 and poly can't carry the net: fo16_buf_8's mid, and fo16_ebufn_8's ng and TE, each along one track that no pin needs.
     - ``tests/test_access.py`` measures every pin of every cell from its GDS, and holds a case with one landing point that must fail and one with two that must pass. The bank routes to every pin of the central cells, and signoff's routed check judges it on every run.
   * - R2
     - fo16_ebufn_8 joined li1 to met1 through one mcon at each of its six inner connections, three of them with room for a second, and fo16_buf_8's mid had one mcon.
     - major
     - Each ``mcon`` in a stick file draws the largest array at the kit's 0.36 um pitch that fits where the net's li1 and met1 overlap, and the inner met1 is drawn along the li1 so that two or more fit. Every inner connection of the redrawn cells holds two or more.
     - ``tests/test_access.py`` counts the mcons of every connection against the largest array that fits, and ``tests/test_layout.py`` holds the array's limits (0.53 um of room gives two, 0.525 um one).
   * - R3
     - Extraction with capacitance only left out the resistance of poly, li1 and contacts. On the first cells at tt, rc extraction added 10 to 16% to the delays.
     - major
     - ``parasitics = "rc"`` for the whole library. Magic's resistance extraction runs on every cell, fo16_tap_1 included, whose netlist has no resistor and is the same as with "c". fo16_buf_8's second-stage gates sit on one 0.72 um poly bar fed at two contacts, with mid taken off the first stage's drain straps on met1. fo16_ebufn_8's output strap is 0.35 um wide over its whole length. Both cells widen their supply straps where there is room, because most of what rc adds to a rising edge is in those straps. At tt the rc netlists add 11.3% and 10.1% to fo16_buf_8's rise and fall and 11.1% and 7.7% to fo16_ebufn_8's, against 11.4% and 11.6% for fo16_inv_4, which has no long wire.
     - signoff's arcs check on the rc netlists at tt and ss. The before and after delays, and the runs that made them, are in "Characterisation", section Wire resistance.
   * - R4
     - The area stretch rows read the bounding box of every layer, not the boundary that the kit's area gives, so they could never be met. fo16_ebufn_8 was 12 sites, 30.03 um2, against the kit's 26.275 um2.
     - minor
     - Area goals on the boundary, binding, in the locked limits. fo16_ebufn_8 is redrawn in ten sites (25.024 um2) with three diffusion runs, each sized on its own, and two tight breaks.
     - signoff's goals check: fo16_inv_4 7.5072, fo16_buf_8 15.014 and fo16_ebufn_8 25.024 um2.
   * - R5
     - The second three-state bench showed a swapped sense of TE_B through a switch in the product (``--driver-on``) that changed the bench's own setting, and the energy of each edge, the edge mapping of an inverting arc and the enable pin's capacitance per edge were compared with nothing.
     - major
     - The switch is gone, and the fault is a patch applied to a copy of the characteriser. Energy is counted per edge from VPWR, as signoff's runs count it ("Characterisation", section Conventions). Each figure that signoff does not simulate again has a point against a hand figure or a second measurement, per edge.
     - ``tests/test_char_fault.py``: the patch ``tests/faults/char_te_sense.patch`` is caught by the second bench and a clean copy agrees. ``tests/test_char.py``: the energy, delay and pin capacitance of each edge on ideal stages, one of them inverting and one three-state, against hand figures. ``tests/test_char_reading.py``: each limit, missing line and worst pick. ``tests/test_tristate.py``: TE_B's capacitance per edge and the floating leakage by a second method.
   * - C1
     - ``make lef CELL=fo16_inv_4`` rewrote ``fo16_inv_4.lef`` and left ``fo16.lef`` as it was, because the library files were written only when every cell was built. A foqa fault planted in one cell would then be read from the clean library file (exit 0) or from two files that disagree, and neither is a catch.
     - critical
     - Every build that remakes one cell's view also rewrites that view's library file (``fo16.gds``, ``fo16.cdl``, ``fo16.lef``) from the files of every cell, and fails when another cell's file is missing. foqa reads a library as one set, by its library files.
     - ``tests/test_library_files.py`` changes one cell in a copy, runs each one-cell build and compares the library file with the cell's own file. Each foqa fault's ``says`` in signoff's faults check, and its pytest twin in ``tests/test_foqa_faults.py``.
   * - C3
     - A flipped row above and another below each tested row makes a 1,600-junction batch 1.5 times the geometry that the plan's 76 s in Magic and 53 s in KLayout were measured on.
     - major
     - The tested rows are stacked in alternating flips, each the neighbour of the next, with one row added below and one above a batch. Each cell is also placed over its own mirror in one batch of its own, for case S3.
     - One 1,600-junction batch of hd on one core (``tests/cases/foqa/decks_hd_batch.py``, ``taskset -c 7``): 51 s in Magic and 38 s in KLayout with each cell placed as a cell, 95 s and 34 s flattened, at most 0.6 GB. All 370,230 hd junctions are about 5.7 CPU-hours, 43 minutes on 8 cores ("foqa", section abut).
   * - C2
     - The new fo16_ebufn_8 goal failed at 30.029 um2 with no pending row, so every landing would have ended SIGNOFF FAIL until the cell was redrawn.
     - major
     - The commit that synced the locked limits added the pending row with the measured area, and the commit that lands the ten-site cell removes it.
     - signoff's goals check on every run.

Review after the routed bank
----------------------------

Once the bank routed, the core cells' rows were set from a simulation of the kit's diode models, and a second reviewer worked the changes through the plan. These rows cover the core cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - lefgds gave 5,767 findings on hd. 5,717 were pins lying wholly on the drawn metal of their own labelled net, flagged because hd marks each pin with one 0.17 um li1.pin square at its label.
     - major
     - A LEF pin rectangle is judged against the drawn metal of its own net, traced from its labels through the technology LEF's cuts down to poly, and against the library's own pin-shape convention, read from the majority of its cells and named in one note. hd's marks are that note; fo16 is held to its shapes covering each pin rectangle.
     - ``tests/test_foqa_hd.py``: PIN Y of sky130_fd_sc_hd__inv_4 shifted 0.05 um off its li1 on a copy of hd. ``tests/test_foqa_lefgds.py``: a trace through mcon, licon and poly; a pin one grid step off its metal and one on another net's; the convention at 6 and at 4 of 10 cells, and a tie; the lefgds_pin_shift fault. The hd run in ``tests/test_foqa_check.py`` (no pin off its net's metal, three pins without a mark), and the read sample of the hd report.
   * - P2
     - All 13 off-grid points that grid reported on hd lie on text, label and pin-marker layers (64/5, 64/59, 68/5, 122/16).
     - minor
     - Off-grid points on layers that make no mask are notes; mask layers, widths and heights stay findings.
     - ``tests/test_foqa.py``: a text on 67/5 and boxes on 68/16 and 122/16 off the grid are notes, and the same box on li1 a finding; grid_width. The hd run in ``tests/test_foqa_check.py`` (the three isowell cells 5.44 um tall stay findings, 13 notes), and the read sample of the hd report.
   * - P3
     - None of the 155 wells findings on hd raised an nsdm, psdm or nwell marker with the side abutted to inv_1, tap_1 or its own mirror, while a 0.10 um gap did.
     - major
     - A side whose heights differ from the common ones is set beside a cell at the common heights and beside its own mirror, and checked there with the width and spacing rules of the kit's KLayout deck (nwell.1, nwell.2a, nsdm and psdm) and nsdm over psdm on diffusion. A marker at the side is a finding; differing heights alone are a note.
     - wells_notch (nwell.2a beside the mirror). ``tests/test_foqa_hd.py``: a notch in the nwell of sky130_fd_sc_hd__inv_4 on a copy of hd. ``tests/test_foqa_wells.py``: a notch and a step back from each side 1.265 and 1.275 um deep, and a notch 0.63 um deep caught beside the mirror. The hd run in ``tests/test_foqa_check.py`` (155 notes, no finding).
   * - P4
     - 49 of 92 abut findings in the hd sample named pairs that can't raise the marker (probe cells' met5 and via markers), and 26 were tapvgnd met1 area markers that the cell raises alone, filed against each neighbour in turn. A met1 square planted in fo16_inv_4 gave 27 findings under five pairs.
     - major
     - Each cell runs alone between taps first. Its markers are reported once against it, in a class of their own, and an array marker inside one cell that the cell raises alone is dropped. A seam or rail names its two cells only when they hold the marker, and a marker inside one cell that it does not raise alone is named in context by that cell and its neighbours.
     - ``tests/test_foqa_abut.py``: the planted square gives one finding per deck, fo16_inv_4 alone; abut_vgnd_edge and a diffusion 0.06 um from a side are named at their junctions; a marker in context; seams nearer either side and the top and bottom rows of a batch; a marker that no pair holds. The hd counts are in "foqa", section abut.
   * - P5
     - On hd, abut exited 2 without ``--tap``, because hd has 11 WELLTAP cells. Lists in messages stopped at eight names without saying so, the views' differences at ten with a count but the rest nowhere, and one message was cut short.
     - minor
     - The tap is chosen by rule and named in the report. A cut list says how many it left out, and the report holds every entry under ``error_details`` or a check's ``details``.
     - ``tests/test_foqa_abut.py``: the tap choice with two WELLTAP cells of different widths in both orders, and a tie broken by name. ``tests/test_foqa.py``: nine cells missing from the CDL, and eleven differences, printed in part and reported in full. ``foqa check --lib`` on hd with no ``--tap``, in ``tests/test_foqa_check.py``.
   * - D1
     - The diode rows had no values. The kit's diode models carry almost no series resistance, so the drop grows only with the logarithm of the current over the area: 0.43 to 8 um2 moves it by 55 to 80 mV at 1 mA. A clamp bound can't size the diode, but it can find one that is missing, reversed, shorted or tied to the wrong rail.
     - major
     - Rows of 0.5 to 1.0 V at tt and ss (0.5 to 1.15 V at ff) at 1 mA, and 1 nA of leakage at either rail, in the locked limits. The upper bound fails a missing junction, because 1 mA then breaks the other junction down near its 11.7 or 12.7 V. The lower bound fails DIODE shorted to a rail, whose drop is then near 0 V or negative. In this row a reversed or wrongly tied junction can only be drawn as a short: p+ in the pwell is a tap to VNB and n+ in the nwell a tie to VPB. The leakage row bounds a gross short only, because the pair leaks 0.027 nA at ss.
     - signoff's spec check runs ``benches/esd.sp`` at tt and ss. Its faults check plants ``esd_missing_up`` (caught by esd_clamp_up) and ``esd_missing_down`` (caught by esd_clamp_down). A DIODE shorted to VGND in the layout (``esd_short_vgnd``) never reaches the bench, because signoff's extraction refuses a cell whose ports are shorted, and lvs fails it. ``tests/test_esd.py`` runs the bench's deck on ideal cells (the diode equation, the larger leakage in both orders, a missing junction's breakdown, a 1 ohm short), and sets a DC sweep of DIODE's voltage on the extracted netlist (``fo16/bench/esd.py``) beside signoff's figures at tt, within 2 mV.
   * - V1
     - fo16_buf_16's goal of 23.773 um2 was a 19-site hd area, not buf_16's. The kit's buf_16 is 10.12 x 2.72 um, 27.526 um2, exactly eleven fo16 sites. Nine sites hold eight gates, which would leave one first-stage finger driving seven.
     - major
     - The goal is 27.527 um2, eleven sites. They hold ten gates at the 0.43 um pitch: two first-stage fingers and eight second-stage fingers of 2.00 um p and 1.30 um n, the kit's 4.0 and 2.6 um in the first stage and 16.0 and 10.4 um in the second.
     - signoff's goals check on every run: fo16_buf_16 is 27.5264 um2.
   * - V2
     - ``make views`` copies every built Liberty into lib/, and fo16.toml's rebuilt entry took ``lib/*.lib``, so after one ``make corners`` the ff file would have no built twin in CI and every landing would fail.
     - major
     - fo16.toml's rebuilt entries name the tt and ss files. fo16-ff.toml includes fo16.toml and the ff limits, and holds the ff Liberty to its rebuilt twin as well.
     - The rebuilt check in CI (36 items, tt and ss), and in the ``make corners`` run whose spec table is ``reports/fo16-ff.md`` (37 items, the ff Liberty among them; SIGNOFF PASS fo16-ff: 15 passed).
   * - V3
     - The bank's instance comparison accepted only fo16_tap_1 as an added instance, so the fo16_fill_4 and fo16_fill_1 fillers would fail ``make block``.
     - major
     - Added instances of fo16_tap_1, fo16_fill_1 and fo16_fill_4 are accepted, and nothing else. Any other added, dropped or changed instance still fails.
     - ``tests/test_block.py``, with a case of each, and the routed bank in ``make block`` and signoff's routed check on every run.
   * - V4
     - Magic makes a diode only under areaid.diode (81/23). Without it the diode cell extracts no diode and DIODE floats.
     - minor
     - The row's markers include areaid.diode, which the generator draws over every junction.
     - signoff's lvs check of fo16_esddiode_2, which matches both diodes with their area and perimeter, and ``tests/test_layout.py``, which holds areaid.diode equal to each junction. The same finding's tap choice for foqa abut is not built yet.
   * - V5
     - The characteriser's ngspice ran without the kit's hsa mode, so fo16_schmitt_2's ff cell_rise at 0.01 ns and 341 fF was 5.15% long.
     - major
     - Every characteriser run starts from the kit's start-up file.
     - ``tests/test_corners.py`` and ``tests/test_char.py``.
