railclamp surge_base: the surge bench's 1 A pulse on the powered rail, with BASE and the currents written out
* ==============================================================================
* surge_base.sp : BASE against the powered rail's rise
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp.spice
.include ../cells/railclamp_wells.spice
.include ../cells/clamp_rails.spice

* The circuit and stimulus of surge.sp. The run stops once the peak window of
* that bench has passed, so rail_peak_v reproduces pulse_rail_powered.

* supply behind 10 Ohm and 10 nH
vsup  sup 0 {vdd}
rsup  sup sup_l 10
lsup  sup_l pin 10n

* 50 Ohm line charged to 54 V, pulse from 0.5 us
vline line 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 54 0.61u 54 0.62u {vdd})
rline line pin 50

* drawn rail resistance between the pins and the macro
vvdd   pin    vddpin 0
vvss   vsspin 0      0
xrails vddpin vdd vsspin vss clamp_rails

* TEST pulled low outside, TPAD unbonded, RFPAD at VSS through 50 Ohm
rtest  test  0 100k
rtpad  tpad  0 1g
rrfpad rfpad 0 50

xdut   vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the slow corner made each factorization several times slower.
.options method=gear reltol=1e-4 gmin=1e-15 klu
.tran 0.1n 0.63u

.control
* No operating point converges at the slow corner, and with the base capacitor
* KLU's transient fallback diverged there. Ramping the supplies over the
* first microsecond of that fallback lets it converge.
optran 1 1 1 100n 10u 1u
save v(pin) v(xdut.xcore.base) i(vvdd) i(vsup) i(vline)
run
meas tran rail_peak_v max v(pin) from=0.5u to=0.63u
meas tran rail_flat_v avg v(pin) from=0.56u to=0.6u

set wr_singlescale
set wr_vecnames
wrdata surge_base.txt v(pin) v(xdut.xcore.base) i(vvdd) i(vsup) i(vline)
.endc
.end
