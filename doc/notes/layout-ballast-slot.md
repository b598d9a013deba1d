# Ballast slot moved the BASE spine onto the string

## Symptom
The first draw with a ballast slot beside every unit failed LVS with BASE and WELL as one net
and one string collector missing, and the kit's deck found TV2.b, TV2.c and TV2.d at the right
edge of the array.

## Cause
The BASE spine sits in the gap between the middle columns, which moved right by four slots,
while the string kept its fixed place under the array. The spine's Metal2 then crossed the
WELL stack of a string device. The TopVia2 columns of each unit spanned a whole pitch, so those
of the last column reached past the stripes' end into the VDD bus's own TopVia2 array.

## Fix
The string is placed from the spine (q6 10.9 um right of it), and each unit's TopVia2 columns
stay within the unit's own frame. DRC and LVS then pass.
