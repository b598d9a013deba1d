# Model's minimum-leakage R well above the design's

## Symptom
The stretch row r_at_model_minimum reads 0.213 (fast), 0.287 (typical) and 0.375 (slow), all
at 125 C, against 0.8 to 1.2.

## Cause
With RA held at 15 MOhm the well-bias current keeps falling with R faster than the n-well
junction under the block grows. The model's minimum lies at 70.3, 52.2 and 40.0 MOhm (model
bench, extracted core, 125 C), where the junction carries 3.58 pA/um of perimeter and
0.617 pA/um2 of area at every corner. R = 15 MOhm was chosen for the tester's share, the
typical leakage and the ramp, none of which the model judges.

## Fix
None. The row gates nothing, and R stays at 15 MOhm.
