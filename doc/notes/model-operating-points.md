# Block and macro operating points of the model bench

## Symptom
At typ_1p20V_27C and slow_1p08V_m40C, both at 125 C, the model bench stopped on "ngspice failed"
in its block deck (timestep too small at the Gummel device, whose every terminal started at
0 V) and in its whole-macro deck (a singular matrix at an array device during dynamic gmin
stepping, after which the operating point did converge). Later, in `make model-curves`, the
saturated sweep failed its first point at fast_1p32V_125C, 27 C, under every stepping scheme.

## Cause
With gmin at 1e-15 S the internal nodes of an npn13G2 at femtoamperes are close to floating.
Whether an operating point meets a singular matrix depends on the stepping scheme and on how
many such devices share the matrix, and the project's runner counts every singular matrix as
a failure.

## Fix
Each sweep runs one device in a deck of its own (Gummel, saturated, one array unit scaled by
the 96 units, the resistors with the well and the side paths), and each deck starts from a
non-zero bias. A deck that fails is run again with `noopiter gminsteps=20`, then `noopiter`,
then `rshunt=1e20`, and the first clean log is used. The shunt of 1e-20 S to ground moves no
current that the model reads by more than 1e-19 A. With these, every deck ran at the three
corners at 125 C and at the 18 corner and temperature points of `make model-curves`.
