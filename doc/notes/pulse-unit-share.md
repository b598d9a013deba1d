# Pulse: current share of the array units

## 1. Design

Each of the 96 npn13G2 units (Nx = 4) of the main array has its own emitter node and an rsil
ballast from that node to VSS. The ballast is 5.2 um wide and 1.75 um long. It is drawn in a
slot right of every unit, with its current along the row and its width between the row's base
strap and the mirrored row's ballast. The emitter strap reaches the left head on Metal2, and
the right head climbs to Metal4 and returns on Metal3 and Metal4 to the unit's own VSS pad,
whose stack to the VSS stripe is unchanged. The slot widens the unit pitch from 12.25 to
15.68 um, and the core grows from 262.2 by 146.9 um to 291.8 by 146.9 um (42,876 um2).

The ballast's resistance from the kit's rsil card is given below (railclamp.design, checked
against ngspice within 0.2%).

| corner | ballast |
|---|---|
| res_typ, 27 C | 4.08 Ohm |
| res_bcs, 125 C (fast corner) | 4.90 Ohm |
| res_wcs, -40 C (slow corner) | 3.50 Ohm |

rsil is used because 5 Ohm of rppd would need about 20 um of width a unit, and because rsil's
temperature coefficient (+3100 ppm/K) raises the ballast of a hotter unit. Its spread over the
res corners (6.02 to 7.98 Ohm/sq) is wider than rppd's, but the fast corner, where the share is
held, has both the lowest sheet and the highest temperature, and the two leave the ballast
above its typical value. At 5.2 um the width carries the mean pulse current of 10.8 mA at
about the kit's DC rating of 2 mA/um, and the card's thermal model heats the ballast by 8 K
with 13 mA over 100 ns (ngspice with sw_et=1, res_bcs, 125 C).

The extraction carries capacitance only, so the ballast was sized for the row by itself. In
silicon the via stack from the emitter through both heads and the return strap to the VSS
stripe adds 1.73 Ohm a unit (0.81 Ohm before the ballast), which the benches see only lumped,
as 1/96 of it in the VSS rail of cells/clamp_rails.spice (0.060 Ohm, up from 0.048 Ohm).

## 2. Bench

The unit_share bench (railclamp.unit_bench) runs on the extracted core. It finds the units in
$SIGNOFF_NETLIST as the npn13G2 instances of clamp_core whose collector is VDD, writes a deck
that includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the drawn rails, runs the stimulus of the
pulse testbench, and probes each unit's collector current and thermal node. The figures are
computed by railclamp.measure and are given in the table below.

| figure | meaning |
|---|---|
| unit_share | largest unit collector current over the mean of the 96, averaged over 60 to 100 ns |
| unit_share_low | smallest unit current over the mean |
| unit_tj_hot_c | hottest junction at 110 ns, the end of the flat top, in C |
| unit_rise_share | hottest unit's temperature rise over the mean rise at 110 ns |
| unit_hog, unit_hot | the extraction's instance numbers of the largest current and of the hottest junction |
| rail_peak_v | peak of the rail during the pulse |
| on_string_share, flat_string_share | string current over Ro current as the array reaches 0.1 A, and on the flat top |

`make unit-share` runs the row's 16 samples alone, and `make unit-heat` runs the same bench
without mismatch at the three corners (sweeps/unit_heat.csv). Neither needs the schematic any
more. Without mismatch the hottest unit reaches 104.2, 41.5 and 196.0 C at the typical, slow
and fast corners (extracted, `make unit-heat` at 544d185's sources).

The row pulse_unit_share holds unit_share to at most 1.2 over 16 mismatch samples at
fast_1p32V_125C. This is the current-sharing target that the rails are drawn for, and it bounds
the largest unit's emitter current at 1.2 times the mean of 2.7 mA an emitter.

## 3. Runs

Run B1 was `signoff sim benches/unit_share.toml pulse_units --schematic --corner
fast_1p32V_125C -j 2` with the ballasted netlist, before the layout was drawn (schematic,
the configuration and bench that the extraction bench replaced). Run B2 was `signoff sim
signoff/railclamp.toml unit_share --corner fast_1p32V_125C --samples 16 -j 2` at 544d185
(extracted). Run B0 was the same command at 71855c8, whose bench refused any singular-matrix
warning in the operating point, and two of its 16 samples (8 and 14) ended that way although
their transients finished. The bench now retries the operating point with the fallbacks that
the model bench uses. Run B3 was `signoff sim signoff/railclamp.toml pulse --corner` at the
three corners, at 544d185 (extracted, nominal).

| figure | B1, 16 samples | B0, 14 samples | B2, 16 samples |
|---|---|---|---|
| unit_share | 1.088 to 1.158 | 1.088 to 1.138 | 1.088 to 1.138 |
| unit_share_low | 0.823 to 0.910 | 0.823 to 0.902 | 0.823 to 0.902 |
| unit_tj_hot_c | 202.2 to 208.1 C | 203.0 to 213.4 C | 203.0 to 213.4 C |
| rail_peak_v | | 2.209 to 2.233 V | 2.209 to 2.233 V |

The ballast adds to the rail peak of the 1 A pulse as given below (extracted, nominal, the
figures before from the README's run C).

| corner | before | run B3 | rise |
|---|---|---|---|
| typ_1p20V_27C | 2.300 V | 2.358 V | 58 mV |
| slow_1p08V_m40C | 2.409 V | 2.457 V | 48 mV |
| fast_1p32V_125C | 2.141 V | 2.213 V | 72 mV |

About 51 mV of the rise at the fast corner is the ballast (4.90 Ohm over 96 units at 1.04 A),
and about 14 mV is the larger rail resistance. The rail keeps more than 1.5 V of margin to the
4.0 V limit at every corner.

## 4. Attempts

The table lists every attempt on this row, with its change and the share over 16 samples at
fast_1p32V_125C before and after it.

| attempt | change | before | after |
|---|---|---|---|
| 1 | none (drawn rails in clamp_rails, `make unit-share` on the schematic) | | 1.194 to 1.327 |
| 2 | ideal 3 Ohm in each emitter, plain ngspice outside the product | 1.194 to 1.327 | 1.119 to 1.193 |
| 3 | ideal 4 Ohm in each emitter, plain ngspice outside the product | 1.194 to 1.327 | 1.106 to 1.170 |
| 4 | drawn rsil of 4.90 Ohm at the fast corner in each emitter (run B2, extracted) | 1.194 to 1.327 | 1.088 to 1.138 |

The row is met on the extraction and has left the pending list.

## 5. Heating

The card scales a unit's thermal resistance down and its heat capacity up with the same area
factor that scales its currents. Without ballast a unit that draws more area carries more
current at the same density and is no hotter. With ballast the units of small area carry more
than their area's share through a heat path that the card has scaled down, so the hottest
junction rises by a few kelvin and unit_rise_share moves from 1.000 to about 1.1. That rise is
an artefact of the card's area scaling, as the flat temperature without ballast was. On
silicon the units share one drawn geometry and heat path, and the current share itself is the
row.
