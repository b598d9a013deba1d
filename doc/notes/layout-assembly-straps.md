# Assembly: strap stacks and the TopMetal2 run beside RFPAD

Symptom: the first assembled GDS failed the kit's DRC with three M3.c1 errors
(Metal3 endcap over Via2) at the RTOP via stacks on clamp_core and test_path,
and the project's rule count found one TopMetal2 wide-line fault between the
RFPAD and VSS straps under rf_diodes.

Cause: the Metal3 strap started at the pin label, so the half of each via stack
behind the label had no Metal3 over it. rf_diodes keeps its RFPAD and VSS
straps 4.76 um apart, which is legal over their 40 um run, but both straps were
carried 21 um further down to the macro's edge and the VSS rail, and the common
run passed 50 um, where TopMetal2 needs 5 um.

Fix: the strap's metal is drawn over the whole stack box, and a TopMetal2 strap
that runs beside another strap of the same block steps back to 5 um from it
(10.16 um wide, 0.0197 A/um2 at 1 A). Both checks pass on the rebuilt GDS.

A third case was mended before any run: a strap that joins a rail carried its
own TopVia2 array into the rail, on a grid other than the rail's. Each strap's
array now stops 0.1 um short of the rail.
