RF pad pulse return to the rails
* ==============================================================================
* rfpulse.sp : RF pad pulse current returned to the rails
* ==============================================================================
* The pulse is 1 A for 100 ns with 10 ns edges, the event at which the rail
* clamp must hold VDD. A 1.5 kV step behind the 1.5 kOhm of the HBM network
* forces it, so the 10 to 15 V at the pad moves the current by only 1%. The
* 2 kV HBM peak of 1.33 A is not used because the rail is not bounded there.
*
* The rail clamp is not in this testbench, so the supply of 2 Ohm and 10 nH
* stands in for it and lifts VDD about 2 V at 1 A. A 10 Ohm supply would lift
* VDD near 8 V and the pad far enough above VSS that a third of the pulse
* crosses the VSS diode in breakdown.

* ------------------------------------------------------------------------------
* Current into the pad
* ------------------------------------------------------------------------------
vsupp  supp    0       {vdd}
rsupp  supp    supp_r  2
lsupp  supp_r  supp_l  10n
vddp   vddp    supp_l  0
vssp   0       vssp    0

vhbmp  hbmp    0       pulse(0 1.5k 10n 10n 10n 100n 1)
rhbmp  hbmp    srcp    1.5k
vpadp  srcp    padp    0

xpos   padp vddp vssp rf_diodes

* ------------------------------------------------------------------------------
* Current out of the pad
* ------------------------------------------------------------------------------
vsupn  supn    0       {vdd}
rsupn  supn    supn_r  2
lsupn  supn_r  supn_l  10n
vddn   vddn    supn_l  0
vssn   0       vssn    0

vhbmn  hbmn    0       pulse(0 -1.5k 10n 10n 10n 100n 1)
rhbmn  hbmn    srcn    1.5k
vpadn  padn    srcn    0

xneg   padn vddn vssn rf_diodes

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.tran 0.1n 300n

.meas tran pulse_pos_a max i(vpadp)
.meas tran pulse_neg_a max i(vpadn)
.meas tran pad_over_v  max par('v(padp) - v(vddp)')
.meas tran pad_under_v max par('v(vssn) - v(padn)')
.meas tran vdd_peak_v  max v(vddp)

* Returned shares as charge over the whole run, so displacement currents cancel.
* The pad rises about 12 V above VSS on the positive pulse, so the VSS diode's
* reverse breakdown (11.3 V) takes a few percent of it through the VSS pin.
.meas tran charge_pad_pos integ i(vpadp) from=0 to=300n
.meas tran charge_vdd_pos integ i(vddp)  from=0 to=300n
.meas tran charge_pad_neg integ i(vpadn) from=0 to=300n
.meas tran charge_vss_neg integ i(vssn)  from=0 to=300n

.meas tran return_pos  param='charge_vdd_pos/charge_pad_pos'
.meas tran return_neg  param='charge_vss_neg/charge_pad_neg'

.end
