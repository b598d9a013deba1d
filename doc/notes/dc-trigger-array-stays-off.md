# No DC trigger below breakdown

## Symptom
With current forced into the unpowered rail in DC, the rail reads 9.47 V at 1 uA and 10.60 V
at 1 mA at typ_1p20V_27C (5.49 V and 10.41 V at fast_1p32V_125C, extracted core). BASE stays
at 21 to 34 mV, so the main array never turns on, and the current flows through a path that
breaks down near 10.4 V.

## Cause
The string's current is limited by RA and R (15 MOhm each), which allow well under a
microampere, while Ro (20 kOhm) needs about 35 uA to lift BASE to a junction drop. In every
pulse the array is turned on by the Miller current of its base-collector capacitance and held
by its own avalanche. A DC current gives neither, and neither does a slow enough edge. The
breakdown path at 10.4 V was not identified in this run. WELL stays near 1.58 V (typical).

## Fix
None in the design yet. The DC figures are recorded in `sweeps/dc_trigger_points.csv`, and
the trigger of slow edges in `sweeps/pulse_1us_edge.csv`.
