# Resistor tables: rhigh per drawn square and per MOhm

## 1. Problem

The sheet resistance quoted for rhigh (1360 Ohm/sq typical) and its body capacitance of
about 32 fF a MOhm do not hold for a line drawn at w = 0.5 um. The rhigh subcircuit
narrows the width by 0.04 um and its r3_cmc model by another 0.04 um, so current flows
in 0.42 um. A length sized from 1360 Ohm/sq would come out 19% high in resistance.

The table below gives the rhigh rows of the resistor table at w = 0.5 um.

| library | temperature | Ohm per drawn square | um per MOhm | fF per MOhm |
|---|---|---|---|---|
| res_typ | 27 C | 1619 | 309 | 29.3 |
| res_typ | -40 C | 1884 | 265 | 25.2 |
| res_typ | 125 C | 1287 | 389 | 36.9 |
| res_bcs | 125 C | 965 | 518 | 49.2 |
| res_wcs | -40 C | 2355 | 212 | 20.2 |

## 2. Fix

The tables give resistance per um and per drawn square at the drawn width, taken from a
straight-line fit over lengths of 10 um to 200 um. Each end of rhigh adds 160 Ohm at
27 C (70 Ohm for rppd). The rppd sheet is 254 Ohm per drawn square at 27 C, because its
width grows by 0.012 um.

The body capacitance is 0.095 fF/um for both resistors and moves with neither
temperature, corner nor body bias (0 V and -1.2 V were run at 100 um). A drawn length
therefore keeps its capacitance while its resistance spans 0.60 (res_bcs, 125 C) to 1.45
(res_wcs, -40 C) times the typical value at 27 C. The fit ran with 0.1 V across and the
body at 0 V. Raising both ends by 1.2 V changed the resistance by 4 ppm, so the table
also holds for R between VDD and WELL.
