# railclamp

railclamp is a power-rail ESD clamp macro for the 1.2 V always-on domain of a duty-cycled
power-management chip in IHP SG13G2. It holds the rail at or below 4.0 V during a 1 A, 100 ns
pulse, leaks at most 200 nA at 125 C and stays off through a 100 ns supply ramp.

A string of six npn13G2 base-emitter junctions drives the base of a main array of 96 npn13G2
units (Nx = 4, 384 emitters). The collector of every string device is its isolating well, and
all of them share one node, WELL, biased from VDD through a 15 MOhm rhigh resistor R, so the
parasitic current of the string flows down the string rather than into the substrate. A
15 MOhm anode resistor RA keeps the top junction out of deep saturation at 125 C, and Ro
(20 kOhm) holds the array off. A 0.87 pF cmim from VDD to BASE, Cb, lets the array turn on
after a smaller rise of a powered rail. Every array unit has its own rsil emitter ballast (4.08 Ohm,
4.90 Ohm at the fast corner), so no unit takes much more than its share of the pulse. R and RA are interleaved in one near-square block over an
n-well tied to VDD, so their body capacitance charges from the supply during a ramp. A TEST
pin steers the supply end of R from VDD to a test pad, so a production tester reads the
well-bias current at a hot insertion. Dual ESD diodes return the current of one RF pad to the
rails.

## 1. Block diagram

```
 VDD ──┬──────────────┬───────────────────┬──────────────────────┬───────────┐
       │          test_path           diode_string           main_array   rf_diodes
       │   TEST ─┤ P1: VDD to RTOP      6 x npn13G2 BE       96 x npn13G2     │
       │         │     (on, TEST low)   in series, Nx = 1     Nx = 4        RFPAD
       │         │ P2: TPAD to RTOP     C of all: WELL        C to VDD        │
       │   TPAD ─┤     (on, TEST high)       │                E to VSS       │
       │         │ INV: TEST to TEST_B   WELL ── R ── RTOP       │           │
       │         └ Rpd: TEST to VSS          │                   │           │
       │                        top B ── RA ── VDD   bottom E ── BASE ── Ro ── VSS
       │   railclamp_wells: n-wells under R, RA and P1, P2, junctions to VSS │
 VSS ──┴──────────────────────────────────────────────────────────────────────┘
```

clamp_core holds the string, the array, R, RA and Ro, and is drawn by
`scripts/draw_clamp_core.py`. test_path is drawn by `scripts/draw_test_path.py` from the kit's
thick-oxide PCells, and rf_diodes by `scripts/draw_rf_diodes.py` from the kit's diodevdd_2kv
and diodevss_2kv cells. `scripts/draw_railclamp.py` assembles the three and writes two
includes of parasitics that no extraction holds: the drawn rail resistance (clamp_rails, in
series in the pulse benches) and the junctions of the n-well under R and RA and of the test
path's PMOS well (railclamp_wells). Every bench places railclamp_wells beside the macro, and
the macro's schematic holds no junction. Magic extracts no ESD cell, so `make extracted` adds
them to Magic's netlist of rf_diodes and of the assembly, with the count of emitter windows of
every npn13G2 (`railclamp/extraction.py`). The pins are listed below.

| pin   | function                                                         |
|-------|------------------------------------------------------------------|
| VDD   | protected rail, 1.08 to 1.32 V                                   |
| VSS   | ground and substrate                                             |
| TEST  | high steers the well-bias current to TPAD, pulled low inside     |
| TPAD  | test pad, forced to VDD by the tester in TEST mode               |
| RFPAD | RF pad protected by the dual diodes                              |

## 2. Results

