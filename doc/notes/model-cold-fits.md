# Model fits at 27 C and colder

## Symptom
In `make model-curves` the fits at 0 C and -40 C were refused: the base-emitter base current
missed its two-exponential form by up to 0.8 in log, and the array's collector rise by up to
0.9. At 27 C the model read 15 to 25% below the whole-macro schematic.

## Cause
At these temperatures the base currents of a string device below a few tenths of a volt are
the gmin of 1e-15 S that ngspice puts across each junction (2.0e-15 S at the base, 1.0e-15 S at
the collector, from the Gummel sweep at typ_1p20V_27C, -40 C), and the array's collector first
falls as BASE rises, through the same shunt. At 27 C the fitted transfer current misses the
Gummel sweep by up to 2.6% between 0.3 and 0.4 V, and six stages of the string compound that.
The currents there also sit near ngspice's absolute current tolerance of 1 pA.

## Fix
Both base-current fits carry a fitted shunt conductance, and the array's rise is fitted only
where it exceeds a fifth of the off current. Every fit from -40 to 125 C now passes. The gap at
27 C remains (model over schematic 0.82 typical, 0.85 slow, 0.77 fast) and is shown in
`doc/model_curves.png`. A reverse Early term on the transfer current was tried and removed,
because it did not close the gap. The model bench judges 125 C only, where the three corners
agree within 0.1%.
