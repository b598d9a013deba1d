* clamp_core in the extraction's form, three array units, for the unit bench tests
.subckt clamp_core VDD RTOP VSS
X0 emitter_ VSS VSS rsil l=1.75u w=5.2u
X1 emitter__ VSS VSS rsil l=1.75u w=5.2u
X2 emitter___ VSS VSS rsil l=1.75u w=5.2u
X3 net_1 net_2 VDD rhigh l=96.41u w=0.5u
X5 VDD base cap_cmim l=20u w=28.8u
X7 WELL mid1 base VSS npn13g2 nx=1
X12 VDD base emitter__ VSS npn13g2 nx=4
X40 VDD base
+ emitter_ VSS npn13g2 nx=4
X41 VSS VSS VSS VSS npn13g2 nx=4
X9 VDD base emitter___ VSS npn13g2 nx=4
.ends clamp_core

.subckt test_path VDD VSS TEST TPAD RTOP
.ends test_path

.subckt rf_diodes RFPAD VDD VSS
.ends rf_diodes
