railclamp tlp: one 100 ns pulse from a 50 Ohm line charged to line_v into the unpowered rail
* ==============================================================================
* tlp.sp : one point of the rail's pulsed I-V curve
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

.param line_v = 54

* 50 Ohm line, 10 ns edges, 100 ns flat top
vline line 0 pwl(0 0 10n {line_v} 110n {line_v} 120n 0)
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
.tran 0.05n 112n

.control
save v(pin) i(vvdd)
run

* last 10 ns of the flat top
meas tran tlp_rail_v avg v(pin) from=100n to=110n
meas tran tlp_rail_a avg i(vvdd) from=100n to=110n

* the pulse bench's window and peak
meas tran rail_flat_v avg v(pin) from=60n to=100n
meas tran rail_peak_v max v(pin) from=0 to=110n
.endc
.end
