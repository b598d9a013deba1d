* ==============================================================================
* railclamp.spice : railclamp top level
* ==============================================================================
* The n-well junctions under R and RA and under the test path's PMOS are
* parasitics of the drawing. They are in cells/railclamp_wells.spice, which
* every bench places beside the macro, because Magic extracts no junction and
* signoff reads no ddnwpsub in a cell.

.subckt railclamp VDD VSS TEST TPAD RFPAD
xcore VDD RTOP VSS clamp_core
xtest VDD VSS TEST TPAD RTOP test_path
xrf   RFPAD VDD VSS rf_diodes
.ends railclamp
