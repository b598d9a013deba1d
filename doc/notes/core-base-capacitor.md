# Base capacitor

## 1. Design

clamp_core holds a kit cap_cmim, Cb, from VDD to BASE. Its top plate (PLUS) is on VDD and its
bottom plate (MINUS, Metal5) on BASE. On a fast edge of the rail Cb adds to the array's
collector-base capacitance, so BASE follows a larger share of the rail's rise and the array
turns on after a smaller rise. On an unpowered rail the flat top still sets the peak, so Cb
matters mainly for the pulse on a powered rail, whose peak is set by the rise from the supply
(Pulse on the powered rail, Section 1). The kit's model of the cmim has no DC path, so Cb
leaves the leakage alone.

The capacitor is listed below at the three corners. The kit scales the area term by 0.9 at bcs
(fast corner) and by 1.1 at wcs (slow corner) and keeps the edge term.

| figure | value |
|---|---|
| instance | xcb VDD BASE cap_cmim w=28.8u l=20u |
| capacitance, typical | 0.868 pF (864.0 fF of area, 3.9 fF of edge) |
| capacitance, fast corner | 0.781 pF |
| capacitance, slow corner | 0.954 pF |
| MIM in the core's frame | x 178.02 to 206.82 um, y -22.40 to -2.40 um |

## 2. Size

The attempts on the extraction (Pulse on the powered rail, Section 3, run E) set the size.
A cmim of 24 by 24 um took the powered peak at the slow corner from 3.455 to 2.586 V and left
ramp_peak at 42.91 uA against its 50 uA limit. A cmim of 30 by 30 um missed ramp_peak
(52.18 uA), and 27 by 27 um at the top of its range matches the 30 um one at the fast corner,
so the 24 um value is held and not grown.

A 24 um square does not fit in the core. The free places are above and below the resistor
block, 22.1 and 23.0 um high, and a 24 um MIM needs 25.2 um with its Metal5 enclosure. Cb is
therefore drawn 28.8 by 20 um, which has the capacitance of the square in the kit's model
(area and edge) to within 0.01%, and the schematic takes the drawn w and l.

## 3. Layout

Cb is the kit's cmim PCell, made once into build/ by a child run of $PYTHON_EXE as the Nx = 4
npn13G2 is. The PCell draws the MIM layer, the Metal5 bottom plate with 0.6 um of enclosure
(MIM.c), and the Vmim cuts under its TopMetal1. The cell is placed under the resistor block,
4.6 um right of the well's left edge, which keeps the plate clear of the WELL and ANODE leads.

| connection | drawn as |
|---|---|
| top plate to VDD | TopMetal1 over the whole MIM with 0.6 um of margin, joined to the bottom of the VDD bus |
| bottom plate to BASE | Metal5 feed 1 um wide along the core's bottom edge, from a Via2 to Via4 stack on the BASE spine |

TopMetal1 covers the MIM instead of ending beside it, because TopMetal1 that ends beside a MIM
edge must keep 0.6 um from it (MIM.e). The core's outline is unchanged at 291.8 by 146.9 um
(42,876 um2), and the assembly's outline with it.

## 4. Results

The figures below come from run W, `signoff sim signoff/railclamp.toml BENCH --corner NAME -j 1`
at commit 688b926, one bench at one corner a run, on signoff's extraction of the drawn core with the
other blocks extracted. The column without Cb is run C of the datasheet (extracted, as drawn
before), except function_release and surge_start_settled at the slow corner, which come from
run E's unchanged folder. Run E is the extraction without Cb with a 24 by 24 um cmim added to the netlist.

