* ==============================================================================
* railclamp.spice : railclamp top level
* ==============================================================================

.subckt railclamp VDD VSS TEST TPAD RFPAD
xcore VDD RTOP VSS clamp_core
xwell VDD VSS clamp_well
xtest VDD VSS TEST TPAD RTOP test_path
xrf   RFPAD VDD VSS rf_diodes

* n-well of the test path's three PMOS, 9.7 by 5.6 um as drawn, tied to VDD
xtwell VDD VSS ddnwpsub ab=5.432e-11 pb=3.06e-05
.ends railclamp
