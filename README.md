# railclamp

railclamp is a power-rail ESD clamp macro for the 1.2 V always-on domain of a duty-cycled
power-management chip in IHP SG13G2. It holds the rail at or below 4.0 V during a 1 A, 100 ns
pulse, leaks at most 200 nA at 125 C and stays off through a 100 ns supply ramp.

A string of six npn13G2 base-emitter junctions drives the base of a main array of 96 npn13G2
units (Nx = 4, 384 emitters). The collector of every string device is its isolating well, and
all of them share one node, WELL, biased from VDD through a 10 MOhm rhigh resistor R, so the
parasitic current of the string flows down the string rather than into the substrate. A
3.33 MOhm anode resistor RA keeps the top junction out of deep saturation at 125 C, and Ro
(20 kOhm) holds the array off. A TEST pin steers the supply end of R from VDD to a test pad,
so a production tester reads the well-bias current at a hot insertion. Dual ESD diodes return
the current of one RF pad to the rails.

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
 VSS ──┴──────────────────────────────────────────────────────────────────────┘
```

The pins are listed below.

| pin   | function                                                         |
|-------|------------------------------------------------------------------|
| VDD   | protected rail, 1.08 to 1.32 V                                   |
| VSS   | ground and substrate                                             |
| TEST  | high steers the well-bias current to TPAD, pulled low inside     |
| TPAD  | test pad, forced to VDD by the tester in TEST mode               |
| RFPAD | RF pad protected by the dual diodes                              |

## 2. Results

Every figure below is from the schematic, with estimated wire loads, in one run of `.ci/run` on
a clean clone (`signoff run signoff/railclamp.toml`, verdict SIGNOFF OPEN, 72 s on 8 cores),
called run A here. No figure is from an extracted layout yet, and none is from the model.
Corners are typical (typ_1p20V_27C), slow (slow_1p08V_m40C) and fast (fast_1p32V_125C).

| row                    | limit              | typical   | slow      | fast      | source    | run | status  |
|------------------------|--------------------|-----------|-----------|-----------|-----------|-----|---------|
| leak_hot               | at most 200 nA     |           |           | 173.9 nA  | schematic | A   | met on the schematic; extracted pending |
| leak_typ               | at most 2 nA       | 1.422 nA  |           |           | schematic | A   | met     |
| leak_typ_mismatch      | at most 2 nA       | 1.340 to 1.599 nA, 16 samples | | | schematic | A | met |
| pulse_rail             | at most 4.0 V      | 2.369 V   | 2.461 V   | 2.234 V   | schematic | A   | met on the schematic; extracted pending |
| function_typical       | at most 4.0 V      | 2.369 V   |           |           | schematic | A   | met     |
| function_release       | at most 200 nA     | 5.94 nA   | 7.42 nA   | 170.9 nA  | schematic | A   | met     |
| ramp_peak              | at most 50 uA      |           |           | 18.78 uA  | schematic | A   | met     |
| ramp_settled           | at most 200 nA     |           |           | 154.8 nA  | schematic | A   | met     |
| tester_reading, 125 C  | 0.8 to 1.2         | 1.0002    | 1.0003    | 1.0003    | schematic | A   | met     |
| passgate_leak, 125 C   | at most 1 nA       | 0.026 nA  | 0.014 nA  | 0.051 nA  | schematic | A   | met     |
| model_agreement        | 0.667 to 1.5       |           |           |           | model     |     | pending, no model yet |
| r_at_model_minimum     | 0.8 to 1.2, stretch |          |           |           | model     |     | not measured, no model yet |

The project adds rows of its own for cases found in the review of the plan
(`doc/design_review.rst`). They are listed below.

| row                    | limit              | typical   | slow      | fast      | source    | run | status |
|------------------------|--------------------|-----------|-----------|-----------|-----------|-----|--------|
| pulse_slow_edge        | at most 4.0 V      | 2.477 V   | 2.837 V   | 2.228 V   | schematic | A   | met    |
| release_stiff_supply   | at most 200 nA     | 6.48 nA   | 8.60 nA   | 170.7 nA  | schematic | A   | met    |
| rfpad_capacitance      | at most 100 fF     | 66.85 fF  | 66.62 fF  | 66.72 fF  | schematic | A   | met    |
| rfpad_pulse_over       | at most 10 V       | 8.98 V    | 8.99 V    | 9.11 V    | schematic | A   | met    |
| rfpad_pulse_under      | at most 7.5 V      | 6.84 V    | 6.86 V    | 6.80 V    | schematic | A   | met    |
| rfpad_return_vdd       | at least 0.9       | 0.965     | 0.963     | 0.985     | schematic | A   | met    |
| rfpad_return_vss       | at least 0.99      | 1.000     | 1.000     | 1.000     | schematic | A   | met    |

The benches also print figures that no row judges. The tester reads 0.64, 0.56 and 0.62 of the
total leakage at 125 C (typical, slow and fast), above the aim of 0.5. When the string runs
10 K hotter the reading moves 0.36, 0.72 and 0.26 times as much as the total, so the aim of 0.5
is missed at the typical and fast corners (pending as `tester_tracking`). In the pulse a unit's
junction peaks at 104 C, 42 C and 196 C, so the fast-corner pulse figure lies beyond the
card's 125 C range and is an extrapolation. The string's current is under 0.2% of what Ro
carries at the array's turn-on, so the array is turned on by Miller current on the edge and held by its own
avalanche. With 10 nF of decoupling the array still turns on by avalanche, at 2.84 V at the slow
corner. Everything that is not met or not built yet stands in `signoff/pending`.

## 3. Choice of n, R and RA

The design map (`make map`, `map/design_map.csv` and `map/design_map.png`, schematic) sweeps R
from 10 kOhm to 100 MOhm, RA at zero, R/10, R/3 and R, and n from 3 to 6 at the best RA, with R
and RA as 16 segments each. Three rows pull R apart. At the fast corner and 125 C the leakage
falls with R and with RA. At the typical corner it falls slowly with R. One microsecond after
the ramp the current has a sharp minimum near 10 MOhm, because below it the leakage itself is
large and above it R's body has not charged.

Only R = 10 MOhm meets all three with n = 4 or more. There, RA = R/3 gave the best worst-case
margin of the four RA values (173.5 nA hot, 1.88 nA typical and 158.1 nA after the ramp, with
n = 4), while RA = R loses the ramp row (254 nA) to RA's own body. Going from four to six
string devices lowered the typical leakage from 1.88 to 1.42 nA with no cost at 125 C, so
n = 6. The dominant path at the fast corner is the well-bias current through R (108 nA of
174 nA), then the anode current (36 nA) and the main array's collector-to-substrate leakage
(23 nA). Nine failed map points are described in `doc/notes/map-failed-points.md`.

Note that the leakage at the typical corner depends on ngspice's gmin, which shunts the upper
string devices. Every run of the project sets gmin to 1e-15 (see
`doc/notes/gmin-false-leakage.md`).

## 4. Use

The EDA tools (ngspice, signoff, KLayout, Magic, netgen) and the IHP SG13G2 kit under
`$PDK_ROOT` come with the machine. `signoff` is the project's sign-off tool and is needed to
run the benches. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

| command        | what it does                                                                 |
|----------------|------------------------------------------------------------------------------|
| `make typical` | Python set-up, netlists, then the pulse and leakage benches at the typical corner |
| `make test`    | Python set-up, then the project's own tests (pytest)                          |

Other targets are `make signoff` (the whole sign-off), `make tables` (device tables),
`make map` (design map, outside CI) and `make ramp-segments` (the ramp with R lumped and
segmented). CI runs `.ci/run`, which installs what it uses, rebuilds the netlists and tables
and compares them with the committed ones, runs `make test`, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

## 5. Files

| folder      | contents                                                                   |
|-------------|-----------------------------------------------------------------------------|
| `cells/`    | one subcircuit a block; `main_array` and `clamp_core` are typed out by scripts |
| `benches/`  | plain ngspice decks, one a bench                                             |
| `railclamp/`| kit corners, the ngspice runner and the measurements derived from bench logs |
| `scripts/`  | netlist generators, table generators and the design map                      |
| `tables/`   | device tables made by `make tables`                                          |
| `map/`      | design map and the lumped-against-segmented ramp run                         |
| `signoff/`  | configuration, the locked limits and the pending list                        |
| `doc/`      | design review table and design notes                                         |
| `tests/`    | tests, their inputs in `tests/cases/` and planted faults in `tests/faults/`  |
