# Assembly: the n-well junction is no device that signoff reads

Symptom: `signoff run signoff/railclamp_layout.toml` stopped lvs, pex and every
bench with "the schematic of railclamp has no .subckt ddnwpsub, which
clamp_well uses".

Cause: signoff takes a kit device from a fixed list of model names, and the
kit's n-well junction (ddnwpsub) is not on it, so the macro's schematic, which
held the junction under R and RA (clamp_well) and the one under the test
path's PMOS (xtpwell), could not be read.

Fix: the two junctions are parasitics of the drawing, like the rail
resistance, because Magic extracts neither. `scripts/draw_railclamp.py` now
writes them from the drawn wells of the blocks into `cells/railclamp_wells.spice`
(xclamp_well and xtest_well), and the schematic of railclamp holds neither.
Every deck places the include beside the macro. The model bench's decks at
5 and 60 MOhm keep a well sized for their own resistor block beside the test
path's drawn junction, and the model's top-level well term reads the test
path's junction alone. A test (`tests/test_well_census.py`) walks every bench
deck, the model's, the unit share's and the design map's and finds exactly
one junction of each well for each macro. signoff now reads the schematic, and
lvs and pex of the assembly pass.
