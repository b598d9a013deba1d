# Crossings of the ranges

## 1. Cases

The shortest bench of each block (leakage, tester, passgate, ramp, pulse, surge,
rfpad) was run once, outside CI, at the crossings that the specification's ranges
allow, by `make crossings` (scripts/crossings.py). The script adds the crossing
corners to the project's configuration in build/crossings/ and runs `signoff sim`
for each bench and case, one or two at a time, with no mismatch samples. Every row
of a bench is judged at every case, except the rows held at the typical corner alone.
A limit that the specification sets at the fast corner (leak_hot, ramp_peak,
ramp_settled) stands as the ceiling over the whole range. The tester and passgate
rows keep their own temperature of 125 C.

The cases are listed below. Passives are resistors and capacitors, transistors are
the MOS, HBT and diode cards.

| case | transistors | passives | HBT | supply | temperature |
|---|---|---|---|---|---|
| slow_1p08V_m40C (project corner) | ss | wcs | wcs | 1.08 V | -40 C |
| fast_1p08V_125C | ff | bcs | bcs | 1.08 V | 125 C |
| fast_1p32V_m40C | ff | bcs | bcs | 1.32 V | -40 C |
| fast_reswcs_1p32V_125C | ff | wcs | bcs | 1.32 V | 125 C |
| fast_reswcs_1p32V_m40C | ff | wcs | bcs | 1.32 V | -40 C |
| slow_resbcs_1p08V_125C | ss | bcs | wcs | 1.08 V | 125 C |
| slow_resbcs_1p08V_m40C | ss | bcs | wcs | 1.08 V | -40 C |

The results are in crossings/crossings.csv. They come from one run at commit 06e9124
(R = RA = 15 MOhm), on the extracted clamp_core with the schematics of test_path and
rf_diodes.

## 2. Results

The tester, passgate, ramp, pulse, surge and rfpad rows are met at every case, 59
of 63 judged rows in all. The figures nearest their limits are listed below.

| figure | case | value | limit |
|---|---|---|---|
| ramp.idd_peak_ua | fast_reswcs_1p32V_125C | 37.3 uA | 50 uA |
| leakage.idd_na | fast_reswcs_1p32V_125C | 97.8 nA | 200 nA |
| surge.idd_after_na | fast_reswcs_1p32V_125C | 98.9 nA | 200 nA |
| pulse.rail_peak_v | slow_resbcs_1p08V_125C | 2.48 V | 4.0 V |

The rail peaks highest where slow transistors meet best-case passives at 125 C
(2.48 V, against 2.41 V at the slow project corner). The four misses are one figure,
leakage.idd_na against leak_hot (200 nA), which is not measured at any case at -40 C.

| case | leakage testbench |
|---|---|
| slow_1p08V_m40C | operating point and transient start both fail |
| fast_1p32V_m40C | transient start, readings 0.514 then 0.499 nA |
| fast_reswcs_1p32V_m40C | transient start, readings 0.437 then 0.426 nA |
| slow_resbcs_1p08V_m40C | transient start, readings 0.0074 then 0.0030 nA |

## 3. Causes

At -40 C the operating point of the leakage testbench fails (dynamic and true gmin
stepping and source stepping), and ngspice falls back to a transient start, which
itself fails at the slow corner. Where it runs, the two readings 10 us apart differ
by 3% to 150%, and railclamp.measure refuses them, so the figure is not measured.
Every reading lies under 0.52 nA, far under either leakage limit, but an unsettled
reading is no figure. The surge testbench now prints its start and converges at
every case.

The surge run at fast_reswcs_1p32V_125C took about 19 minutes of one core in an
earlier run of the same script on the 20 MOhm core, against the 3 minutes that the
benches are budgeted.

## 4. Meaning

No case showed a circuit that stops clamping or leaks over its limit. The only miss
is a testbench that cannot start its circuit at -40 C, so the leakage there is
unknown rather than out of range. The leakage testbench must find its operating
point at -40 C before the corners are closed, and until then the case stands in the
pending list.

## 5. Attempts at a cold start

Three changes to the leakage testbench were tried at slow_1p08V_m40C with `signoff sim
signoff/railclamp.toml leakage --corner slow_1p08V_m40C --samples 0` on the extracted core
(R = RA = 15 MOhm), one at a time on a working copy of the deck, and none was kept.

| attempt | change | result |
|---|---|---|
| 1 | `rshunt=1e15` on every node | operating point and transient start both fail, as before |
| 2 | 200 gmin and 200 source steps, itl1 and itl6 at 1000 | spice3 gmin and source stepping fail, then the transient start |
| 3 | no operating point, the supply ramped from 0 V in 1 us | runs, but the current still falls: 0.216 nA at 5 us, 0.026 nA at 15 us, 2.12 pA at 40 us and 1.98 pA at 50 us |

Every failed start logs a NaN in the self-heating limiter of the npn13G2 model before gmin
stepping begins. The third attempt bounds the cold leakage from above, because the current
is still falling as R and the string charge, but the two readings 10 us apart differ by 7%,
so railclamp.measure refuses them. The best figure is therefore an upper bound of about
2 pA at the slow corner, against the limit of 200 nA, and the case stays in the pending list.
