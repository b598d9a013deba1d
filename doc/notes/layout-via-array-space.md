# Via arrays need 0.29 um between rows

## Symptom
The kit's DRC deck reported V1.b1 to V4.b1 over 10,000 times on the first draw of clamp_core.

## Cause
Via1 to Via4 arrays of more than three rows and three columns need 0.29 um between cuts in one
direction. The unit stacks used the plain 0.22 um both ways.

## Fix
Every array in scripts/draw_clamp_core.py keeps 0.22 um along a row and 0.29 um between rows.
The rail figures count the cuts as drawn, so each stack lost about a sixth of its cuts.
