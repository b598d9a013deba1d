# DC trigger sweep at the slow corner

## Symptom
`make dc-trigger` gave no figures at slow_1p08V_m40C. ngspice reported a singular matrix at
an R segment node of the extracted core, then failed gmin stepping, source stepping and the
transient operating point (timestep too small).

## Cause
At -40 C the string carries femtoamperes, and no operating point of the unpowered macro
converges, as already seen on the surge benches at this corner. The first sweep started at
1 nA. A second sweep started at 20 mA and stepped down, so the first point would have the
array or a breakdown path conducting, and it failed the same way.

## Fix
None yet. The points table names the corner as not simulated with ngspice's reason, and the
curve holds the typical and fast corners only.
