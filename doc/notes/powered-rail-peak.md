# Pulse on the powered rail

## 1. Cause

The 1 A pulse peaks higher on the powered rail than on the unpowered one, 3.455 V against
2.496 V at the slow corner (pulse_rail_powered and pulse_rail, extracted, run C of the
datasheet). The array is triggered by Miller current, and the trigger acts on the rail's rise,
not on its level.

On the 10 ns edge the collector-base capacitance of the 96 array units and the capacitance from
BASE to VSS (the array's base-emitter junctions, the string's bottom emitter, Ro and the wiring)
form a divider. Ro (20 kOhm) discharges BASE with a time constant of tens of nanoseconds, far
longer than the 1 to 2 ns that the rail takes to reach the trigger, so BASE follows a fixed
share of the rail's rise from wherever the rail started. The array conducts once BASE reaches
its turn-on voltage, 0.80 to 0.85 V at -40 C, which takes a rise of about 2.4 V. On the
unpowered rail that point lies at 2.42 V, under the flat top of 2.48 V, so the flat top sets
the peak. On the powered rail the same rise starts from the 1.08 V supply and ends at 3.455 V.

The figures below come from `make powered-peak` (run K at 2a5e1ab, before the base capacitor,
extracted blocks, slow_1p08V_m40C). The committed `sweeps/powered_peak.csv` and
`doc/powered_peak.png` were made again with the base capacitor (run V at ce24186 in the
datasheet), where BASE follows 0.556 of the rise at slow and the powered rail turns on at
2.590 V, and the unpowered rail shows no peak on the edge. The turn-on is the rail's first peak on the
line's edge, where the array's current first overtakes the line's and the rail stops following
the line, and every rise is taken from the rail's value as the line starts to rise.

| figure | powered, from 1.08 V | unpowered |
|---|---|---|
| rail at turn-on | 3.455 V | 2.422 V |
| rail's rise at turn-on | 2.375 V | 2.422 V |
| BASE at turn-on | 0.802 V | 0.850 V |
| BASE over the rail's rise | 0.338 | 0.351 |
| time from the start of the line's edge | 1.94 ns | 0.64 ns |
| macro current at turn-on | 3.5 mA | 21.1 mA |
| supply current at turn-on | 154 mA | |
| rail peak | 3.455 V | 2.496 V |
| rail, mean over 60 to 100 ns | 2.399 V | 2.480 V |

On the powered rail the supply's 10 Ohm and 10 nH take up the line's current (154 of 158 mA
at turn-on) while the macro draws only 1.4 to 7.3 mA of charging current, so the rail rises at
about 1.2 V/ns instead of 4 to 5 V/ns. The divider is capacitive, so the slower rise does not
change the share. The collector-base junction starts 1.08 V deeper in reverse, has less
capacitance, and gives a slightly smaller share (0.338 against 0.351). The flat top is the
same on both rails, since the array holds it by its own avalanche once it is on.

The RF pad pulse on a powered chip lifts VDD by 0.8 to 1.0 V more than on an unpowered one for
the same reason, because the VDD diode brings the pad's current onto the rail and the array
turns on only after the rail has risen by the same amount.

## 2. Rise above the supply by corner

The rise that the trigger needs falls with temperature, because the array's turn-on base
voltage falls while the share stays near 0.35. The table below gives pulse_rail_powered less
the corner's supply (run C) and the turn-on of run K, which reproduces run C's peaks to the
millivolt.

| corner | supply | pulse_rail_powered (run C) | rise above the supply | BASE at turn-on (run K) | BASE over the rise (run K) |
|---|---|---|---|---|---|
| typ_1p20V_27C | 1.20 V | 3.241 V | 2.041 V | 0.736 V | 0.361 |
| slow_1p08V_m40C | 1.08 V | 3.455 V | 2.375 V | 0.802 V | 0.338 |
| fast_1p32V_125C | 1.32 V | 2.875 V | 1.555 V | 0.586 V | 0.376 |

The unpowered rail, run alone at the typical and fast corners through the same deck and read
by the same measure (run K2), turns on after a rise of 2.158 and 1.816 V with shares of 0.366
and 0.387. Its faster edge needs more array current before the rail stops following the line
(32 and 52 mA against 5.5 and 3.8 mA), so BASE turns on higher (0.790 and 0.703 V) and the rise
is 0.12 and 0.26 V larger than on the powered rail.

