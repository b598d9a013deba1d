railclamp surge: 1 A pulse on the powered rail, then the clamp must let go
* ==============================================================================
* surge.sp : rail current 1 us after a pulse on the powered rail
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* supply behind 10 Ohm and 10 nH, so it takes little of the pulse
vsup  sup 0 {vdd}
rsup  sup sup_l 10
lsup  sup_l pin 10n

* 50 Ohm line charged to 54 V, pulse from 0.5 us. The line rests at the rail
* voltage, so it draws nothing from the supply before and after the pulse.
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

xdut vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the slow corner made each factorization several times slower.
.options method=gear reltol=1e-4 gmin=1e-15 klu
.tran 0.1n 1.7u

.control
* No operating point converges at the slow corner, and with the base capacitor
* KLU's transient fallback diverged there. Ramping the supplies over the
* first microsecond of that fallback lets it converge.
optran 1 1 1 100n 10u 1u
save v(pin) i(vvdd)
run
meas tran rail_peak_v max v(pin) from=0.5u to=0.63u

* current at the operating point and just before the pulse
* At the slow corner the operating point is found only by ngspice's transient
* fallback, so the current before the pulse is held against the one at the
* start. A start away from the operating point drifts between the two.
meas tran raw_start find i(vvdd) at=0
meas tran raw_before find i(vvdd) at=0.45u
meas tran raw_after find i(vvdd) at=1.62u
let idd_start_na = raw_start * 1e9
let idd_before_na = abs(raw_before) * 1e9
let start_shift_na = abs(raw_before - raw_start) * 1e9
let idd_after_na = abs(raw_after) * 1e9
print idd_start_na idd_before_na start_shift_na idd_after_na
.endc
.end
