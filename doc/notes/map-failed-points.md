# Failed points of the design map

Nine of the 63 points of `make map` failed and are kept in the table with their status.

- R = 10 kOhm with RA of R/10 or R/3: each of the 16 RA segments is under 100 Ohm, shorter than
  rhigh's heads, and the r3_cmc model stops on a length of zero or less. No fix is needed, since
  that corner of the map is far from the window for R.
- Three operating points (n = 4, R = 3 MOhm, RA = 0 at typ_1p20V_27C; n = 5, R = 10 MOhm,
  RA = R/3 at typ_1p20V_27C; n = 5, R = 100 MOhm, RA = R/3 at fast_1p32V_125C) ended with a
  non-zero ngspice exit after "The temperature limiting function received NaN". This is the
  npn13G2 self-heating network at near-zero current. Neighbouring points converged, and the
  chosen design (n = 6) converged at every corner. A nodeset of the thermal nodes is the known
  cure and was not tried here.
