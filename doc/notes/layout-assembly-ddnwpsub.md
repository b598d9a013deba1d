# Assembly: the n-well junction is no device that signoff reads

Symptom: `signoff run signoff/railclamp_layout.toml` stops lvs, pex and every
bench with "the schematic of railclamp has no .subckt ddnwpsub, which
clamp_well uses".

Cause: signoff takes a kit device from a fixed list of model names, and the
kit's n-well junction (ddnwpsub) is not on it, so the macro's schematic, which
holds the junction under R and RA (clamp_well) and the one under the test
path's PMOS, cannot be read.

Fix: none within signoff. lvs, pex and the bench rows of the assembly stand
in the pending list with reasons that start with 'tool:'. DRC and the area row
are judged. For lvs the project's own assembly check stands in
(railclamp.assembly_check, make assembly-check, run by CI), which compares the
device counts and wiring of the flattened schematic with the completed
extraction. That extraction once lacked the core's rhigh and rppd legs, which
is described with its fix in the note on Magic's flat read.
