# Assembly: the n-well junction is no device that signoff reads

Symptom: `signoff run signoff/railclamp_layout.toml` stops lvs, pex and every
bench with "the schematic of railclamp has no .subckt ddnwpsub, which
clamp_well uses".

Cause: signoff takes a kit device from a fixed list of model names, and the
kit's n-well junction (ddnwpsub) is not on it, so the macro's schematic, which
holds the junction under R and RA (clamp_well) and the one under the test
path's PMOS, cannot be read. Separately, the completed extraction of the
assembly (make extracted) holds no rhigh or rppd of the core: Magic's run in
scripts/extract_magic.tcl drops the core's 96 rhigh legs and two rppd legs,
which signoff's own Magic run of clamp_core finds.

Fix: none within the project. lvs, pex and the bench rows of the assembly stand
in the pending list with reasons that start with 'tool:'. DRC and the area row
are judged.
