railclamp dc_trigger: current forced into the unpowered rail, 20 mA down to 1 nA in DC
* ==============================================================================
* dc_trigger.sp : rail voltage against a forced DC current
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* The forced current is 10 to the power v(decade), so a linear DC sweep of
* vdecade steps the current evenly on a log scale. Forcing the current, not
* the voltage, follows the curve through any snapback.
vdecade decade 0 -9
bforce  0 pin i = pow(10, v(decade))

* drawn rail resistance between the pins and the macro
vvdd   pin    vddpin 0
vvss   vsspin 0      0
xrails vddpin vdd vsspin vss clamp_rails

* unpowered chip: TEST pulled low outside, TPAD unbonded, RFPAD on a 50 Ohm load
xdut vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells
rtest  test  0 100k
rtpad  tpad  0 1g
rrfpad rfpad 0 50

.control
save v(pin) v(decade) i(vvdd) v(xdut.xcore.base) v(xdut.xcore.well)
* The sweep runs down from 20 mA, because at slow_1p08V_m40C no operating point
* converges at 1 nA, where the string carries femtoamperes.
dc vdecade -1.7 -9 -0.05

meas dc rail_1ua_v find v(pin) when v(decade)=-6
meas dc rail_1ma_v find v(pin) when v(decade)=-3
meas dc rail_10ma_v find v(pin) when v(decade)=-2
meas dc base_1ma_v find v(xdut.xcore.base) when v(decade)=-3
meas dc raw_1ua_a find i(vvdd) when v(decade)=-6
meas dc raw_1ma_a find i(vvdd) when v(decade)=-3

set wr_singlescale
set wr_vecnames
wrdata dc_trigger.txt v(pin) i(vvdd) v(xdut.xcore.base) v(xdut.xcore.well)
.endc
.end
