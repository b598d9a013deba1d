# Model bench rejected the macro once the test path and RF diodes were extracted

## Symptom
With test_path and rf_diodes taken from their layouts, the model bench stopped at the fast
corner under all four operating-point options: "ngspice failed ... see run.log". The log held
the macro's figures (129.47 nA at 10 and 20 us, the leakage bench's figure) and, below them,
singular-matrix warnings in the core's resistor chain and HBT nodes.

## Cause
ngspice writes its warnings to standard error, which the runner appends after the figures. The
warnings come from the start of the run: the first Newton solution of the operating point
meets a singular matrix, dynamic gmin stepping fails, and true gmin stepping completes. The
runner rejects any log with "singular matrix". The schematic blocks happened to converge at
the first gmin stepping, but the extracted ones, with the same devices in another order, did
not. Four more option sets run by hand (klu, gminsteps=100 without the first iteration, and
rshunt=1e15 with and without it) each still met a singular matrix, and rshunt=1e15 moved the
figure by 0.01 nA.

## Fix
The macro deck alone accepts an operating point that meets a singular matrix when the last
stepping after it completes (`railclamp.ngspice.failed`, tests in
`tests/test_ngspice_values.py`). Its figure comes from 20 us of transient and must agree with
the one 10 us earlier within 1%, so a poor start cannot pass unseen. Every other deck keeps
the strict rule. The test path's PMOS well, which now sits in the top level, is added to the
model's test-path current with the fitted well law.
