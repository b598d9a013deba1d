railclamp pulse_units: the 1 A pulse with every array unit probed, schematic only
* ==============================================================================
* pulse_units.sp : trigger and unit shares during the 1 A pulse
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/clamp_well.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* The stimulus of pulse.sp. The probes name devices of the schematic, which the
* extracted core renumbers, so this bench runs with --schematic only.

* 50 Ohm line charged to 54 V
vline line 0 pwl(0 0 10n 54 110n 54 120n 0)
rline line pin 50

* drawn rail resistance between the pins and the macro
vvdd   pin    vddpin 0
vvss   vsspin 0      0
xrails vddpin vdd vsspin vss clamp_rails

* unpowered chip: TEST pulled low outside, TPAD unbonded, RFPAD on a 50 Ohm load
xdut vdd vss test tpad rfpad railclamp
rtest  test  0 100k
rtpad  tpad  0 1g
rrfpad rfpad 0 50

* ambient temperature for the table
bambient ambient 0 v = temper

.options method=gear reltol=1e-3
.tran 0.05n 200n

.control
save v(pin) v(vdd) v(xdut.xcore.base) v(ambient) i(vvdd) @q.xdut.xcore.xstring.xq6.qnpn13g2[ie]

* collector and base currents and thermal node of every array unit
set numbers = ( xu001 xu002 xu003 xu004 xu005 xu006 xu007 xu008 xu009 xu010 xu011 xu012 xu013 xu014 xu015 xu016
+ xu017 xu018 xu019 xu020 xu021 xu022 xu023 xu024 xu025 xu026 xu027 xu028 xu029 xu030 xu031 xu032
+ xu033 xu034 xu035 xu036 xu037 xu038 xu039 xu040 xu041 xu042 xu043 xu044 xu045 xu046 xu047 xu048
+ xu049 xu050 xu051 xu052 xu053 xu054 xu055 xu056 xu057 xu058 xu059 xu060 xu061 xu062 xu063 xu064
+ xu065 xu066 xu067 xu068 xu069 xu070 xu071 xu072 xu073 xu074 xu075 xu076 xu077 xu078 xu079 xu080
+ xu081 xu082 xu083 xu084 xu085 xu086 xu087 xu088 xu089 xu090 xu091 xu092 xu093 xu094 xu095 xu096 )
set units = ( v(ambient) )
foreach unit $numbers
  save @q.xdut.xcore.xarray.{$unit}.qnpn13g2[ic] @q.xdut.xcore.xarray.{$unit}.qnpn13g2[ib]
  save xdut.xcore.xarray.{$unit}.t
  set units = ( $units @q.xdut.xcore.xarray.{$unit}.qnpn13g2[ic] xdut.xcore.xarray.{$unit}.t )
end
run

* One table for the post script, in the run folder. The largest unit's share
* and the hottest junction are taken from it.
set wr_singlescale
set wr_vecnames
wrdata pulse_units.txt $units

let i_string = -@q.xdut.xcore.xstring.xq6.qnpn13g2[ie]

* Base drive of the units. What Ro carries beyond the string's current comes
* from inside the array, as Miller current on the edge and avalanche, which
* this bench can't separate.
let i_array = 0 * v(pin)
let i_base = 0 * v(pin)
foreach unit $numbers
  let i_array = i_array + @q.xdut.xcore.xarray.{$unit}.qnpn13g2[ic]
  let i_base = i_base + @q.xdut.xcore.xarray.{$unit}.qnpn13g2[ib]
end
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
