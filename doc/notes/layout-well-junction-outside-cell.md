# Test path's well junction kept out of the cell

## Symptom
With a ddnwpsub for the PMOS well written into test_path, `signoff extract` and the drawn
checks stopped at once: "the schematic of test_path has no .subckt ddnwpsub". The same line
in the project's completed netlist stopped the check of an `extracted` netlist in the same way.

## Cause
signoff reads a cell's schematic and any given extraction through its own list of kit devices,
and ddnwpsub is not on that list. The kit's own ddnwpsub subcircuit cannot stand in, because its
inner diodes use models that signoff reads as ideal elements. Magic has no n-well junction
either, so neither side of the comparison can hold the junction.

## Fix
The junction sits one level up, as clamp_core's does in clamp_well: `xtpwell` in
`cells/railclamp.spice`, sized from the drawn well (9.7 by 5.6 um, 54.32 um2 and 30.6 um).
`scripts/draw_test_path.py` refuses to draw when that line differs from the drawn well, and
`tests/test_draw_test_path.py` checks both. `railclamp.extraction` can still add a junction for
every drawn well, for a netlist that is simulated outside signoff's checks.

Both junctions have since moved out of the macro's schematic into the well include that
`scripts/draw_railclamp.py` writes from the drawn wells (`cells/railclamp_wells.spice`,
`xtest_well` for this well), and the script's check reads that line (see the note on the
assembly's ddnwpsub).
