# ==============================================================================
# extract_magic.tcl : Magic's flat wiring netlist of one drawn cell
# ==============================================================================
# Run by make extracted with GDS, CELL, OUT, WINDOWS and EMITTERS in the
# environment. GDS is already flat (railclamp.magic_input), because Magic
# finds an rhigh or rppd only where poly, implants and EXTBlock lie in one
# cell, and the drawn legs take the last three from the cell that places them.

crashbackups stop
drc off
gds read $::env(GDS)
if {[cellname list exists $::env(CELL)] eq 0} { error "no cell $::env(CELL) in $::env(GDS)" }
load $::env(CELL)
select top cell
expand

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

# ------------------------------------------------------------------------------
# Emitter nets
# ------------------------------------------------------------------------------
# The kit's technology has no contact from an npn13G2 emitter (gec) to Metal1,
# so Magic leaves every emitter window on a node of its own. Each window's
# node, the net of the metal over it and the device that it lies over are
# written out, and railclamp.extraction joins the emitters and counts each
# device's windows. A window with no node is written as "-", so the completion
# fails on it. A search stops at a labelled net, which keeps it from walking
# the whole rail at every window.
set windows [open $::env(WINDOWS)]
set emitters [open $::env(EMITTERS) w]
while {[gets $windows line] >= 0} {
    switch [lindex $line 0] {
        label   { getnode abort [lindex $line 1] }
        emitter {
            lassign [lrange $line 1 5] x0 y0 x1 y1 device
            box values ${x0}um ${y0}um ${x1}um ${y1}um
            select clear
            select area gec
            if {[catch {getnode} emitter] || $emitter eq ""} { set emitter "-" }
            select clear
            select area metal1,via1
            if {[catch {getnode} metal]} { set metal "" }
            puts $emitters "$emitter|$metal|$device"
        }
    }
}
close $windows
close $emitters
select clear
puts "SCRIPT FINISHED"
quit -noprompt
