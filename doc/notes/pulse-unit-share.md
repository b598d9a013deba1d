# Pulse: current share of the array units

## 1. Figures

The main array is 96 separate npn13G2 instances (Nx = 4), so every mismatch sample
draws each unit's own area factor (sigma 10% in the kit's mismatch library). The
pulse_units testbench drives the pulse of the pulse testbench, saves the collector
current and thermal node of every unit, and writes them to one table in the run
folder, from which the post script (railclamp.measure pulse) prints the figures
below. Its probes name devices of the schematic, which the extraction renumbers, so
it runs with --schematic only, and the rail row stays on the pulse testbench.

| figure | meaning |
|---|---|
| unit_share | largest unit collector current over the mean of the 96, averaged over 60 to 100 ns |
| unit_share_low | smallest unit current over the mean |
| unit_tj_hot_c | hottest junction at 110 ns, the end of the flat top, in C |
| unit_rise_share | hottest unit's temperature rise over the mean rise at 110 ns |
| unit_hog, unit_hot | unit numbers of the largest current and of the hottest junction |

## 2. Limit

The unit share is held to at most 1.2. This is the current-sharing target that the
rails are drawn for (equal metal to every unit), and it bounds the largest unit's
emitter current at 1.2 times the mean of 2.7 mA an emitter (1.035 A over 384
emitters), 3.2 mA against the card's stated range of 3 mA.

The card scales a unit's thermal resistance down and its heat capacity up with the
same area factor that scales its currents. A unit that draws more area in the model
therefore carries more current at the same density and is no hotter, and
unit_rise_share stays at 1.000 in every sample. On silicon the units share one drawn
geometry and heat path, and a unit that carries 1.3 times its share dissipates 1.3
times the power in the same area. The model's junction temperature does not show
that, so the current share itself is the row.

## 3. Result without ballast

The pulse_units testbench was run at fast_1p32V_125C with 16 fixed-seed mismatch
samples (`signoff sim` with --schematic and a temporary row of 16 samples) on the
schematic core with the drawn rail resistance of clamp_rails (0.035 Ohm in VDD,
0.048 Ohm in VSS).

| figure | least of 16 | greatest of 16 |
|---|---|---|
| rail_peak_v | 2.132 V | 2.146 V |
| unit_share | 1.194 | 1.327 |
| unit_tj_hot_c | 194.5 C | 197.2 C |
| unit_rise_share | 1.000 | 1.000 |

The rail holds in every sample. The unit share exceeds 1.2 in 15 of 16 samples,
because the largest area factor of 96 draws lies 2 to 3 sigma above the mean.

## 4. Fix

A ballast resistor in each unit's emitter divides the area draw's effect on the
current by roughly 1 + gm Re, where gm is a unit's transconductance at about 11 mA.
The same 16 samples were run again with plain ngspice, outside the project's
netlists, with an ideal resistor in each of the 96 emitter leads. These runs used
the earlier estimate of 0.075 Ohm in each rail, so their rail voltages are compared
with the run without ballast on the same rails.

The table gives the range over the 16 samples for each ballast value.

| ballast a unit | unit_share | rail_peak_v | unit_tj_hot_c | unit_rise_share |
|---|---|---|---|---|
| none | 1.194 to 1.327 | 2.225 to 2.239 V | 194.3 to 197.0 C | 1.000 |
| 3 Ohm | 1.119 to 1.193 | 2.258 to 2.272 V | 199.4 to 207.5 C | 1.07 to 1.15 |
| 4 Ohm | 1.106 to 1.170 | 2.269 to 2.282 V | 200.4 to 210.0 C | 1.08 to 1.19 |

Ballast of 3 Ohm a unit brings every sample within 1.2, with little margin in the
worst sample (1.193). 4 Ohm leaves 0.03 of margin and is the proposed value. The
array then sees 42 mOhm in series, which adds about 44 mV to the rail, against
1.76 V of margin at this corner. In the model the hottest junction rises by 6 to
13 K with ballast, because the units of small area now carry more than
their area's share through a heat path that the card has scaled down. That rise is
an artefact of the card's area scaling, in the same way as the flat temperature
without ballast.

The drawing gives each unit a VSS via stack of 0.81 Ohm, which acts as emitter
ballast in silicon. The netlist lumps the rails into clamp_rails, so none of the
runs above carries it per unit, and an added ballast of about 3.2 Ohm would make up
the 4 Ohm. The drawn rails also leave the units' VDD plus VSS drops up to 26.1 mV
apart at 1 A, which ballast divides in the same way.

## 5. Status

The ballast is not drawn, so the row stays unmet. The three attempts so far are listed
below. The second and third were runs outside the product's netlists and change nothing in it.

| attempt | change | unit_share over 16 samples |
|---|---|---|
| 1 | none (drawn rails in clamp_rails, R = RA = 15 MOhm, `make unit-share`) | 1.194 to 1.327 |
| 2 | ideal 3 Ohm in each emitter, plain ngspice | 1.119 to 1.193 |
| 3 | ideal 4 Ohm in each emitter, plain ngspice | 1.106 to 1.170 |

Drawn ballast needs a kit resistor in each unit's emitter lead that the extraction and LVS
see (a short rsil or rppd segment), or a per-unit metal resistance that the extraction, which
holds capacitance only, would not carry.
