# First-cut sizes that missed

## RA equal to R, four string devices
The first core used n = 4 and R = RA = 10 MOhm, after the hand calculation of the plan. With
gmin at 1e-15 it met leak_hot (157 nA) and leak_typ (1.88 nA), but two rows missed on the
schematic:

- ramp_settled read 254 nA at fast_1p32V_125C, because RA's own body charges after the ramp
  just as R's does;
- leak_typ_mismatch read up to 2.13 nA, with 2 of 16 samples over 2 nA.

The design map showed that RA = R/3 keeps most of RA's benefit at 125 C (173.5 nA) and brings
the current 1 us after the ramp to 158 nA, and that six string devices lower the typical
leakage to 1.42 nA with no change at 125 C. The core now uses n = 6, R = 10 MOhm and
RA = 3.33 MOhm, which gives 154.8 nA after the ramp and 1.34 to 1.60 nA over the 16 samples.

## Miller share of the base drive
The pulse bench first computed the Miller current from the array's base-collector capacitance
(the VBIC `cbc` and `cbcx` outputs) times the slope of the collector-base voltage. It came out
negative while the rail was rising, which is not physical, and the cause was not found. The
bench now prints only the string's and Ro's currents and the string's share of what Ro carries,
and says that Miller and avalanche current are not separated.
