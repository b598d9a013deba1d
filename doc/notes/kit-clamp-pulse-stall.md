# The kit's rail clamp stalls on the pulse

## Symptom
`make kit-clamp` gives the leakage of the kit's sg13g2_IOPadVdd at both conditions but no
rail voltage for the 1 A pulse at either corner, which both end at that time-out. A first run of the fast-corner pulse, without a limit, was
stopped after 68 minutes of one core with the transient still at 0.229 ns of the 10 ns edge,
advancing by steps near 1e-17 s.

## Cause
Not found. ngspice accepts the tiny steps, so it never reports "timestep too small". The same
cell already stalled near 19 to 25 ns of a 100 ns supply ramp at the typical and fast corners.

## Fix
A step floor (`.options delmin=1e-15`) did not end the stall within 8 minutes. The script
therefore leaves the pulse to the project runner's time-out of 600 s and writes the row as
stalled, with no rail voltage.
