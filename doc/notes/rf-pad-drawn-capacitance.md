# RF pad capacitance of the drawn diodes

## Symptom
On the drawn and extracted rf_diodes the pad measures 93.8 fF at the typical corner, against
66.85 fF from the schematic with its estimated wire load of 15 fF.

## Cause
Magic finds 41.9 fF from RFPAD to the rails. The two ESD cells alone give 27.9 fF of it (their
interleaved Metal1 and Metal2), which the estimate put at 9 fF. The straps and via stacks give
the other 14 fF, close to the 6 fF that was estimated for one strap.

## Fix
None is needed to meet the 100 fF row, but the margin is 6%. The straps cannot narrow, because
they carry 1 A at the pulse density of 0.02 A/um2. Widening the gaps between the PAD strap and
the rail straps, or dropping TopMetal2 from the rail straps over the cells, are the next steps
if a change adds pad capacitance.
