railclamp pulse_1us_edge: the 1 A pulse with 1 us edges into the unpowered rail
* ==============================================================================
* pulse_1us_edge.sp : trigger voltage of a slow event
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* 50 Ohm line charged to 54 V, 1 us edges, 100 ns flat top
vline line 0 pwl(0 0 1u 54 1.1u 54 2.1u 0)
rline line pin 50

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

.options method=gear reltol=1e-3
.tran 0.2n 1.1u

.control
save v(pin) v(xdut.xcore.base) i(vvdd)
run

* The rail current stands for the array's. Below the trigger the rest of the
* macro draws only its charging current, printed at 1 V on the edge.
meas tran edge_1v_a find i(vvdd) when v(pin)=1 rise=1
meas tran t_trigger when i(vvdd)=10m rise=1
meas tran trigger_v find v(pin) at=t_trigger
meas tran trigger_base_v find v(xdut.xcore.base) at=t_trigger
meas tran rail_peak_v max v(pin) from=0 to=1.1u
meas tran rail_flat_v avg v(pin) from=1.06u to=1.1u
meas tran pulse_flat_a avg i(vvdd) from=1.06u to=1.1u
let trigger_ns = t_trigger * 1e9
print trigger_ns
.endc
.end
