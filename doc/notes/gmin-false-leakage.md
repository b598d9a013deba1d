# Default gmin tripled the typical leakage

## Symptom
The first leakage run at typ_1p20V_27C read 6.6 nA with n = 4 and R = RA = 10 MOhm, where the
hand estimate was near 2 nA. Almost all of it flowed through R into the bottom string device.

## Cause
ngspice places gmin (1e-12 S by default) across every junction. The upper string devices carry
well under a picoampere at 27 C, so that conductance, not the junction, set their current. It
shunted the upper devices, left more of the rail across the bottom two, and their Darlington
gain multiplied it. A single string at the typical corner read 6.27 nA with gmin = 1e-12,
2.03 nA with 1e-14, 1.88 nA with 1e-15 and 1.86 nA with 1e-16 and below.

## Fix
Every simulation of the project runs with gmin = 1e-15 (the `[spice]` options of the
configuration and the design map's own decks). The device tables use 1e-18.
