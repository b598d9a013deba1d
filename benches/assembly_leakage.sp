railclamp assembly leakage: rail leakage of the assembled macro with TEST low, RFPAD at VSS then at VDD
* ==============================================================================
* assembly_leakage.sp : rail leakage of the assembled macro, pins only
* ==============================================================================
.include ../cells/railclamp.spice
.include ../cells/railclamp_wells.spice

* supply through 1 kOhm, currents read in the macro's pins
vsup  sup 0 {vdd}
rsup  sup vddp 1k
vvdd  vddp vdd 0
vvss  vss 0 0

* TEST low, TPAD at VSS
vtest tdrv 0 0
rtest tdrv test 1k
vtpad tpad 0 0

* RFPAD at VSS, stepped to VDD at 20 us with a 100 ns edge
vrf   rfdrv 0 pwl(0 0 20u 0 20.1u {vdd})
rrf   rfdrv rfp 50
vrfp  rfp rfpad 0

xdut   vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the slow corner made each factorization several times slower.
.options method=gear reltol=1e-4 klu
* R's body takes tens of microseconds to settle after an edge at 27 C, so the
* run starts from the operating point and only RFPAD moves.
.tran 100n 50u

.control
* The flat extraction of the assembly keeps no inner name, so only pins are read.
save i(vvdd) i(vrfp)
run
let idd = i(vvdd)
let irf = i(vrfp)
meas tran raw_vss_vdd_t1 find idd at=5u
meas tran raw_vss_vdd_t2 find idd at=15u
meas tran raw_vdd_vdd_t1 find idd at=40u
meas tran raw_vdd_vdd_t2 find idd at=50u
meas tran raw_vdd_rf_t1  find irf at=40u
meas tran raw_vdd_rf_t2  find irf at=50u
.endc
.end