| row | corner | limit | without Cb (run C) | run E | drawn Cb (run W) | run time |
|---|---|---|---|---|---|---|
| pulse_rail_powered | typ_1p20V_27C | at most 4.0 V | 3.241 V | 2.525 V | 2.530 V | 415 s, surge |
| pulse_rail_powered | slow_1p08V_m40C | at most 4.0 V | 3.455 V | 2.586 V | 2.590 V | 544 s, surge |
| pulse_rail_powered | fast_1p32V_125C | at most 4.0 V | 2.875 V | 2.388 V | 2.391 V | 884 s, surge |
| function_release | typ_1p20V_27C | at most 200 nA | 1.27 nA | | 1.28 nA | typical surge |
| function_release | slow_1p08V_m40C | at most 200 nA | 0.134 nA | 0.128 nA | 0.130 nA | slow surge |
| function_release | fast_1p32V_125C | at most 200 nA | 130.9 nA | | 131.6 nA | fast surge |
| surge_start_settled | slow_1p08V_m40C | at most 2 nA | 0.0067 nA | 0.0075 nA | 0.0070 nA | slow surge |
| rfpad_pulse_rail_powered | slow_1p08V_m40C | at most 4.0 V | 3.448 V | 2.601 V | 2.605 V | 223 s, rfpulse_powered |
| ramp_peak | fast_1p32V_125C | at most 50 uA | 40.35 uA | 42.91 uA | 43.08 uA | 12 s |
| ramp_settled | fast_1p32V_125C | at most 200 nA | 97.72 nA | 98.64 nA | 98.68 nA | same run |
| pulse_rail | slow_1p08V_m40C | at most 4.0 V | 2.496 V | 2.494 V | 2.494 V | 2049 s, pulse with 16 samples |
| pulse_rail_mismatch | slow_1p08V_m40C | at most 4.0 V | | | 2.488 to 2.515 V, 16 samples | same run |
| leak_hot | fast_1p32V_125C | at most 200 nA | 129.5 nA | 129.47 nA | 129.47 nA | 498 s, leakage |
| leak_hot_mismatch | fast_1p32V_125C | at most 200 nA | 127.5 to 130.5 nA | | 126.9 to 130.4 nA, 16 samples | same run |

The drawn Cb gives what run E predicted to within 5 mV and 0.2 uA. The other RF pad rows of the
powered pulse at the slow corner did not move (pad 9.315 V above VDD and 6.856 V below VSS,
share through the VDD diode 0.99987). The small rise of ramp_peak over run E is most likely
the wiring of the plates, which run E did not hold (15.8 fF from VDD to BASE in signoff's
extraction of the core). BASE peaks at 0.307 V on the ramp at the fast corner, against 0.147 V
without Cb.

signoff's drawn checks are listed below.

| check | result |
|---|---|
| `signoff run signoff/clamp_core.toml` | SIGNOFF PASS: drc no violation, lvs 297 devices and 3 ports match, pex 2639 fF of wiring, core_area 42,876 um2 (at most 45,000), core_leak_hot 122.6 nA, fault base_strap_over_dummies caught by lvs |
| `signoff run signoff/railclamp_layout.toml -j 1` (839 s) | SIGNOFF PASS: drc no violation, lvs 304 devices and 5 ports match, pex 2796 fF of wiring, railclamp_area 86,271 um2 (at most 90,000), assembly_pulse_rail 2.407, 2.494 and 2.280 V (typical, slow, fast), assembly_leak_hot 129.47 nA, rebuilt includes equal the committed ones |
| `signoff sim signoff/railclamp.toml rules` | LU.b ties, wide-line space and well taps 0 |

Cb appears as cap_cmim with w=28.8u and l=20u in signoff's extraction of the core and in the
completed extraction of the assembly that `make extracted` writes.

## 5. Not run

The pulse, ramp, leakage and RF pad benches at the other corners and the rest of
railclamp.toml were not run with the drawn Cb. The design map
(`map/design_map.csv`) and the ramp segments (`map/ramp_segments.csv`) were not made again,
although their netlists now carry Cb. No row judges the cost of Cb in normal operation, where a
supply step of about 1.5 V faster than Ro's time constant turns the array on (Pulse on the
powered rail, Section 3).

## 6. Drawing

The first draw passed DRC, LVS and the project's rule counts. Cb's lines in the core's
subcircuit first followed Ro's, which left the planted fault that moves Ro onto BASE applying
only with fuzz, since its context reads past Ro's lines. The lines now close the subcircuit, and
every planted fault applies without fuzz.
