# CI time: the stiff surge at the slow corner

## Symptom
The clean-clone run of `.ci/run` at f547606 took 2037 s on 8 cores, over the 30 minutes that
CI aims at, where the run at 234eae0 took 496 s. signoff's spec check of railclamp.toml took
1816 s of it. From the run folders' times, the surge_stiff bench at slow_1p08V_m40C ran for
1523 s alone, against 358 s at the typical corner and 621 s at the fast corner. The surge
bench on the 10 Ohm supply took 382, 432 and 895 s.

## Cause
Not found. Between the two runs the test path and the RF diodes moved from their schematics to
their extractions, and the array gained 96 ballast resistors and their emitter nodes. The slow
corner's surge benches start by ngspice's transient fallback (surge_start_slow in the pending
list), and the stiff supply's 0.1 Ohm then drives the pulse's edges into a circuit that
starts away from its operating point. No run was made to separate these causes.

## Fix
None yet. Every row is still met and CI passes within its 120-minute bound. A shorter
transient after the pulse, or a settled start at the slow corner, would be the first things to
try.
