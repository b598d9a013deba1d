# railclamp

railclamp is a power-rail ESD clamp macro for the 1.2 V always-on domain of a duty-cycled
power-management chip in IHP SG13G2. It holds the rail at or below 4.0 V during a 1 A, 100 ns
pulse, leaks at most 200 nA at 125 C and stays off through a 100 ns supply ramp.

A string of six npn13G2 base-emitter junctions drives the base of a main array of 96 npn13G2
units (Nx = 4, 384 emitters). The collector of every string device is its isolating well, and
all of them share one node, WELL, biased from VDD through a 15 MOhm rhigh resistor R, so the
parasitic current of the string flows down the string rather than into the substrate. A
15 MOhm anode resistor RA keeps the top junction out of deep saturation at 125 C, and Ro
(20 kOhm) holds the array off. Every array unit has its own rsil emitter ballast (4.08 Ohm,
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
       │   clamp_well: n-well under R and RA, on VDD, junction to VSS        │
 VSS ──┴──────────────────────────────────────────────────────────────────────┘
```

clamp_core holds the string, the array, R, RA and Ro, and is drawn by
`scripts/draw_clamp_core.py`. The n-well junction under R and RA (clamp_well) and the drawn
rail resistance (clamp_rails, used by the pulse benches) are includes that the same script
writes, because the core's extraction holds neither. test_path is drawn by
`scripts/draw_test_path.py` from the kit's thick-oxide PCells, and its PMOS well junction
(`xtpwell`) sits in railclamp for the same reason. rf_diodes is drawn by
`scripts/draw_rf_diodes.py` from the kit's diodevdd_2kv and diodevss_2kv cells. Magic extracts
no ESD cell, so `make extracted` adds them to Magic's netlist of the block
(`railclamp/extraction.py`). The pins are listed below.

| pin   | function                                                         |
|-------|------------------------------------------------------------------|
| VDD   | protected rail, 1.08 to 1.32 V                                   |
| VSS   | ground and substrate                                             |
| TEST  | high steers the well-bias current to TPAD, pulled low inside     |
| TPAD  | test pad, forced to VDD by the tester in TEST mode               |
| RFPAD | RF pad protected by the dual diodes                              |

## 2. Results

The extracted figures below come from one run of `.ci/run` on a clean clone at commit
234eae0 (run C: `signoff run signoff/railclamp.toml` and `signoff run
signoff/clamp_core.toml`, both SIGNOFF PASS, 496 s for the whole of CI on 8 cores). An earlier
run at a9c79fb, before the model, gave the same figures for every other row. In run C the core is clamp_core as
extracted from `scripts/draw_clamp_core.py`'s layout, with the drawn rail resistance of
`cells/clamp_rails.spice` in the pulse benches, and test_path and rf_diodes are simulated from
their schematics. The schematic figures come from `signoff sim signoff/railclamp.toml BENCH
--corner NAME --samples 0 --schematic` on the same sources (run S), except leak_hot and
leak_typ, which the leakage bench reads only from the extraction and are taken from the design
map (`make map`, schematic with estimated wire loads, run M). The model's figures come from
the model bench in run C (also run alone as run L, `signoff sim signoff/railclamp.toml model
--corner NAME --at temp=125` at b18341d, with the same figures), which fits the model from
block simulations and compares it with the extracted macro in the same run.
Corners are typical (typ_1p20V_27C), slow (slow_1p08V_m40C) and fast (fast_1p32V_125C).

| row | limit | typical | slow | fast | schematic | status |
|---|---|---|---|---|---|---|
| ramp_settled | at most 200 nA | | | 97.5 nA | 125.4 nA (S, fast) | met, extracted |
| ramp_peak | at most 50 uA | | | 37.34 uA | 28.43 uA (S, fast) | met, extracted |
| leak_hot | at most 200 nA | | | 129.3 nA | 129.3 nA (M) | met, extracted |
| leak_typ | at most 2 nA | 1.327 nA | | | 1.327 nA (M) | met, extracted |
| leak_typ_mismatch | at most 2 nA | 1.216 to 1.471 nA, 16 samples | | | | met, extracted |
| pulse_rail | at most 4.0 V | 2.300 V | 2.409 V | 2.141 V | 2.300, 2.409, 2.141 V (S) | met, extracted |
| function_typical | at most 4.0 V | 2.300 V | | | 2.300 V (S) | met, extracted |
| function_release | at most 200 nA | 1.28 nA | 0.13 nA | 130.7 nA | 130.5 nA (S, fast) | met, extracted |
| tester_reading, 125 C | 0.8 to 1.2 | 1.0002 | 1.0003 | 1.0002 | | met, extracted |
| passgate_leak, 125 C | at most 1 nA | 0.026 nA | 0.014 nA | 0.051 nA | | met |
| model_agreement, 125 C | 0.667 to 1.5 | 0.9997 | 0.9991 | 0.9998 | | met, model against extracted |
| r_at_model_minimum, 125 C | 0.8 to 1.2, stretch | 0.287 | 0.375 | 0.213 | | missed, model |

The project adds rows of its own for cases found in the reviews (`doc/design_review.rst`). The
table below gives them from run C.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| leak_hot_mismatch | at most 200 nA | | | 127.2 to 130.2 nA, 16 samples | met |
| tester_reading_mismatch | 0.8 to 1.2 | | | 1.0002, 16 samples | met |
| pulse_rail_mismatch | at most 4.0 V | | | 2.132 to 2.153 V, 16 samples | met |
| pulse_slow_edge | at most 4.0 V | 2.580 V | 2.947 V | 2.135 V | met |
| release_stiff_supply | at most 200 nA | 1.27 nA | 0.19 nA | 130.7 nA | met |
| surge_start_settled | at most 2 nA | 0.0005 nA | 0.006 nA | 0.207 nA | met |
| surge_stiff_start_settled | at most 2 nA | 0.0005 nA | 0.0002 nA | 0.207 nA | met |
| rfpad_capacitance | at most 100 fF | 66.85 fF | 66.62 fF | 66.72 fF | met |
| rfpad_pulse_over | at most 10 V | 9.29 V | 9.31 V | 9.24 V | met |
| rfpad_pulse_under | at most 7.5 V | 6.84 V | 6.86 V | 6.80 V | met |
| rfpad_return_vdd | at least 0.9 | 1.000 | 0.9997 | 1.000 | met |
| rfpad_return_vss | at least 0.99 | 1.000 | 1.000 | 1.000 | met |
| rfpad_pulse_rail | at most 4.0 V | 2.24 V | 2.37 V | 2.07 V | met |
| rfpad_pulse_over_powered | at most 10 V | 9.29 V | 9.32 V | 9.24 V | met |
| rfpad_pulse_under_powered | at most 7.5 V | 6.84 V | 6.86 V | 6.80 V | met |
| rfpad_return_vdd_powered | at least 0.9 | 1.000 | 0.99995 | 1.000 | met |
| rfpad_return_vss_powered | at least 0.99 | 1.000 | 1.000 | 1.000 | met |
| rfpad_pulse_rail_powered | at most 4.0 V | 3.15 V | 3.37 V | 2.87 V | met |
| latchup_ties, wide_line_space, well_tap | 0 | 0 | | | met, drawn core |
| pulse_unit_share | at most 1.2 | | | 1.088 to 1.138, 16 samples (run B2) | met, extracted |

The figures above come from run C, before the emitter ballast was drawn, except
pulse_unit_share. Run B2 is `signoff sim signoff/railclamp.toml unit_share --corner
fast_1p32V_125C --samples 16` at 544d185 on the ballasted, extracted core. With the ballast the
nominal pulse peaks at 2.358, 2.457 and 2.213 V (typical, slow and fast, extracted, run B3:
`signoff sim signoff/railclamp.toml pulse` at the same commit), 48 to 72 mV above run C.

The drawn core (`doc/layout.png`) is 292 by 147 um (42,876 um2) with the ballast. It passes the
kit's KLayout DRC and netgen LVS (`signoff run signoff/clamp_core.toml`). Its rails add
0.037 Ohm in VDD and 0.060 Ohm in VSS, where each unit's VSS via stack now runs through both
heads of its ballast. In run C, without the ballast, the core
wiring added about 9 uA to the ramp peak over the schematic without wire loads (37.34 against 28.43 uA),
most of it from the capacitance between the rails and from the resistor block to its well.
The tail after the ramp is lower on the extraction (97.5 against 125.4 nA at 1 us).

The benches also print figures that no row judges. At 125 C the tester reads 0.52, 0.42 and
0.59 of the total leakage (typical, slow and fast, extracted), against an aim of 0.5. When the
string runs 10 K hotter the reading moves 0.52, 0.67 and 0.47 times as much as the total, so
the aim of 0.5 is missed at the fast corner (pending as `tester_tracking`). Without ballast
the array units carried 1.19 to 1.33 times their mean current in the worst unit under
mismatch, and the drawn ballast brings that to 1.088 to 1.138 (`doc/notes/pulse-unit-share.md`).
The hottest unit reaches about 213 C at the fast corner (extracted, run B2), so the
fast-corner pulse figure lies beyond the card's
125 C range and is an extrapolation. With 1 us edges instead of 10 ns the rail peaks at 4.52 V
at the slow corner (`make slow-edge`, extracted), a case that no row judges, listed as
`pulse_1us_edge_slow`. The datasheet (`doc/datasheet.rst`) gives every figure by corner,
with the pulsed I-V curve, the DC and slow-edge trigger and the leakage by path. Everything
that is not met stands in `signoff/pending`.

## 3. Choice of n, R and RA

The design map (`make map`, `map/design_map.csv` and `map/design_map.png`) sweeps n from 4
to 8, R from 10 to 30 MOhm in steps of 2.5 MOhm, RA at R and at R/3, and the resistor body on
the substrate or on a VDD-tied n-well, 180 points in all. Every point is built from the core
generator's own functions, with the rail resistance, the segment chains and the well junction
sized from the drawn block. Its figures are from the schematic with estimated wire loads, at
fast_1p32V_125C and, for leak_typ, at typ_1p20V_27C.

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
path and the RF diodes. In the same run it simulates the whole macro's leakage on the
extracted core and prints the ratio of the two (leak_ratio) and the designed R over the
model's minimum-leakage R (r_ratio). At 125 C the model is within 0.1% of the transistors at
every corner (run L). Its minimum lies at 40 to 70 MOhm with RA held at 15 MOhm, so the
stretch row is missed, and R stays at 15 MOhm for the tester's share (Section 3). At 27 C the
model reads 15 to 25% under the transistors, and no row judges it there. The planted fault
`string_collector_on_base` ties the bottom string device's collector to its own base in the
cell and the layout. The macro then leaks less (76.5 nA at fast) and the model, which assumes
every collector on WELL, reads 1.41 to 1.69 times the transistors, so model_agreement fails.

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

Other targets are `make signoff` (the whole sign-off), `make netlists` and `make tables`
(generated netlists and device tables), `make layout` (the three blocks' GDS and the assembled
macro in `build/layout`, with the well and rail includes), `make extracted` (the completed
extractions in `build/extracted`), `make assembly-check` (the assembly's devices and wiring
against its schematic, on the completed extraction, which signoff cannot judge), `make layout-plot` (`doc/layout.png` for the macro,
`doc/clamp_core.png`, `doc/test_path.png` and `doc/rf_diodes.png` for the blocks), and, outside
CI, `make map`,
`make ramp-segments` (the ramp with R lumped and segmented) and `make crossings` (the
shortest bench of each block at the crossings of the ranges). The datasheet's sweeps run
through `benches/sweeps.toml`, outside CI, and write their tables to `sweeps/` and their plots
to `doc/`: `make tlp` (pulsed I-V curve), `make dc-trigger` (current forced in DC),
`make slow-edge` (the pulse with 1 us edges), `make unit-heat` (hottest array unit), `make unit-share` (the unit share's 16 samples alone),
`make ramp-plot` (ramp waveform) and `make kit-clamp` (the kit's own rail clamp).
`make model-curves` plots the leakage model against the design map and against temperature
(`doc/model_curves.png`). CI runs `.ci/run`, which
installs what it uses, rebuilds the netlists, tables and layout includes into `build/rebuilt`
and the completed extraction into `build/extracted`,
runs `make test`, runs `signoff run` on every configuration in `signoff/` (which compares the
rebuilt files with the committed ones), runs `make assembly-check` and prints `signoff/pending`.

## 6. Files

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
