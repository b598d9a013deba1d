# Model chain solver overshooting its exponentials

## Symptom
The first cut of `railclamp/model.py` solved the nodal equations of the chain with
`scipy.optimize.root` (hybr, then lm) on currents scaled by the magnitudes meeting at each
node. It stopped with "the chain has no solution at 0.110 V" on the first step of the supply
continuation, with overflow warnings from `expm1`, for the fit of fast_1p32V_125C at 125 C.

## Cause
A full Newton or dogleg step moved a junction by far more than a volt, where the exponential
overflows, and the scaled residual gave the solver no way back.

## Fix
The chain is solved by Newton's method on the node voltages with every step cut to 30 mV, as a
circuit simulator limits its junction steps, from a continuation in supply (twelve steps) or
from a neighbouring solution during the R search. The same fit then converged in 5 to 6
iterations at each supply step and gave WELL at 0.6397 V against 0.6390 V on the extracted
transistors (model bench at fast_1p32V_125C, 125 C). It converges at every point of the R
search from 100 kOhm to 1 GOhm at all three corners.
