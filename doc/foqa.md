# foqa: rules for the checks

foqa is not built yet. These rules come from reading the plan against the specification, and each has a row in `signoff/pending` until the part that it governs lands with a test case for it.

## A fault is caught only by its own finding

A planted fault counts as caught only when its foqa command exits 1 and the JSON report holds the expected check, cell and finding. The same command must exit 0 on the unpatched copy. Exit 2 (a check that could not run) is never a catch. Without this rule, the build of lefgds_pin_shift (`make lef CELL=fo16_inv_4`) leaves the copy without Liberty, foqa stops on the missing file with exit 2, and the fault would count as caught with no pin compared. The grid, wells and contacts faults are exposed in the same way. Each fault's build must therefore leave every file that its command reads, and each fault's test asserts its finding by check, cell, layer and location.

## foqa contacts lists every single cut

`foqa contacts` lists every connection that rests on one cut. Where a second cut fits, it is a finding and sets exit 1. Where none fits, it is a note, which leaves the exit code as it was. fo16 itself has the second kind: each poly contact on the gap track of fo16_inv_4 holds one licon, because licon.14 and licon.9 leave a band 0.215 um tall between the n and p diffusions, and the output strap leaves no room for a second licon across. Both kinds get a case in `tests/cases/`.

## foqa abut joins rows at both rails

Each tested row in `foqa abut --pairs all` gets a flipped row above it and another below it, so that every cell meets a mirrored neighbour at its VPWR edge and at its VGND edge. A row with a flipped row above only meets at VPWR, and a cell whose n diffusion ends 0.10 um above y = 0 would pass alone, beside every neighbour and under the flipped row, yet fail difftap.3 (0.20 um against 0.27 um) against the row below in a real block. The case is kept with a fault at the VGND edge.