Every row below is judged on the leaves' extractions (clamp_core, test_path and rf_diodes,
each extracted on its own) with the macro's top level, its n-well include and the drawn rail
resistance around them. The pulse and the hot leakage are judged again on the assembled
extraction, further down. The figures come from one run of `.ci/run` on a clean clone at commit
e91e85b with an empty HOME (run N: 336 s for the whole of CI on 8 cores). In run N every
configuration in `signoff/` ends in SIGNOFF PASS: railclamp.toml, clamp_core.toml,
test_path.toml, rf_diodes.toml and railclamp_layout.toml. The rf_diodes extraction and the
assembly's are Magic's netlists completed by `railclamp/extraction.py`, and the two n-well
junctions are in `cells/railclamp_wells.spice`, written from the drawn wells. The schematic
column comes from `signoff sim signoff/railclamp.toml pulse rfpad passgate --schematic
--samples 0` and, for leak_hot, from the whole-macro run of the model bench with `--schematic`
at fast_1p32V_125C and 125 C, which reads the leakage with RFPAD at VSS (run S, at f73c7e1,
before the base capacitor). The model's figures come from the model bench in run N, which fits
the model from block simulations at the corner and compares it with the extracted macro in the
same run. Corners are typical (typ_1p20V_27C), slow (slow_1p08V_m40C) and fast
(fast_1p32V_125C).

| row | limit | typical | slow | fast | schematic (run S) | status |
|---|---|---|---|---|---|---|
| ramp_settled | at most 200 nA | | | 98.68 nA | | met, extracted |
| ramp_peak | at most 50 uA | | | 43.08 uA | | met, extracted |
| leak_hot | at most 200 nA | | | 129.5 nA | 129.5 nA | met, extracted |
| leak_typ | at most 2 nA | 1.327 nA | | | | met, extracted |
| leak_typ_mismatch | at most 2 nA | 1.201 to 1.428 nA, 16 samples | | | | met, extracted |
| pulse_rail | at most 4.0 V | 2.407 V | 2.494 V | 2.280 V | 2.409, 2.495, 2.281 V | met, extracted |
| function_typical | at most 4.0 V | 2.407 V | | | | met, extracted |
| function_release | at most 200 nA | 1.28 nA | 0.14 nA | 131.6 nA | | met, extracted |
| tester_reading, 125 C | 0.8 to 1.2 | 1.0002 | 1.0003 | 1.0002 | | met, extracted |
| passgate_leak, 125 C | at most 1 nA | 0.026 nA | 0.014 nA | 0.051 nA | 0.026, 0.014, 0.051 nA | met, extracted |
| model_agreement, 125 C | 0.667 to 1.5 | 0.9995 | 0.9990 | 0.9997 | | met, model against extracted |
| r_at_model_minimum, 125 C | 0.8 to 1.2, stretch | 0.281 | 0.357 | 0.216 | | missed, model |

