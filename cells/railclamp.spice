* ==============================================================================
* railclamp.spice : railclamp top level
* ==============================================================================

.subckt railclamp VDD VSS TEST TPAD RFPAD
xcore VDD RTOP VSS clamp_core
xwell VDD VSS clamp_well
xtest VDD VSS TEST TPAD RTOP test_path
xrf   RFPAD VDD VSS rf_diodes
.ends railclamp
