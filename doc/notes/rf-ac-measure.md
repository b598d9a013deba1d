# RF diodes: measurement traps in the pad and table decks

## 1. Problem

The first capacitance testbench stopped in ngspice with `no data saved for A.C. Small
signal analysis`. It measured `ir()` and `ii()` of a sense source at a single
frequency. ngspice warned `can't parse` for the `vr()` and `ir()` vectors that the
measures name and then saved nothing, with a CCVS and node voltages as well. With an
explicit `.save`, a `find ... at=` on a one-point sweep fails as `out of interval`.

The diode table first gave leakage at 27 C and -40 C that came from the solver, not
the model. ngspice places gmin (1e-12 S by default) across every junction, which is
1.2 pA a diode at 1.2 V. Lowered to 1e-15 S it still gave 1.2 fA a diode, and at
1e-21 S the default abstol of 1 pA left a pair current of -2.8e-17 A, the difference
of two source currents at equal voltage.

## 2. Fix

The pad current is turned into a node voltage by a CCVS, the sweep holds three points
around 100 MHz, and the two nodes are saved explicitly. The warning about `vr` still
appears and is harmless. The table runs with gmin and abstol at 1e-21, and the pair
with RFPAD at VDD is fed by one source. Leakage under 1 fA in the table is the model's
value or the solver's floor and has no physical weight.