The project adds rows of its own for cases found in the reviews (`doc/design_review.rst`). The
table below gives them from run N, on the leaves' extractions.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| leak_hot_mismatch | at most 200 nA | | | 126.9 to 130.4 nA, 16 samples | met |
| tester_reading_mismatch | 0.8 to 1.2 | | | 1.0002, 16 samples | met |
| pulse_rail_mismatch | at most 4.0 V | | | 2.276 to 2.298 V, 16 samples | met |
| pulse_unit_share | at most 1.2 | | | 1.088 to 1.130, 16 samples | met |
| pulse_rail_powered | at most 4.0 V | 2.530 V | 2.590 V | 2.391 V | met |
| pulse_slow_edge | at most 4.0 V | 2.396 V | 2.480 V | 2.276 V | met |
| release_stiff_supply | at most 200 nA | 1.27 nA | 0.20 nA | 131.5 nA | met |
| surge_start_settled | at most 2 nA | 0.00003 nA | 0.006 nA | 0.209 nA | met |
| surge_stiff_start_settled | at most 2 nA | 0.0008 nA | 0.0001 nA | 0.210 nA | met |
| model_agreement_5meg, 125 C | 0.667 to 1.5 | 0.9991 | 0.9982 | 0.9997 | met, model |
| model_agreement_60meg, 125 C | 0.667 to 1.5 | 0.9999 | 0.9998 | 0.9996 | met, model |
| rfpad_capacitance | at most 100 fF | 93.78 fF | 92.04 fF | 95.15 fF | met (schematic 50.1 to 53.2 fF) |
| rfpad_pulse_over | at most 10 V | 9.29 V | 9.31 V | 9.24 V | met |
| rfpad_pulse_under | at most 7.5 V | 6.84 V | 6.86 V | 6.80 V | met |
| rfpad_return_vdd | at least 0.9 | 1.000 | 0.9991 | 1.000 | met |
| rfpad_return_vss | at least 0.99 | 1.000 | 1.000 | 1.000 | met |
| rfpad_pulse_rail | at most 4.0 V | 2.34 V | 2.44 V | 2.19 V | met |
| rfpad_pulse_over_powered | at most 10 V | 9.29 V | 9.32 V | 9.24 V | met |
| rfpad_pulse_under_powered | at most 7.5 V | 6.84 V | 6.86 V | 6.80 V | met |
| rfpad_return_vdd_powered | at least 0.9 | 1.000 | 0.9999 | 1.000 | met |
| rfpad_return_vss_powered | at least 0.99 | 1.000 | 1.000 | 1.000 | met |
| rfpad_pulse_rail_powered | at most 4.0 V | 2.56 V | 2.61 V | 2.44 V | met |
| latchup_ties, wide_line_space, well_tap | 0 | 0 | 0 | 0 | met, drawn core |

The drawn blocks are judged on their own in their configurations, also in run N. clamp_core
(42,876 um2 against its 45,000 um2 row, core_leak_hot 122.6 nA), test_path (341.6 um2,
pass-gate leakage 0.014 to 0.051 nA) and rf_diodes (1,628.8 um2, RFPAD 92.0 to 95.1 fF) each
show zero DRC errors in the kit's KLayout deck and an LVS match, and zero faults in the
project's own rule counts.

The assembly (`doc/layout.png`, 367.2 by 235.0 um, 86,271 um2 against its 90,000 um2 row) is
judged as a whole in `signoff/railclamp_layout.toml`. In run N it passes the kit's DRC,
signoff's LVS of the assembled GDS matches the macro's schematic, and its pex matches the
completed extraction of the assembly with sizes, the emitter count of every npn13G2 included.
Two benches simulate that flat extraction, read at its pins with the well include beside it
and the drawn rail resistance in series. Their figures are given in the table below, against
the limits of pulse_rail and leak_hot. They agree with the rows above, which come from the
leaves' extractions, to the last digit shown.

| row | limit | typical | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| assembly_pulse_rail | at most 4.0 V | 2.407 V | 2.494 V | 2.280 V | assembled extraction (run N) | met |
| assembly_leak_hot | at most 200 nA | | | 129.5 nA | assembled extraction (run N) | met |

The n-well junctions under R and RA and under the test path's PMOS moved from the macro's
schematic into `cells/railclamp_wells.spice`, which every deck places beside the macro. On the
leaves' extractions leak_hot (129.472 nA), leak_typ (1.32856 nA), ramp_peak (40.346 uA) and
model_agreement at 125 C (0.99954, 0.99902 and 0.99967 at typical, slow and fast) read the
same to the digits printed before and after the move (`signoff sim`, `--samples 0`, at
1c2a3dd and b07629a, before the base capacitor). The core's own deck (core_leak_hot) now places
the whole include, so it gains the test path's junction and read 122.63 nA at the fast corner
against 122.48 nA before.

