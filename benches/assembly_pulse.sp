railclamp assembly pulse: 1 A, 100 ns, 10 ns edges into the unpowered rail of the assembled macro
* ==============================================================================
* assembly_pulse.sp : rail voltage of the assembled macro, pins only
* ==============================================================================
.include ../cells/railclamp.spice
.include ../cells/railclamp_wells.spice
.include ../cells/clamp_rails.spice

* 50 Ohm line charged to 54 V
vline line 0 pwl(0 0 10n 54 110n 54 120n 0)
rline line pin 50

* drawn rail resistance between the pins and the macro
vvdd   pin    vddpin 0
vvss   vsspin 0      0
xrails vddpin vdd vsspin vss clamp_rails

* unpowered chip: TEST pulled low outside, TPAD unbonded, RFPAD on a 50 Ohm load
xdut   vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells
rtest  test  0 100k
rtpad  tpad  0 1g
rrfpad rfpad 0 50

* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the slow corner made each factorization several times slower.
.options method=gear reltol=1e-3 klu
.tran 0.05n 200n

.control
* The flat extraction of the assembly keeps no inner name, so only pins are read.
save v(pin) i(vvdd)
run
meas tran rail_peak_v  max v(pin)  from=0 to=130n
meas tran rail_flat_v  avg v(pin)  from=60n to=100n
meas tran pulse_flat_a avg i(vvdd) from=60n to=100n
.endc
.end
