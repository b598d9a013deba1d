railclamp stiff surge: 1 A pulse, then a supply that sources 0.5 A through 0.1 Ohm
* ==============================================================================
* surge_stiff.sp : release after a pulse on a stiff regulator
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* A regulator that sinks none of the pulse but holds the rail through 0.1 Ohm
* afterwards, up to 0.5 A. Through the 10 Ohm supply of the surge bench a clamp
* held on by avalanche near the rail would release by itself.
bsup 0 pin i = min(0.5, max(0, ({vdd} - v(pin)) / 0.1))
csup pin 0 10p

* The line rests at the rail voltage, so it loads nothing outside the pulse.
vline line 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 54 0.61u 54 0.62u {vdd})
rline line pin 50

* drawn rail resistance between the pins and the macro
vvdd   pin    vddpin 0
vvss   vsspin 0      0
xrails vddpin vdd vsspin vss clamp_rails

rtest  test  0 100k
rtpad  tpad  0 1g
rrfpad rfpad 0 50

xdut vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the slow corner made each factorization several times slower.
.options method=gear reltol=1e-3 gmin=1e-15 klu
.tran 0.1n 1.7u

.control
save v(pin) i(vvdd)
run
meas tran rail_peak_v max v(pin) from=0.5u to=0.63u
meas tran rail_after_v find v(pin) at=1.62u

* current at the operating point and just before the pulse, as in the surge bench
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