The share of 0.34 to 0.39 belongs to this array of 96 npn13G2 units (Nx = 4) with Ro of
20 kOhm and its string. An array of other devices, another Ro or another supply, such as the
3.3 V variant's, has a divider of its own and needs its own run, and its rise above the supply
must be taken corner by corner.

## 3. Design attempts

Each attempt changed the extracted clamp_core of a signoff run folder and ran that folder's
deck again in plain ngspice with the same header, one bench at one corner (run E). The peak is
the surge_base bench at slow_1p08V_m40C, the ramp rows the ramp bench and leak_hot the leakage
bench at fast_1p32V_125C, and the unpowered pulse the pulse_base bench at slow_1p08V_m40C. The
first row is the design as drawn.

The cmim's capacitance is given at the typical corner, and the kit scales it by 1.1 at the
slow corner and by 0.9 at the fast one. Ro is the two rppd legs of the extraction, resized
together from 78.5 um each.

| attempt | change | powered peak | BASE over the rise | ramp_peak | ramp_settled | BASE peak on the ramp | leak_hot | unpowered peak |
|---|---|---|---|---|---|---|---|---|
| 0 | none, as drawn | 3.455 V | 0.338 | 40.35 uA | 97.72 nA | 0.147 V | 129.47 nA | 2.496 V |
| 1 | cmim 18 by 18 um, VDD to BASE (0.49 pF) | 2.801 V | 0.480 | 42.02 uA | 98.22 nA | 0.241 V | 129.47 nA | 2.494 V |
| 2 | cmim 24 by 24 um (0.87 pF) | 2.586 V | 0.557 | 42.91 uA | 98.64 nA | 0.306 V | 129.47 nA | 2.494 V |
| 3 | cmim 27 by 27 um (1.10 pF) | 2.502 V | 0.590 | 43.52 uA | 98.92 nA | 0.343 V | 129.47 nA | 2.494 V |
| 4 | cmim 30 by 30 um (1.36 pF) | not run | | 52.18 uA, missed | 99.24 nA | 0.382 V | not run | not run |
| 5 | cmim 36 by 36 um (1.95 pF) | not run | | 135.2 uA, missed | 100.1 nA | 0.461 V | not run | not run |
| 6 | Ro 10 kOhm (rppd legs of 39.1 um) | 3.522 V | 0.331 | 40.35 uA | 97.39 nA | 0.076 V | 129.61 nA | 2.499 V |
| 7 | Ro 40 kOhm (rppd legs of 157.3 um) | 3.436 V | 0.343 | 40.36 uA | 98.73 nA | 0.248 V | 129.20 nA | 2.494 V |

Attempts 4 and 5 miss ramp_peak, so their peaks were not run. The string was not changed in a
run, for the reason given below.

With the 24 by 24 um cmim the powered peak falls at every corner, and the RF pad's powered
pulse falls with it, as the table below shows (run E). The other RF pad rows at the slow corner
did not move (pad 9.315 V above VDD and 6.856 V below VSS, share through the VDD diode 0.99987,
0.134 of the charge by the VDD pin).

| figure | corner | as drawn | cmim 24 by 24 um |
|---|---|---|---|
| pulse_rail_powered | typ_1p20V_27C | 3.241 V | 2.525 V |
| pulse_rail_powered | slow_1p08V_m40C | 3.455 V | 2.586 V |
| pulse_rail_powered | fast_1p32V_125C | 2.875 V | 2.388 V |
| rfpad_pulse_rail_powered | slow_1p08V_m40C | 3.448 V | 2.601 V |
| function_release | slow_1p08V_m40C | 0.134 nA | 0.128 nA |
| surge_start_settled | slow_1p08V_m40C | 0.0067 nA | 0.0075 nA |

The last two rows come from the whole surge bench, which runs 1 us past the pulse. The other
corners of function_release and the stiff-supply surge were not run with the cmim.

A capacitor from VDD to BASE raises the share, so the rail needs less rise before the array
turns on, and it also adds to the share of the supply ramp. On the 100 ns ramp BASE sits near
Ro times the coupled current, and above about 0.3 V at 125 C the array starts to conduct, so
ramp_peak rises steeply between 24 and 30 um. The cmim has no DC path in the kit's model, so it
leaves the leakage alone. Ro barely moves the peak, because its current is small beside the
Miller current during the edge, and a smaller Ro makes the peak worse. The string cannot help on
this edge. At the moment the array reaches 0.1 A the string carries 0.003% of Ro's current at
the slow corner (the datasheet, Table 4.3, run T), because RA starves it, and every string of
the trigger map that conducts more (RA of 30 kOhm or less) leaks 227 nA or more at 125 C (the
datasheet, Table 4.4, run G).