Every array unit now has its own rsil emitter ballast, so the largest unit carries at most
1.138 times the mean under mismatch, against 1.19 to 1.33 without it
(`doc/notes/pulse-unit-share.md`). The ballast and the larger rails raise the 1 A rail by 87 to
140 mV over the run before them (2.300, 2.409 and 2.141 V at 234eae0), mostly through the
ballast itself, and the drawn test path and RF diodes raise the ramp peak from 37.34 to
40.35 uA. The RF pad's capacitance rose from 66.85 fF with the estimated wire load to 95.15 fF
once the straps for 1 A were drawn, which leaves 5% of margin.

Without the base capacitor the pulse on the powered rail peaked 1.56 to 2.38 V above the
supply (pulse_rail_powered less the supply, run C, the clean-clone CI run at f547606), because the array's Miller
trigger acts on the rail's rise and not on its level. BASE followed 0.34 to 0.38 of the rise
during the edge, so the array turned on after about the same rise from the supply as from zero
(`make powered-peak` at 2a5e1ab, extracted). A kit cmim of 0.87 pF from VDD to BASE, drawn in
the core under the resistor block, raises that share to 0.56 to 0.58 (`make powered-peak` at
ce24186, `sweeps/powered_peak.csv`, `doc/powered_peak.png`, extracted). In run N the powered
peak is 2.530, 2.590 and 2.391 V (1.33, 1.51 and 1.07 V above the supply) against 3.241, 3.455
and 2.875 V in run C, and ramp_peak rises from 40.35 to 43.08 uA
(`doc/notes/core-base-capacitor.md`).

The benches also print figures that no row judges. At 125 C the tester reads 0.519, 0.423 and
0.587 of the total leakage (typical, slow and fast, extracted, run C), against an aim of 0.5,
and when the string runs 10 K hotter the reading moves 0.520, 0.673 and 0.473 times as much as
the total, so the aim of 0.5 is missed at the fast corner (pending as `tester_tracking`). The hottest unit reaches about 213 C at the fast corner,
so the fast-corner pulse figure lies beyond the card's 125 C range and is an extrapolation.
With 1 us edges instead of 10 ns the rail peaks at 4.65 V at the slow corner (`make slow-edge`,
extracted), a case that no row judges. The trigger map (`make trigger-map`,
`map/trigger_map.csv`) shows that it is out of reach within the rows: every string that
triggers the array in DC under 4 V leaks 227 to 2495 nA at 125 C, and a trigger on dV/dt that
fires on a 1 us edge fires on the supply ramp too. It is listed as `pulse_1us_edge_slow`. The
kit's HBT cards have no collector-base breakdown, so the DC figures above the card's Vce range
are artefacts, and the datasheet gives the SG13G2 Process Specification's BVceo (1.4 V min)
and BVcbo (3.8 V min) instead. The datasheet (`doc/datasheet.rst`) gives every figure by
corner, with the pulsed I-V curve and its holding voltage (1.595 V at the fast corner, 0.275 V
over the 1.32 V supply), the trigger and the leakage by path. Everything that is not met
stands in `signoff/pending`.

## 3. Choice of n, R and RA

The design map (`make map`, `map/design_map.csv` and `map/design_map.png`) sweeps n from 4
to 8, R from 10 to 30 MOhm in steps of 2.5 MOhm, RA at R and at R/3, and the resistor body on
the substrate or on a VDD-tied n-well, 180 points in all. Every point is built from the core
generator's own functions, with the rail resistance, the segment chains and the well junction
sized from the drawn block. Its figures are from the schematic with estimated wire loads, at
fast_1p32V_125C and, for leak_typ, at typ_1p20V_27C. The committed map was made before the
base capacitor was added and was not made again. The generator now places the capacitor, which
adds about 2.7 uA to the ramp peak on the extraction (43.08 uA in run N against 40.35 uA in run
C) and leaves the leakage alone.

