# foqa

foqa checks a standard-cell library for the faults that Magic, netgen and the usual flow miss. It reads a library laid out the way open_pdks installs one, a folder with `gds/`, `lef/`, `lib/` and `cdl/`, each holding a library file named after the folder, and the process kit that the library is drawn for. It is installed into the tools venv by `make` and runs as `foqa CHECK --lib FOLDER [CELL ...]`:

```
foqa lefgds --lib build/fo16                                  # every cell
foqa grid --lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd -o hd.json
foqa lefgds --lib build/fo16 fo16_inv_4                       # one cell
```

`--pdk` gives the kit (default `$PDK_ROOT/sky130A`), and `--tech` its technology LEF if the kit holds more than one nominal one. `foqa check` runs lefgds, grid, wells, pins, contacts and abut in that order, abut on a sample unless `--pairs all` is given, and writes one report for all of them. Its exit code is the worst of theirs, and the report gives each check with the cells it judged, and each check that could not run with its reason.

## Reading

The kit gives the manufacturing grid, the sites and the layers with their types from its technology LEF (`libs.ref/*/techlef/*__nom.tlef`), and the GDS numbers of each layer's drawing, pin, label and boundary purposes from the names in its KLayout layer properties (`libs.tech/klayout/tech/*.lyp`, such as `li1.pin - 67/16`).

The library's GDS and LEF are read with KLayout's Python module. KLayout's LEF reader keeps the pin and port structure: every pin shape carries the pin's name as a property, and obstructions and the cell outline land on layers of their own, so OpenDB is not needed. A few things are read from the LEF text, because KLayout does not keep them: each macro's SITE, the sites that the library LEF defines, and each pin's USE. Liberty is read for its cell and pin names only, and CDL for its `.SUBCKT` lines.

## Inputs checked before judging

Each of these stops the run with exit 2 and a message, before any check:

| input | refused when |
|---|---|
| kit | the folder does not exist, or it has no single nominal technology LEF or layer properties file |
| library | the folder, or one of its four library files, does not exist |
| LEF | its last statement is not `END LIBRARY`, or KLayout can't read it |
| GDS | it does not end with an ENDLIB record, or KLayout can't read it |
| views | a cell of the LEF is missing from the GDS or the CDL, the CDL or Liberty holds a cell that the LEF does not, or a cell's pins differ between the LEF, the CDL, the Liberty and the GDS's labels |
| cells | a cell named on the command line is not in the library; the message lists the library's cells |

A cell with no signal pin (a fill or a tap) may lack Liberty, and the GDS may hold top cells that the LEF does not name, such as the nine `sky130_ef_sc_hd` cells of the kit's hd GDS. Both go into the report's notes and are not judged.

## Report and exit code

`-o FILE` writes one JSON document: the command, the inputs with their SHA-256, the notes, each check with its status (pass, fail or error), the cells it judged and its findings, and each check that did not run with its reason. A finding has its check, cell, layer, location in um, message and kind: a finding, or a note, which is reported and leaves the exit code as it is. abut's findings also carry a class (`alone`, `junction`, `rail` or `context`). The terminal gets a line per check and its first 20 findings and notes, and says how many it left out. An error that lists names or differences gives the first few and a count of the rest, and the report holds them all, under `error_details` for an input that stopped the run and under a check's `details` for one that stopped that check. The exit code is 0 with no findings, 1 with findings and 2 when a check could not run, which includes a crash inside a check.

`--baseline FILE` takes an earlier report in which each finding to accept has a `reason` written beside it. Those findings no longer set the exit code, and the new report gives each its reason under `accepted`. Only new findings count. A baseline entry that no finding matches any more is listed under `baseline_unmatched` and printed, and a baseline that accepts a finding with no reason is refused with exit 2.

## lefgds

Each LEF pin rectangle on a routing layer must lie on the drawn metal of its own net. The net is traced from the GDS labels of the pin's name (on each layer's label and pin purposes) through the cut layers of the technology LEF, in their order, down to poly under the first cut (licon). Diffusion is left out of the trace, since it joins a transistor's source and drain. A rectangle that reaches off the drawn metal of that layer's part of the net is a finding, and so is a pin whose labels lie on no drawn shape of their layer.

A library has its own pin-shape convention, read from the majority of its cells with pins on routing layers and named in one note per run. Under the first, the GDS pin shapes that hold a label of the pin's name cover each LEF pin rectangle, as fo16's do, and a rectangle that they do not cover is a finding. Under the second, each pin has a pin shape with a label of its name on some routing layer, and the LEF rectangles reach beyond it onto the drawn metal, as the kit's hd does with one 0.17 um square at each label. There a pin with no such shape is a finding. On a tie the first convention is taken, as the stricter one.

