railclamp tester: TPAD reading in TEST mode against the well-bias current
* ==============================================================================
* tester.sp : tester reading, its share of the total and its tracking
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice

vsup  sup 0 {vdd}
rsup  sup vddp 1k
vvdd  vddp vdd 0
vvss  vss 0 0

* TEST low until 20 us, then high; TPAD at VSS, then forced to VDD through 100 Ohm
vtest tdrv 0 pwl(0 0 20u 0 20.1u {vdd})
rtest tdrv test 1k
vtdrv tpdrv 0 pwl(0 0 20u 0 20.1u {vdd})
rtdrv tpdrv tpp 100
vtpad tpp tpad 0
rrfpad rfpad 0 50

xdut vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the fast corner made each factorization a hundred times slower.
.options method=gear reltol=1e-4 klu
.tran 100n 50u

.control
save i(vvdd) i(vtpad) @n.xdut.xtest.x3.nsg13_hv_pmos[ids]

* string as drawn; P2 leaks out of TPAD while TEST is low, so it is added back.
* P1 is x3 in the extracted test path.
run
let well = @n.xdut.xtest.x3.nsg13_hv_pmos[ids] + i(vtpad)
meas tran raw_cold_well_t1  find well at=5u
meas tran raw_cold_well_t2  find well at=15u
meas tran raw_cold_total_t1 find i(vvdd) at=5u
meas tran raw_cold_total_t2 find i(vvdd) at=15u
meas tran raw_cold_tpad_t1  find i(vtpad) at=40u
meas tran raw_cold_tpad_t2  find i(vtpad) at=50u

* string devices 10 K hotter, named as in the extracted core (xstring_xqN for
* the schematic's xstring.xqN), so this bench needs the drawn core
foreach device 1 2 3 4 5 6
  alter @q.xdut.xcore.xstring_xq{$device}.qnpn13g2[dtemp] = 10
end
run
let well = @n.xdut.xtest.x3.nsg13_hv_pmos[ids] + i(vtpad)
meas tran raw_hot_well_t1  find well at=5u
meas tran raw_hot_well_t2  find well at=15u
meas tran raw_hot_total_t1 find i(vvdd) at=5u
meas tran raw_hot_total_t2 find i(vvdd) at=15u
meas tran raw_hot_tpad_t1  find i(vtpad) at=40u
meas tran raw_hot_tpad_t2  find i(vtpad) at=50u
.endc
.end