On the substrate only R = 10 MOhm with RA = R/3 meets the settling row, because R's body
charges from the substrate side after the ramp. Over the n-well the tail is gone and every R
from 10 to 30 MOhm meets it. Within each R the string length barely matters from five to eight
devices (figures within 1%), and four devices cost 40% more leakage at the typical corner.
The best worst-case margin over leak_hot, leak_typ, ramp_peak and ramp_settled is at R = 20
MOhm with RA = R/3 (0.374), but there the tester reads only 0.46 of the total and tracks it at
0.23, which is the fault found in the review of the change (doc/design_review.rst, N2). Among
the points that read at least half of the total, R = RA = 15 MOhm has the best worst-case
margin (0.336, set by leak_typ), against 0.270 for R = RA = 20 MOhm, where the ramp peak sets
it. The extraction adds about 5 uA to the ramp peak, which widens that gap, so R = RA = 15 MOhm
with n = 6 is the design. The table below gives the two points from the map.

| point (n, R, RA, n-well) | leak_hot | leak_typ | ramp_peak | ramp_settled | reading over total | tracking |
|---|---|---|---|---|---|---|
| 6, 15, 15 MOhm (design) | 129.3 nA | 1.327 nA | 32.18 uA | 125.0 nA | 0.59 | 0.47 |
| 6, 20, 20 MOhm | 112.2 nA | 1.253 nA | 36.49 uA | 125.3 nA | 0.52 | 0.47 |
| 6, 20, 6.67 MOhm | 124.6 nA | 1.252 nA | 30.84 uA | 124.1 nA | 0.46 | 0.23 |

No point of the map reaches a tracking of 0.5 (the best is 0.487). One point of the 180
failed to start and is described in `doc/notes/map-singular-start.md`.

Note that the leakage at the typical corner depends on ngspice's gmin, which shunts the upper
string devices. Every run of the project sets gmin to 1e-15 (see
`doc/notes/gmin-false-leakage.md`).

## 4. Leakage model

`railclamp/model.py` treats the string as a Darlington chain with a substrate path, after the
low-leakage diode string paper (Section III). Each string device has a transfer current, base
currents of both junctions with an ideal and a low-current term, the substrate current of its
parasitic pnp once the base-collector junction is forward, and the leakage of its well to the
substrate. R with P1 in series feeds WELL, RA feeds the top base, and Ro and the main array load
BASE. The n-well junction under R and RA, sized from the resistor block, grows with R. The
array's off current, the RF diodes and the test path are added as block currents. The chain is
solved node by node with a step-limited Newton method and a continuation in supply.

The model bench (`python3 -m railclamp.model_bench`, bench `model`) fits every parameter at
the corner from block simulations through the kit models: a Gummel sweep and a
base-collector sweep of one string device as it is written in `cells/diode_string.spice`, one
array unit with Ro, rhigh and rppd at two lengths, the n-well junction at two shapes, the test
path and the RF diodes. The shunt across each base junction that stands for the simulator's
gmin is read from the options of the corner's header (1e-15 S), not fitted. In the same run it
simulates the whole macro's leakage on the extracted blocks and prints the ratio of the two
(leak_ratio), and it simulates the macro again with a generated core at R = 5 MOhm and
R = 60 MOhm (RA and n as designed) and prints those ratios too. At 125 C the model is within
0.2% of the transistors at every corner and at all three R (run N). Its minimum-leakage R is
searched over every realisable resistor block, every leg count of R and RA, from 0.1 MOhm to
1 GOhm, because the drawn block quantises the leakage into steps. The minimum lies at 53.4,
42.0 and 69.3 MOhm (typical, slow and fast) with RA held at 15 MOhm, so the stretch row is
missed (0.216 to 0.357), and R stays at 15 MOhm for the tester's share (Section 3). At 27 C the
model reads 15 to 25% under the transistors, and no row judges it there. The planted fault
`string_collector_on_base` ties the bottom string device's collector to its own base in the
cell and the layout. The macro then leaks less and the model, which assumes every collector on
WELL, reads well over the transistors, so model_agreement fails (caught in run N).

