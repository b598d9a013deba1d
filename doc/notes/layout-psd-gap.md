# Narrow pSD gap between the string and its tie row

## Symptom
pSD.b (0.31 um) failed at six places along the top of the trigger string.

## Cause
The pSD of each string device's own ring ended 0.27 um below the pSD of the substrate tie row
under the array.

## Fix
The string row sits lower, 0.62 um of pSD gap from the tie row.
