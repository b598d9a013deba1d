# RF diodes: no extraction from signoff for the ESD cells

## Symptom
`signoff extract signoff/rf_diodes.toml rf_diodes` refused the block ("Magic can't extract the
diodevdd_2kv, diodevss_2kv of rf_diodes"), so there was no Magic netlist to complete.

## Cause
signoff hands a cell whose schematic holds an IHP ESD device to the kit's KLayout LVS deck and
asks for the project's own netlist in its place. It writes no Magic netlist for such a cell.
Magic itself extracts the wiring of the block but no device in the kit's ESD cells.

## Fix
`make extracted` runs Magic directly on the block (`scripts/extract_magic.tcl`, the kit's
magicrc and the settings that signoff uses), and `railclamp.extraction` adds one instance of
each placed ESD cell on the nets that its pins reach. signoff checks that netlist against the
schematic and against the capacitance of its own Magic run. The instances are named
`xdiodevdd_2kv_1` and `xdiodevss_2kv_2`, which the RF pulse benches now probe.
