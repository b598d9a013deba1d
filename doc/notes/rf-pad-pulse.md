# RF diodes: pad voltage and return path during a pulse

## 1. Problem

The cards of the 2 kV ESD cells carry a series resistance of 289.6 Ohm (pad to VDD)
and 200 Ohm (VSS to pad) per unit area, which is 8.3 Ohm and 5.7 Ohm for the 35 um2
cells. At 1 A the DC forward drop is therefore 9.35 V and 6.86 V at 27 C, not the
1 to 2 V of a junction. On a positive pulse the pad rises about 11.5 V above VSS,
which is at the 11.3 V reverse breakdown of the VSS diode, so part of the pulse can
return through VSS without crossing the rail clamp.

The first rfpulse testbench stood a 2 Ohm, 10 nH supply in for the rail clamp. The
current forced into RFPAD therefore never met the macro's own clamp, and the pad
voltage and return shares were those of a supply that the chip does not have. With
a 10 Ohm supply VDD rose near 8 V and only 0.66 of the pulse crossed the VDD diode.

## 2. Fix

Two testbenches now hold the whole railclamp (core, well junction, test path and RF
diodes), one copy for each polarity, and each copy sits behind the drawn rail
resistance of clamp_rails. The pulse is 1 A for 100 ns with 10 ns edges, forced
from 1.5 kV through 1.5 kOhm. The cases are listed below.

| bench | VDD | pulses |
|---|---|---|
| rfpulse | no outside connection, held by the macro alone | +1 A and -1 A |
| rfpulse_powered | {vdd} behind 10 Ohm and 10 nH | +1 A and -1 A |

The shares are charges over the whole 300 ns run, taken from the pad diodes' own
currents, so displacement currents cancel. On the unpowered chip the VDD pin carries
nothing, and the share through VDD is the charge that crosses the VDD diode onto the
rail and down the clamp.

All four cases were first one deck. At fast_1p32V_125C it stopped with a time step
too small at 10.18 ns in the powered positive case, and the error voided every
figure of the deck. Each pair alone converges with the same options, so the powered
chip has its own deck. The unpowered deck takes about 45 s of one core and the
powered one about 12 s.

## 3. Results

The figures below are from `signoff sim signoff/railclamp.toml rfpulse
rfpulse_powered --corner NAME --samples 0` at commit 06e9124, on the extracted
clamp_core with the drawn rails of clamp_rails and the schematics of test_path and
rf_diodes.

| figure | typ_1p20V_27C | fast_1p32V_125C | slow_1p08V_m40C | limit |
|---|---|---|---|---|
| pad above VDD, unpowered | 9.29 V | 9.24 V | 9.31 V | 10 V |
| pad below VSS, unpowered | 6.84 V | 6.80 V | 6.86 V | 7.5 V |
| VDD peak, unpowered | 2.24 V | 2.07 V | 2.37 V | 4.0 V |
| pad above VSS, unpowered | 11.49 V | 11.25 V | 11.63 V | |
| share through the VDD diode, unpowered | 1.000 | 1.000 | 0.9997 | 0.9 |
| share through the VSS diode, unpowered | 1.000 | 1.000 | 1.000 | 0.99 |
| pad above VDD, powered | 9.29 V | 9.24 V | 9.32 V | 10 V |
| pad below VSS, powered | 6.84 V | 6.80 V | 6.86 V | 7.5 V |
| VDD peak, powered | 3.15 V | 2.87 V | 3.37 V | 4.0 V |
| share through the VDD diode, powered | 1.000 | 1.000 | 0.99995 | 0.9 |
| share through the VSS diode, powered | 1.000 | 1.000 | 1.000 | 0.99 |
| share leaving by the VDD pin, powered | 0.104 | 0.074 | 0.128 | |

Every row is met at the three project corners. The pad rises 11.2 to 11.6 V above
VSS on the positive pulse, at the VSS diode's breakdown voltage, and that diode
takes at most 0.04% of the charge (slow corner). The powered chip's VDD peaks 0.8
to 1.0 V higher than the unpowered one, 0.63 V under the rail limit at the slow
corner. The array's
Miller trigger needs about the same rise of the rail from the supply as from zero, as the
note Pulse on the powered rail (Section 1) shows.

A receiver on RFPAD sees the pad voltages in full. The cell choice cannot lower them
within the capacitance and leakage shares, so any thin-oxide gate on the pad needs
protection of its own.