The design numbers (n, R, RA, Ro, the array and its ballast, the resistor block) live in
`railclamp/design.py`, and the core's subcircuit text in `railclamp/netlist.py`. The netlist
generators, the layout script, the design map and the model read them from there.

## 5. Use

The EDA tools (ngspice, signoff, KLayout, Magic, netgen) and the IHP SG13G2 kit under
`$PDK_ROOT` come with the machine. `signoff` is the project's sign-off tool and is needed to
run the benches. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

| command        | what it does                                                                 |
|----------------|------------------------------------------------------------------------------|
| `make typical` | Python set-up, netlists and the drawn core, then the pulse and leakage benches at the typical corner |
| `make test`    | Python set-up, then the project's own tests (pytest)                          |

The layout scripts make the kit's PCells in a child run of `$PYTHON_EXE`, which needs a
klayout module that runs the kit's PCell library. The Makefile sets it to
/opt/eda/bin/python3 where that Python exists and the variable is unset. A Python whose
klayout cannot run them writes an empty GDS, and the scripts then remove it and stop with a
message that names PYTHON_EXE (`doc/notes/layout-device-step-python.md`).

Other targets are `make signoff` (the whole sign-off), `make netlists` and `make tables`
(generated netlists and device tables), `make layout` (the three blocks' GDS and the assembled
macro in `build/layout`, with the well and rail includes), `make extracted` (the completed
extractions in `build/extracted`), `make assembly-check` (a quick comparison of the assembly's
devices and wiring with its schematic, without sizes, outside CI), `make layout-plot` (`doc/layout.png` for the macro,
`doc/clamp_core.png`, `doc/test_path.png` and `doc/rf_diodes.png` for the blocks), and, outside
CI, `make map`,
`make ramp-segments` (the ramp with R lumped and segmented) and `make crossings` (the
shortest bench of each block at the crossings of the ranges). The datasheet's sweeps run
through `benches/sweeps.toml`, outside CI, and write their tables to `sweeps/` and their plots
to `doc/`: `make tlp` (pulsed I-V curve), `make dc-trigger` (current forced in DC),
`make slow-edge` (the pulse with 1 us edges), `make unit-heat` (hottest array unit), `make unit-share` (the unit share's 16 samples alone),
`make ramp-plot` (ramp waveform), `make powered-peak` (BASE against the rail's rise on the
powered and unpowered rail) and `make kit-clamp` (the kit's own rail clamp).
`make model-curves` plots the leakage model against the design map and against temperature
(`doc/model_curves.png`). CI runs `.ci/run`, which
installs what it uses, rebuilds the netlists, tables and layout includes into `build/rebuilt`
and the completed extraction into `build/extracted`,
runs `make test`, runs `signoff run` on every configuration in `signoff/` (which compares the
rebuilt files with the committed ones) and prints `signoff/pending`.

## 6. CI time

CI aims at 30 minutes on 8 cores with the 3.3 V variant, so the configurations of the 1.2 V
macro must finish within 20. The spec check of railclamp.toml is budgeted in run-seconds, the
sum of its single runs' times, since its wall time on 8 workers is about an eighth of that sum
once no single run dominates. In run C it held 116 simulations and about 14,500 run-seconds.

Almost all of that time was spent in ngspice's default linear solver. Sparse 1.3 fixes its pivot
order at the first matrix it factors, and for the macro's 2,735 equations that order left 5 to
16 times the fill-in that KLU leaves, 2.5 times more at the slow corner's stiff surge than at
its typical corner. Its factorization took about 90% of the two long runs that were examined,
and the stiff surge at the slow corner ran 1,523 s (`doc/notes/ci-time-surge-stiff-slow.md`).
The long benches now factor with KLU, which orders by structure alone. No time step, tolerance,
settling time, corner or sample was changed. pulse_rail_mismatch reads the rail peak that the
unit_share bench prints, because that bench runs the pulse deck's own circuit, options and
measure on the same 16 samples. The pulse deck is therefore no longer run with mismatch. Both
sets of 16 samples were run with KLU before the base capacitor was added, and their rail peaks
agree sample by sample to the six digits that the unit bench prints (2.2774 to 2.3009 V).

The whole of `.ci/run` on a clean clone at e91e85b with an empty HOME took 336 s on 8 cores
(run N), against 2037 s in run C. The spec check of railclamp.toml took 152 s of it and its
faults 52 s. The table below gives the spec check's run-seconds by bench. The before column
comes from run C and from run F (single runs of the committed decks at 053a7b7 with Sparse 1.3,
one at a time, through `signoff sim` or plain ngspice on the deck that signoff writes). The
after column comes from run N, read from the times of the files in each run folder, to about a
second a run, so a figure of 0 is under a second. A figure marked est. was not run and is
scaled from the bench's single run at that corner. All runs are on the extracted blocks. The
tester and model benches run at 125 C at every corner, and the model bench runs two ngspice
processes at once. Run N holds the base capacitor, which runs C and F do not.

| bench, runs                      | before, typ / slow / fast (s)                   | after, typ / slow / fast (s), run N |
|----------------------------------|-------------------------------------------------|-------------------------------------|
| surge                            | 382 / 432 / 895 (C), slow 505 (F)               | 47 / 50 / 48                        |
| surge_stiff                      | 358 / 1523 / 621 (C), typ 425 and slow 1773 (F) | 50 / 40 / 38                        |
| pulse                            | fast 194 (F)                                    | 10 / 11 / 12                        |
| pulse, 16 samples at fast        | with unit_share about 2,450 (design review, Section 9) | none, read from unit_share   |
| unit_share, 16 samples at fast   |                                                 | 307 in all                          |
| slowedge                         | typ 76 (F)                                      | 8 / 8 / 7                           |
| rfpulse                          | typ 260 (F)                                     | 20 / 17 / 17                        |
| rfpulse_powered                  | typ 246 (F)                                     | 16 / 16 / 17                        |
| leakage, nominal and 16 samples  | typ 17 + 258 in all, fast 128 (F), fast samples about 2,050 (est.) | typ 34, fast 28, each with its 16 samples |
| tester                           | 59 / 168 / 155 (F), fast samples about 2,480 (est.) | 4 / 3 / 49 with the 16 samples at fast |
| model                            | 49 / 21 / 92 (F)                                | 61 / 62 / 96                        |
| ramp, passgate, rfpad, rules     | at most 4 each (F)                              | at most 4 each                      |
| faults (leakage and model reruns) |                                                | 8 and 51                            |

The spec check and its faults add up to about 1,150 run-seconds in run N, against about
14,500 in run C. The model bench at the fast corner is now its longest single run. The leakage
bench finds no operating point at slow_1p08V_m40C with either solver, where no row reads it.
In run N the set-up, build and tests took 78 s, railclamp.toml 206 s, and the other four
configurations 52 s together (from the times of the CI logs).

## 7. Files

| folder      | contents                                                                   |
|-------------|-----------------------------------------------------------------------------|
| `cells/`    | one subcircuit a block; `main_array` and `clamp_core` are typed out by scripts |
| `benches/`  | plain ngspice decks, one a bench                                             |
| `railclamp/`| kit corners, the ngspice runner, the measurements and the leakage model       |
| `scripts/`  | netlist and table generators, the layout script, the design map and crossings |
| `tables/`   | device tables made by `make tables`                                          |
| `map/`      | design map and the lumped-against-segmented ramp run                         |
| `crossings/`| results of `make crossings`                                                   |
| `sweeps/`   | tables of the datasheet's sweeps                                              |
| `signoff/`  | configuration, the locked limits and the pending list                        |
| `doc/`      | datasheet, design review table, design notes and the plots                    |
| `tests/`    | tests, their inputs in `tests/cases/` and planted faults in `tests/faults/`  |
