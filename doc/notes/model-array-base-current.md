# Main array base current that falls as BASE rises

## Symptom
The first array fit took the base current of the main array as its value at BASE = 0 plus an
exponential, and refused the sweep at fast_1p32V_125C, 125 C, because only four points rose
above the off current.

## Cause
At VCB near VDD the weak avalanche of the npn13G2 card draws base current out of the array as
its collector current grows. Between 0 and 0.4 V on BASE the array's base current goes from
-0.75 nA to -13.5 nA (96 units, block sweep of the model bench), so it never rises.

## Fix
The base current is the off value plus a signed share of the collector's rise, fitted by least
squares over BASE up to 0.25 V (-0.0016 at the fast corner, 125 C). At the design point BASE
sits at 1.7 mV, so the share moves the total by far less than 0.1%.
