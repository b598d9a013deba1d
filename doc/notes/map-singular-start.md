# Design map points lost to a singular first iteration

## Symptom
Points of the design map ended with "ngspice failed ... see run.log" although ngspice exited
with status 0 and printed every figure. Run by hand, the point n = 7, R = RA = 30 MOhm over the
n-well (operating points at fast_1p32V_125C) and the point n = 5, R = 10 MOhm, RA = R/3 over the
substrate (typical leakage) failed this way, while the present design, n = 6, R = RA = 20 MOhm,
passed.

## Cause
The first plain Newton iteration of an operating point met a singular matrix at a node of the R
or RA chain. ngspice warned, went on to gmin stepping and converged, but the project's runner
treats any "singular matrix" line in the log as fatal.

## Fix
The map's decks set `noopiter`, so every operating point starts with gmin stepping. The two
points above then run without a warning, and their figures move by at most 0.11% (schematic,
decks of `scripts/design_map.py` run by hand with and without the option). A singular matrix
that still appears stays an error.

One point of 180 in the map of `make map` (schematic, n = 8, R = 17.5 MOhm, RA = R/3, n-well)
still meets a singular matrix during dynamic gmin stepping in its typical-corner deck and is kept
in the table as failed. Its neighbours ran.

## Note on resolution
At 27 C the typical leakage of one point moves by up to 0.5% between solver options (number of
gmin steps, KLU, pivot settings; point n = 8, R = 17.5 MOhm, RA = R/3, n-well, run by hand),
because the string's currents sit near ngspice's absolute current tolerance. Differences between
points smaller than that, such as those between n = 6, 7 and 8, are not resolved by the map.