The 24 by 24 um cmim is the candidate. It lowers the powered peak at the slow corner from
3.455 to 2.586 V, about 0.09 V over the unpowered peak, and leaves ramp_peak at 42.91 uA. The
ramp row is judged at the fast corner, where the kit takes the cmim at 0.9 of its typical
value, but a part can pair fast transistors with a cmim at the other end of its range. At 1.1
of its typical value (0.95 pF) the 24 um cmim is still smaller than the 27 um one at the fast
corner (0.99 pF, 43.52 uA). The 27 um cmim gains 84 mV more, but at 1.1 of its typical value
(1.21 pF) it matches the 30 um cmim at the fast corner (1.22 pF), which misses the row.

No row judges the cost that the cmim brings to normal operation. With a share near 0.56, a step
on the supply of about 1.5 V, faster than the tens of nanoseconds of Ro's time constant, turns
the array on. The holding voltage (1.595 V at the fast corner) lies above the supply, so the
array lets go after such a step.

The fix is the 24 um candidate, drawn in the core. A 24 um square does not fit under the
resistor block, so the cmim is drawn 28.8 by 20 um, which has the same capacitance in the kit's
model (0.868 pF typical), inside the core's outline and without a change to its area. The table
below gives the drawn core's extraction (run W, design note Base capacitor) beside run E.

| figure | corner | as drawn before | cmim 24 by 24 um (run E) | drawn cmim 28.8 by 20 um (run W) |
|---|---|---|---|---|
| pulse_rail_powered | typ_1p20V_27C | 3.241 V | 2.525 V | 2.530 V |
| pulse_rail_powered | slow_1p08V_m40C | 3.455 V | 2.586 V | 2.590 V |
| pulse_rail_powered | fast_1p32V_125C | 2.875 V | 2.388 V | 2.391 V |
| rfpad_pulse_rail_powered | slow_1p08V_m40C | 3.448 V | 2.601 V | 2.605 V |
| ramp_peak | fast_1p32V_125C | 40.35 uA | 42.91 uA | 43.08 uA |
| ramp_settled | fast_1p32V_125C | 97.72 nA | 98.64 nA | 98.68 nA |
| leak_hot | fast_1p32V_125C | 129.47 nA | 129.47 nA | 129.47 nA |
| pulse_rail | slow_1p08V_m40C | 2.496 V | 2.494 V | 2.494 V |

## 4. Runs

Run K was `make powered-peak` at commit 2a5e1ab (extracted blocks): signoff sim of
benches/surge_base.sp at the three corners and benches/pulse_base.sp at slow_1p08V_m40C
through benches/sweeps.toml. The two decks are the circuits and stimuli of surge.sp and
pulse.sp, stopped after their peak windows, with BASE and the currents written out. Their
rail peaks equal pulse_rail_powered and pulse_rail of run C at every corner run.

Run K2 was `signoff sim benches/sweeps.toml pulse_base` at typ_1p20V_27C and at
fast_1p32V_125C, one corner a run, at commit 60f0081 (extracted blocks), with its tables read by
`railclamp.trigger.turn_on`. Its rail peaks (2.409 and 2.282 V) equal pulse_rail of run C.

Run E took the run folders that signoff sim leaves, with the sources of commit 865f797
(extracted blocks): surge_base and pulse_base through benches/sweeps.toml, as in run K,
rfpulse_powered and surge of signoff/railclamp.toml at slow_1p08V_m40C, and ramp and leakage at
fast_1p32V_125C. It added the change to clamp_core in their cells.spice and ran their run.sp in
ngspice with signoff's spiceinit. Each unchanged folder reproduces its bench's figures of run C. Each attempt is the
drawn extraction with one device added or resized, not a drawn layout, so its wiring and the
capacitance of the added device's plates are not in the figures.

Run W was `signoff sim signoff/railclamp.toml BENCH --corner NAME -j 1` at commit 688b926
(extracted blocks, the core with its drawn cmim), one bench at one corner: surge at all three corners, pulse and
rfpulse_powered at slow_1p08V_m40C, ramp and leakage at fast_1p32V_125C.
