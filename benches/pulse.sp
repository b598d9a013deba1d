railclamp pulse: 1 A, 100 ns, 10 ns edges from a 50 Ohm line into the unpowered rail
* ==============================================================================
* pulse.sp : rail voltage and trigger shares during the 1 A pulse
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/clamp_well.spice
.include ../cells/railclamp.spice

* 50 Ohm line charged to 54 V
vline line 0 pwl(0 0 10n 54 110n 54 120n 0)
rline line pin 50

vvdd  pin vdd 0
vvss  vss 0 0

* unpowered chip: TEST pulled low outside, TPAD unbonded, RFPAD on a 50 Ohm load
xdut vdd vss test tpad rfpad railclamp
rtest  test  0 100k
rtpad  tpad  0 1g
rrfpad rfpad 0 50

* junction temperature of one array unit from its thermal node
btj tj 0 v = temper + v(xdut.xcore.xarray.xu001.t)

.options method=gear reltol=1e-3
.tran 0.05n 200n

.control
save v(pin) v(vdd) v(xdut.xcore.base) v(tj) i(vvdd)
+ @q.xdut.xcore.xstring.xq6.qnpn13g2[ie]
+ @q.xdut.xcore.xarray.xu001.qnpn13g2[ib] @q.xdut.xcore.xarray.xu001.qnpn13g2[ic]
run

* rail
meas tran rail_peak_v max v(pin) from=0 to=130n
meas tran rail_flat_v avg v(pin) from=60n to=100n
meas tran unit_tj_peak_c max v(tj) from=0 to=200n

* Base drive of the 96 units. What Ro carries beyond the string's current comes
* from inside the array, as Miller current on the edge and avalanche, which
* this bench can't separate.
let i_string = -@q.xdut.xcore.xstring.xq6.qnpn13g2[ie]
let i_array = 96 * @q.xdut.xcore.xarray.xu001.qnpn13g2[ic]
let i_base = 96 * @q.xdut.xcore.xarray.xu001.qnpn13g2[ib]
let i_ro = i_string - i_base
meas tran t_on when i_array=0.1 rise=1
meas tran on_rail_v find v(pin) at=t_on
meas tran on_base_v find v(xdut.xcore.base) at=t_on
meas tran raw_on_string find i_string at=t_on
meas tran raw_on_ro find i_ro at=t_on
meas tran raw_flat_string avg i_string from=60n to=100n
meas tran raw_flat_ro avg i_ro from=60n to=100n
meas tran flat_array_a avg i_array from=60n to=100n
let on_string_ua = raw_on_string * 1e6
let on_ro_ua = raw_on_ro * 1e6
let on_string_share = raw_on_string / raw_on_ro
let flat_string_share = raw_flat_string / raw_flat_ro
let flat_string_ua = raw_flat_string * 1e6
let flat_ro_ua = raw_flat_ro * 1e6
print on_string_ua on_ro_ua flat_string_ua flat_ro_ua on_string_share flat_string_share
.endc
.end
