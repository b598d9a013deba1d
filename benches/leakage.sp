railclamp leakage: total rail leakage with TEST low, RFPAD at VSS then at VDD
* ==============================================================================
* leakage.sp : rail leakage split by path, settled from the operating point
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice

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

xdut vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the fast corner made each factorization a hundred times slower.
.options method=gear reltol=1e-4 klu
* R's body takes tens of microseconds to settle after an edge at 27 C, so the
* run starts from the operating point and only RFPAD moves.
.tran 100n 50u

.control
* The probes name the extracted devices (xstring_xq1 for the schematic's
* xstring.xq1, x3 for the test path's P1), so this bench needs the drawn blocks.
save i(vvdd) i(vrfp) i(vtpad) v(xdut.xcore.base) v(xdut.xcore.well) @n.xdut.xtest.x3.nsg13_hv_pmos[ids]
+ @q.xdut.xcore.xstring_xq1.qnpn13g2[ib] @q.xdut.xcore.xstring_xq1.qnpn13g2[is]
run
let top_ib = @q.xdut.xcore.xstring_xq1.qnpn13g2[ib]
let top_is = @q.xdut.xcore.xstring_xq1.qnpn13g2[is]

* pin currents into the macro, two readings 10 us apart
let idd = i(vvdd)
let irf = i(vrfp)
meas tran raw_vss_vdd_t1 find idd at=5u
meas tran raw_vss_vdd_t2 find idd at=15u
meas tran raw_vdd_vdd_t1 find idd at=40u
meas tran raw_vdd_vdd_t2 find idd at=50u
meas tran raw_vdd_rf_t1  find irf at=40u
meas tran raw_vdd_rf_t2  find irf at=50u

* paths with RFPAD at VSS: R is fed through P1 alone, less what P2 leaks to TPAD
let i_r = @n.xdut.xtest.x3.nsg13_hv_pmos[ids] - i(vtpad)
meas tran raw_path_r      find i_r at=15u
meas tran raw_path_anode  find top_ib at=15u
meas tran raw_path_topsub find top_is at=15u
meas tran base_v find v(xdut.xcore.base) at=15u
meas tran well_v find v(xdut.xcore.well) at=15u
.endc
.end
