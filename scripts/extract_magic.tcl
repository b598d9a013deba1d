# ==============================================================================
# extract_magic.tcl : Magic's flat wiring netlist of one drawn cell
# ==============================================================================
# Run by make extracted with GDS, CELL and OUT in the environment. The kit's
# cells keep their own layers (gds readonly), as signoff reads them.

crashbackups stop
drc off
gds readonly true
gds read $::env(GDS)
if {[cellname list exists $::env(CELL)] eq 0} { error "no cell $::env(CELL) in $::env(GDS)" }
load $::env(CELL)
select top cell
expand
flatten $::env(CELL)_flat
load $::env(CELL)_flat

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $::env(OUT)
puts "SCRIPT FINISHED"
quit -noprompt
