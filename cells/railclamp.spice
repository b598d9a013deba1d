* ==============================================================================
* railclamp.spice : railclamp top level
* ==============================================================================

.subckt railclamp VDD VSS TEST TPAD RFPAD
xcore VDD RTOP VSS clamp_core
xwell VDD VSS clamp_well
xtest VDD VSS TEST TPAD RTOP test_path
xrf   RFPAD VDD VSS rf_diodes

* The test path's PMOS well (9.7 by 5.6 um as drawn) leaks to the substrate.
* It sits here, not in test_path, because signoff reads no ddnwpsub in a cell.
xtpwell VDD VSS ddnwpsub ab=5.432e-11 pb=3.06e-05
.ends railclamp
