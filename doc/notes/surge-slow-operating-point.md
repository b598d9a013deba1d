# Surge operating point at the slow corner

## Symptom
At slow_1p08V_m40C the surge and stiff-surge benches find their operating point only through
ngspice's transient fallback, after gmin and source stepping fail, and signoff notes it. The
leakage bench at that corner starts the same way.

## Cause
At -40 C the string devices carry currents far below the gmin currents, so WELL, the string's
inner nodes and the RTOP chain have almost no conductance to either rail. A string of four or
fewer npn13G2 devices between 20 MOhm resistors converges at -40 C, and five or more do not.
Tighter pivot tolerances, `noopiter`, 100 gmin and source steps with 1000 iterations, and a
nodeset of the thermal nodes all leave the fallback in place. A temperature sweep of the whole
bench from 27 C loses convergence between 7 C and 2 C. These trials were run by hand on the
decks that signoff wrote.

## Fix
Both benches keep the operating-point start and print the current at the start of the
transient (`idd_start_na`), just before the pulse at 0.45 us (`idd_before_na`) and the
difference of the two (`start_shift_na`). Where the operating point converges, the start current
is the macro's leakage in the bench's own connections. A start away from a steady state drifts
before the pulse and shows as a shift.

Two other starts were tried and dropped:
- A start without an operating point, with the rail ramped from 0 V in 100 ns and the pulse at
  1.5 us, needs no fallback. At 27 C, however, the macro still draws 17.35 nA before the pulse
  against a leakage of 1.25 nA, and 4.1 nA 50 us after the ramp, because R and the string charge
  slowly (schematic). The release figure would carry that tail.
- A second macro in the same deck, fed as in the leakage bench, matched the current before the
  pulse to 0.05% at the slow corner (extracted core) but made the run take 375 s instead of
  about 140 s, over the bench budget of 3 minutes.

## Results
The table below gives the figures of `signoff sim signoff/railclamp.toml BENCH --corner NAME`
with the extracted clamp_core of the layout script and the schematic of the other blocks.

| bench | corner | start (nA) | before (nA) | shift (nA) | 1 us after (nA) |
|---|---|---|---|---|---|
| surge | slow_1p08V_m40C | 0.0827 | 0.0782 | 0.0045 | 0.119 |
| surge_stiff | slow_1p08V_m40C | 0.00037 | 0.00015 | 0.00021 | 0.195 |
| surge | typ_1p20V_27C | 1.2529 | 1.2528 | 0.00006 | 1.190 |
| surge_stiff | typ_1p20V_27C | 1.2529 | 1.2530 | 0.00006 | 1.188 |
| surge | fast_1p32V_125C | 112.21 | 112.39 | 0.18 | 113.4 |
| surge_stiff | fast_1p32V_125C | 112.21 | 112.39 | 0.18 | 113.4 |

At the typical and fast corners both benches start at the leakage of the design map's design
point (1.25 nA and 112.2 nA, schematic) and hold it until the pulse. At the slow corner the
fallback stops in a different state in each bench, 0.08 nA in one and under 1 pA in the other,
and neither moves by more than 0.005 nA before the pulse. The shift therefore catches a start
that is still settling, but not a steady start in a different state. Both slow-corner states
leave the current after the pulse below 0.2 nA against the limit of 200 nA, so the choice
between them does not change the release verdict.
