# RF diodes: pad voltage and return path during a pulse

## 1. Problem

The cards of the 2 kV ESD cells carry a series resistance of 289.6 Ohm (pad to VDD)
and 200 Ohm (VSS to pad) per unit area, which is 8.3 Ohm and 5.7 Ohm for the 35 um2
cells. At 1 A the DC forward drop is therefore 9.35 V and 6.86 V at 27 C, not the
1 to 2 V of a junction. On a positive pulse the pad rises about 12 V above VSS,
which is past the 11.3 V reverse breakdown of the VSS diode. Part of the pulse then
returns through the VSS pin instead of the VDD pin.

The share that returns through VDD depends on how far VDD itself rises, since the
rail clamp is not in the rfpulse testbench. The cases below were simulated at the
typical corner with the pulse forced through 1.5 kOhm.

| pulse | supply | VDD peak | pad above VDD | share through VDD |
|---|---|---|---|---|
| 1.0 A | 2 Ohm, 10 nH | 3.8 V | 8.98 V | 0.965 |
| 1.33 A (2 kV HBM peak) | 2 Ohm, 10 nH | 4.1 V | 10.0 V | 0.825 |
| 1.0 A | 10 Ohm, 10 nH | 7.7 V | 6.36 V | 0.663 |

With a 10 Ohm supply the testbench measures its own supply rather than the diodes.
The negative pulse returns through VSS in full in every case, since the pad then
sits 6.8 to 8.7 V below VSS and the VDD diode breaks down only at 11.8 V.

## 2. Fix

The testbench forces 1 A for 100 ns with 10 ns edges, which is the event at which
the specification holds the rail. The supply is 2 Ohm and 10 nH, so VDD peaks at
3.7 to 4.0 V, within the 4.0 V that the rail may reach at 1 A. The figures are listed below.

| corner | pad above VDD | pad below VSS | share through VDD | share through VSS |
|---|---|---|---|---|
| typ_1p20V_27C | 8.98 V | 6.84 V | 0.965 | 1.000 |
| slow_1p08V_m40C | 8.99 V | 6.86 V | 0.963 | 1.000 |
| fast_1p32V_125C | 9.11 V | 6.80 V | 0.985 | 1.000 |

A receiver on RFPAD sees these voltages in full. The cell choice cannot lower them
within the capacitance and leakage shares, so any thin-oxide gate on the pad needs
protection of its own.
