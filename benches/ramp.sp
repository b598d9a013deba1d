railclamp ramp: supply ramp from 0 to vdd in 100 ns through 10 Ohm
* ==============================================================================
* ramp.sp : peak rail current and the tail 1 us after the ramp
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice

vsup  sup 0 pwl(0 0 100n {vdd})
rsup  sup vddp 10
vvdd  vddp vdd 0
vvss  vss 0 0

* TEST held low by its own pull-down, TPAD unbonded, RFPAD to VSS through 50 Ohm
rtest  test  0 1g
rtpad  tpad  0 1g
rrfpad rfpad 0 50

xdut vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

.options method=gear reltol=1e-4
.tran 1n 1.2u uic

.control
save i(vvdd) v(xdut.xcore.base) v(xdut.xcore.well)
run
let idd = i(vvdd)
meas tran raw_peak max idd from=0 to=1.1u
meas tran raw_1us find idd at=1.1u
meas tran base_peak_v max v(xdut.xcore.base) from=0 to=1.1u
let idd_peak_ua = raw_peak * 1e6
let idd_1us_na = raw_1us * 1e9
print idd_peak_ua idd_1us_na
.endc
.end
