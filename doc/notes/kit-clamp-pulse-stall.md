# The kit's rail clamp stalls on the pulse

## Symptom
The 1 A pulse on the kit's sg13g2_IOPadVdd gives no rail voltage at either corner. A first
run of the fast-corner pulse was stopped after 68 minutes of one core with the transient still at 0.229 ns of the 10 ns edge,
advancing by steps near 1e-17 s.

## Cause
Not found. ngspice accepts the tiny steps, so it never reports "timestep too small". The same
cell already stalled near 19 to 25 ns of a 100 ns supply ramp at the typical and fast corners.

## Fix
A step floor (`.options delmin=1e-15`) did not end the stall within 8 minutes, and a run cut
off by a time-out would be a limit in seconds. `make kit-clamp` therefore measures only the
leakage, and its CSV states that the pulse was not simulated.
