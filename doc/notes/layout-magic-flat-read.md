# Assembly extraction: resistor legs and npn13G2 emitters lost in Magic's run

## Symptom
The completed extraction of the assembly (`make extracted`) held one rhigh (the test path's
Rpd) and no rppd, where the schematic has 97 and 2. signoff's own Magic run of clamp_core
(`signoff extract signoff/clamp_core.toml clamp_core`) finds all 96 rhigh legs and both rppd
legs of the same drawing. Once the legs were found, every npn13G2 in the assembly still had its
emitter on a net of its own, touching nothing.

## Cause
Magic's GDS input builds its resistor types cell by cell. The kit's input rules make an rhigh
(xres) only where POLYRES, EXTBlock, SalBlock, pSD and nSD overlap, and an rppd (pres) from the
same layers without nSD. `scripts/draw_clamp_core.py` draws each leg as a subcell holding its
poly and contacts, and draws the implants and EXTBlock once over the whole block in clamp_core,
so no cell ever held all the layers. The old script read the GDS hierarchically (`gds readonly
true`) and flattened inside Magic, which copies the poly that was already read and derives
nothing new. signoff reads a GDS that is flattened before Magic sees it, which is why its run of
clamp_core is complete.

In the kit's Magic technology the npn13G2 emitter (gec) is a device terminal with no contact to
Metal1, so Magic never joins an emitter to the metal over it. signoff mends this in its own run.

## Fix
`railclamp.magic_input` flattens the cell with gdstk before Magic reads it, keeps only the top
cell's labels, and lists every emitter window (EmWind). `scripts/extract_magic.tcl` reads the
flat GDS and, for each window, asks Magic for the name of the emitter node and of the Metal1
over it (`getnode`, stopped at the labelled nets). `railclamp.extraction --emitters` joins the
two in the completed netlist and fails if any npn13g2 emitter lies under no window. The drawing
was not changed. The completed extraction of the assembly now holds 146 npn13g2 (the 102 of the
schematic and 44 edge dummies with every terminal on VSS), 97 rhigh, 2 rppd, the four test-path
transistors, both ESD cells and two ddnwpsub. The completed netlist of rf_diodes is unchanged
apart from the order of one capacitor's nodes.

Magic still writes le and we exchanged and one emitter for an Nx = 4 unit. The completion now
writes each device's count of emitter windows as nx (see the note on the emitter count).
