# Surge operating point at the slow corner

## Symptom
At slow_1p08V_m40C the surge and stiff-surge benches find their operating point only through
ngspice's transient fallback, after gmin and source stepping fail, and signoff notes it.

## Cause
At -40 C the string devices carry currents near 1e-20 A, so WELL, the string's inner nodes and
the RTOP chain have almost no conductance to either rail before the pulse.

## Fix tried
A nodeset of WELL and RTOP at the rail, a nodeset of every string node on a linear divider, and
200 gmin steps all left the fallback in place and gave the same readings to four digits
(1.058 nA before the pulse, 6.801 nA after it), so the figure after the pulse does not depend
on the start. The fallback stays, and signoff's note on it is expected at this corner.