Wells carry no metal, so a pin on nwell or pwell needs a label of its name on that well's label or pin purpose inside one of its rectangles on that well. The LEF's SIZE must equal the bounding box of the GDS's boundary layers, and every drawn shape on a routing layer must lie under a pin or an obstruction of the LEF.

## grid

Every GDS point (polygon vertices and label origins, flattened) and every LEF rectangle corner must lie on the kit's manufacturing grid, and each cell must be a whole number of its SITE wide and exactly the site high. The site comes from the kit's technology LEF or from the library's own LEF. A point off the grid on a layer that makes no mask, a text, label or pin-marker layer such as 64/5, 64/59, 68/5 or 122/16, is a note; on any other layer, and a width or height, it is a finding.

## wells

Each cell side (the left and right edges of the LEF's SIZE) is read one manufacturing grid step in from the edge, and each of nwell, nsdm and psdm gives the heights where its merged shapes cover that strip. One grid step is the shallowest notch that can be drawn, and a notch that opens onto the side leaves the strip bare however far into the cell it runs. The library's common heights of a layer are the heights that most sides of its single-row cells share, row by row with every other row flipped for a cell several rows high. Tap cells swap nsdm and psdm around their taps, so at their sides the two implants are compared together, as one cover.

A side whose heights differ from the common ones is then set beside two neighbours: a cell that draws the layer at exactly the common heights, and the cell's own mirror. The layer of both, merged, is checked with the width and spacing rules of the kit's KLayout deck (nwell.1 and nwell.2a, nsdm.1 and nsdm.2, psdm.1 and psdm.2, read from the deck's periphery statements), and nsdm overlapping psdm on diffusion is checked too. Each marker that touches the side is a finding, with its rule, its neighbour and the heights that differ; a side whose heights differ and which raises no marker beside either neighbour is a note. A notch shallower than the spacing rule is caught beside the cell at the common heights, and one of half that beside the mirror. A cell without any nwell breaks the row's nwell and is a finding. A cell without any nsdm or psdm only ends the row's implant at its sides, which is a note.

The reach of a tap comes from LU.2 and LU.3 of the kit's Magic deck (15 um from a tap to diffusion of the other type in sky130). A tap cell has CLASS CORE WELLTAP in its LEF or holds tap diffusion. A cell that holds taps of the kind a rule asks for is judged against its own taps. Every other cell is a row cell, placed anywhere between two of the library's tap cells whose left sides stand the tap pitch apart (`--tap-pitch`, 28 um by default, the fo16 bank's), and its farthest diffusion must stay under the reach. A note gives the pitch assumed and the worst distance. Only the distance along the row is counted, and the taps of the rows above and below are left out, which can only make the worst case farther. The deck measures the reach from the tap's contact, and foqa from the tap diffusion's edge, which is up to 0.095 um more lenient for fo16_tap_1.

## pins

Every signal pin of every row cell must be reachable on two or more routing-track crossings (`--points`). The tracks are those of the lowest horizontal and the lowest vertical routing layer above the pins' own, with the pitch and offset of the kit's technology LEF (met1 at 0.34 um from 0.17 um and met2 at 0.46 um from 0.23 um in sky130). A crossing over a pin counts when one of the kit's default vias from the pin's layer (the `L1M1_PR` shapes for li1) sits there with its lower shape inside the pin, its upper pad at the upper layer's spacing from other nets and obstructions, and a wire of minimum width leaving along the upper layer's direction to a side of the cell with the same clearance. Every placement along a row is tried, with x at whole sites and every other row flipped, and a crossing counts only where the tracks fall at the same place in the cell in all of them; a note says when they do not. A pin with fewer crossings is a finding, and a note names each cell's worst pin and every pin's count. Cells that are not one row high are noted and not judged.

A pin drawn on met1 is held to the via's met1 pad inside the pin, which a router would extend instead, so the check is stricter there than a router needs. Other nets' li1 under the via's lower shape is not checked.

## contacts

A connection is a piece of the overlap of a lower conductor and the layer above it that holds cuts: licon from diff (outside the gates), tap or poly (outside diff) to li1, mcon from li1 to met1, and via from met1 to met2. One that holds a single cut is a finding when a second cut of the kit's size fits in the same piece, and a note when none fits, such as the poly pads on fo16's gap track (licon.14 and licon.9 leave a band 0.215 um tall between the n and p diffusions). The second cut must lie on the grid, at the kit's cut spacing from every cut of its layer, inside both layers with the kit's enclosures, and clear of the gates (licon.11) or of diffusion (licon.14, licon.9) as its kind requires. Spacing to other cuts is kept on both axes, which is stricter than the kit's straight-line spacing at corners.

Enclosure rules come in pairs, one for every side and one that Magic calls directional (licon.5c, licon.8a, li.5, met1.5). We read the directional one as the kit's DRC decks do: it must hold on both sides along one axis, either axis. A layer with no rule for every side (li1 over licon and mcon, tap) need only hold the cut, and licon.7 is taken in tap alone, though Magic also counts a butting diffusion. Magic writes the via rules for its via contact, which is the cut grown by via.4a, so the border of the via's squares-grid line turns them back into the drawn cut.

The library's relaxed values come from `--relaxed FILE`, or from `rules.toml` in the library folder (`make gds` copies `fo16/rules.toml` into `build/fo16`). Each spacing that the file names and the check knows (difftap.3, poly.2, poly.4, licon.11, licon.2, licon.14, licon.9 with psdm.5a, licon.4, li.3, mcon.2, met1.2, difftap.9) is measured by KLayout over each flattened cell, and each distance under its relaxed value is a note. Shapes that touch are left to DRC, and the file's enclosure and width entries are named in a note as not measured. A library with no relaxed values gets the single-cut part only, and a note says so. A relaxed value under the kit's minimum, or a garbled file, stops the run with exit 2.

## abut

Magic judges one cell at a time, and nothing in the usual flow builds the neighbours that a placer creates. `foqa abut --lib DIR --pairs all` builds them for any library and runs both of the kit's decks on the result: Magic's full DRC (`drc(full)`) and the kit's KLayout deck (`libs.tech/klayout/drc/sky130A_mr.drc`, one thread, front and back end).

For N row cells there are N(2N+1) distinct left-right junctions over the flips R0 and MY, 210 for fo16's ten cells. A row holds pairs between taps (`tap A B tap C D tap ...`), so every diffusion lies within its own cell's width of a tap, and ends after the first junction past 200 um. The tested rows are stacked in alternating flips, each the neighbour of the next, with one mirrored row added below the first and one above the last, so that every cell meets a mirrored neighbour at its VPWR edge and at its VGND edge. Before the junctions, one batch places each cell over its own mirror between taps, because a cell whose n diffusion sits too near its VGND edge fails only against itself flipped (case S3 of the review). The tap cell is the library's one CLASS CORE WELLTAP cell. A library with several takes the narrowest that is one row high and holds both an n tap in the nwell and a p tap outside it, the first by name among equals, and the report names it (on hd, sky130_fd_sc_hd__tap_1, the first by name of four such cells 0.46 um wide). `--tap` names another.

The junctions are cut into batches of at most 1,600 (`--batch`), each written as its own GDS, read back and checked for its instance count and bounding box, and run in each deck as one process, side by side with `-j N`. Each tool log must end with the closing line that foqa's script prints last, and each run has a time-out (`--timeout`, seconds a batch). A miss of any of these stops the run with exit 2. `--folder` keeps the batches and tool logs, and `--resume FOLDER` skips the batches already done.

The first batch runs each cell alone beside a tap, twice: with the tap on its left (`tap A`) and on its right (`A tap`), as the other batches place it beside a tap, with every such pair 10 um from the next. Magic's full rules need the tap, because they flag the latch-up and nwell rules on any cell without one near it. A marker that lies inside the cell at the same place in both, within 5 nm in the cell's own frame, is the cell's own. It is reported once, as a finding of class `alone`. A marker that one side raises and the other does not, such as a diffusion too near the side where the tap stands, is left to the junction batches, which hold that junction too, and so is a marker across the seam or inside the tap.

In the other batches, a marker that lies inside one cell is dropped when that cell raises a marker of the same deck and rule at the same place alone (within 5 nm). Inside means within the cell's outline on the site grid, or else within the drawn extent of one cell alone, since wells and large metal reach past the outline. Every other marker is mapped back to the nearest seam between two cells or rail between two rows within nwell.2a (1.27 um, read from the kit), because Magic marks one side of a seam only, as long as the two cells there hold it between their drawn extents. A marker is never filed against a pair that does not hold it. Such a finding (class `junction` at a seam, `rail` at a rail) names both cells, their flips, the deck and the rule, at a location in the junction's own frame: the left cell's left side at x = 0 and its bottom rail at y = 0, with the row read unflipped, so it is the same in every batch. A marker that no pair holds is named by the cell it lies in, as a marker in context (class `context`), with the neighbours of the first place it was seen and the number of places. A note gives the count of findings in each class, and a PNG of each failing junction, rail or cell is written under `--pictures`.

A marker belongs to the cells whose shapes make it: those with a shape on the rule's layers (read from the rule's name, m5 or met5 for met5, diff/tap or difftap for both) within 5 nm of it, and for a spacing that one cell alone draws, the nearest other cell within the spacing that the deck's text gives, because Magic marks one side only. For Magic's rules on shapes that overlap between subcells, they are the cells whose cuts on one layer overlap another's in part. A seam or rail is named only when its two cells take in every cell that draws the marker, and a marker that several cells far apart draw is named by all of them, in context. On the kit's hd this matters, because its probe cells draw met5 and vias up to 1.26 um past their outline.

`--pairs sample --seed N --count M` draws a fixed-seed sample and reports its coverage. `make test` runs every fo16 junction, which must be clean, and pytest runs every check over the kit's hd once, abut on a fixed sample of 400 junctions (seed 1), which must run to the end; its tests read that one report. The kit's hd has 430 cells one row high, and so 370,230 junctions, which `make hd-report` runs in full (below).

Over the kit's hd, on the CI sample (seed 1, 1,600 junctions), abut gave 92 findings before these rules. 17 named the cells that make the marker, one of them a true junction fault (npc.2 between a311oi_1 R0 and and2_0 R0). 26 were met1 area markers that tapvgnd_1 and tapvgnd2_1 raise alone, filed against each neighbour in turn, and 49 were probe cells' markers pinned on pairs that can't raise them. With them, the same sample gives 66 findings: 4 alone (those met1 areas, once per deck and cell), 9 junction (the npc.2 fault, and met5 spacing between two probec_p_8 side by side), 16 rail and 37 in context, all but the npc.2 fault made by probe_p_8 and probec_p_8. A second sample (seed 20261220, 800 junctions) gives 61: 2 alone, 20 rail and 39 in context, every one of them again the tap cells' met1 area or the probe cells. `tests/cases/foqa/abut_hd_read.py` reads each finding against the decks' markers in the run's folder and the instances of its batch GDS: the cells that draw the rule's layer at the marker (or whose cuts overlap in part), the seam or rail, and the cells' own markers alone. Of a seeded sample of 12 findings (seed 1, at least two of each class), 12 name the right cells in the CI sample, and 11 in the second, where one Magic "Can't overlap those layers" marker could not be read (no cuts of two cells overlap in part there). Read whole, 64 of 66 and 59 of 61 findings name the right cells, and the rest are those Magic markers. No junction or rail finding names a pair that does not draw its marker. The runs took 2 min 13 s and 1 min 47 s with `-j 2` on 2 cores, at most 470 MB, of which the batch of cells alone took 22 s in Magic and 23 s in KLayout.

On one core, a batch of 1,600 hd junctions (built by `tests/cases/foqa/decks_hd_batch.py`, run with `taskset -c 7` and `/usr/bin/time -v`) took 51 s in Magic with each cell placed as a cell and 95 s flattened, and 38 s in KLayout placed and 34 s flattened, using at most 0.6 GB. Magic gains nearly half from the hierarchy and KLayout nothing. At 89 s a batch, the 232 batches of all hd junctions need about 5.7 CPU-hours, about 43 minutes on 8 cores.

## Rules from the plan's review

These rules came from reading the plan against the specification, and each is now kept by the checks above and their tests.

### A fault is caught only by its own finding

A planted fault counts as caught only when its foqa command exits 1 and the JSON report holds the expected check, cell and finding. The same command must exit 0 on the unpatched copy. Exit 2 (a check that could not run) is never a catch. Without this rule, the build of lefgds_pin_shift (`make lef CELL=fo16_inv_4`) leaves the copy without Liberty, foqa stops on the missing file with exit 2, and the fault would count as caught with no pin compared. The grid, wells and contacts faults are exposed in the same way. Each fault's build must therefore leave every file that its command reads, and each fault's test asserts its finding by check, cell, layer and location.

### foqa abut joins rows at both rails

Every cell in `foqa abut --pairs all` meets a mirrored neighbour at its VPWR edge and at its VGND edge: the tested rows alternate flips, each the neighbour of the next, and each cell is also placed over its own mirror. A row with a flipped row above only meets at VPWR, and a cell whose n diffusion ends 0.10 um above y = 0 would pass alone, beside every neighbour and under the flipped row, yet fail difftap.3 (0.20 um against 0.27 um) against the row below in a real block. The case is kept with a fault at the VGND edge.
