# Assembly extraction: every npn13G2 simulated at Nx = 1

## Symptom
The completed extraction of the assembly (`build/extracted/railclamp.completed.spice`) gave every
npn13g2 as Magic writes it (le=70n we=0.9u, no nx), so each of the 96 Nx = 4 array units was
simulated as Nx = 1. On that netlist the 1 A pulse at slow_1p08V_m40C peaked at 3.96 V, against
2.50 V with Nx = 4, which is the figure of the leaves' extractions (design review, Section 9, X1).
The project's assembly check compared no sizes, so it passed.

## Cause
Magic makes one device of each npn13G2 and takes one of its emitter windows as the emitter
terminal. The other windows become nodes of their own, and ext2spice writes no emitter count.
The completion joined each emitter to the metal over it but copied Magic's sizes.

## Fix
`railclamp.magic_input` lists every distinct emitter window (the kit's fixed npn13G2 cell draws
its window twice) with the device region under it, the merged TRANS (26/0) shape.
`scripts/extract_magic.tcl` passes the device through beside the window's node and metal, and
`railclamp.extraction` writes each npn13g2 with nx set to the count of windows over its device,
dropping Magic's exchanged le and we as signoff's own extraction does. The completion fails on a
window over no device, on a device whose emitter is under no listed window, on a device region
whose windows no Magic device claims, and on two devices over one region. The assembly now holds
96 units and 44 dummies at nx=4 and six string devices at nx=1.
