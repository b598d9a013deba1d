# Rail capacitance of the first drawn core broke the ramp budget

## Symptom
The first draw of clamp_core passed DRC and LVS, but Magic's extraction gave 2.01 pF between
VDD and VSS, against the 0.3 pF that the schematic had carried as an estimate. The supply ramp
rises 1.32 V in 100 ns, so 2 pF alone draws 26 uA of the 50 uA ramp_peak limit.

## Cause
Every row had its own VDD and VSS stripes on Metal3, Metal4 and Metal5, 0.25 um apart over the
whole row, and a second pair on TopMetal1 and TopMetal2 2 um apart. VDD met VSS twice in every
row, on five metals. Sidewall capacitance at 0.25 um (about 0.19 fF a um on each of Metal3 to
Metal5 in the kit's extraction rules) made up most of it.

## Fix
Odd rows are mirrored, so each VDD stripe serves two rows and VDD meets VSS once a row. Metal3
to Metal5 are now pads of each unit's via stack, 1 um from the other rail, and the lateral
current runs on the top metals alone, whose stripes are 4.1 um apart. The collector strap on
Metal2 keeps 0.78 um from the emitter strap. The extraction gives 0.63 pF between VDD and VSS.
At fast_1p32V_125C the ramp bench (signoff sim, one run each) read a peak of 41.7 uA on the
extracted core and 32.7 uA on the schematic without wire loads, and 98 and 126 nA 1 us after
the ramp.
