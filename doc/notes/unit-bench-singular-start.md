# Unit bench runs voided by a singular operating point

## Symptom
Two of 16 mismatch samples of the unit_share bench (samples 8 and 14 at fast_1p32V_125C) exited
with an error although their transients had finished and printed the rail peak.

## Cause
The operating point of the unpowered macro met a singular matrix at two rhigh nodes of R, and
ngspice recovered by dynamic gmin stepping. The project's runner counts any singular matrix as
a failure, as it should for a run that may have started wrong.

## Fix
The bench runs its deck through the same operating-point fallbacks as the model bench
(ngspice.run_clean: noopiter with gmin steps, noopiter, then a 1e-20 S shunt). All 16 samples
then ran.
