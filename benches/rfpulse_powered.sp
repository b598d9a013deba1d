railclamp rfpulse_powered: 1 A into and out of RFPAD with VDD on the supply
* ==============================================================================
* rfpulse_powered.sp : RF pad pulse through the powered macro
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* The pulse of rfpulse.sp, 1 A for 100 ns with 10 ns edges forced from 1.5 kV
* through 1.5 kOhm. Each macro sits behind its drawn rail resistance on {vdd}
* through 10 Ohm and 10 nH, so the supply takes part of the current that the
* VDD diode brings onto the rail.

* ------------------------------------------------------------------------------
* Current into the pad
* ------------------------------------------------------------------------------
vsup_pos   sup_pos  0        {vdd}
rsup_pos   sup_pos  supr_pos 10
lsup_pos   supr_pos supl_pos 10n
vvdd_pos   supl_pos vdd_pos  0
vhbm_pos   hbm_pos  0        pulse(0 1.5k 10n 10n 10n 100n 1)
rhbm_pos   hbm_pos  src_pos  1.5k
vpad_pos   src_pos  pad_pos  0
vvss_pos   0        vss_pos  0
rtest_pos  test_pos 0        100k
rtpad_pos  tpad_pos 0        1g
xrails_pos vdd_pos vddm_pos vss_pos vssm_pos clamp_rails
xpos       vddm_pos vssm_pos test_pos tpad_pos pad_pos railclamp
xwells_pos vddm_pos vssm_pos railclamp_wells

* ------------------------------------------------------------------------------
* Current out of the pad
* ------------------------------------------------------------------------------
vsup_neg   sup_neg  0        {vdd}
rsup_neg   sup_neg  supr_neg 10
lsup_neg   supr_neg supl_neg 10n
vvdd_neg   supl_neg vdd_neg  0
vhbm_neg   hbm_neg  0        pulse(0 -1.5k 10n 10n 10n 100n 1)
rhbm_neg   hbm_neg  src_neg  1.5k
vpad_neg   pad_neg  src_neg  0
vvss_neg   0        vss_neg  0
rtest_neg  test_neg 0        100k
rtpad_neg  tpad_neg 0        1g
xrails_neg vdd_neg vddm_neg vss_neg vssm_neg clamp_rails
xneg       vddm_neg vssm_neg test_neg tpad_neg pad_neg railclamp
xwells_neg vddm_neg vssm_neg railclamp_wells

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* KLU is used because Sparse 1.3 fixes its pivot order at the first matrix, and the
* order found at the slow corner made each factorization several times slower.
.options method=gear reltol=1e-3 klu
.tran 0.1n 300n

.control
* the pad diodes as named in the completed extraction of rf_diodes
save v(pad_pos) v(vdd_pos) v(vddm_pos) v(vssm_pos) i(vpad_pos) i(vvdd_pos)
+ v(pad_neg) v(vssm_neg) i(vpad_neg) i(vvss_neg)
+ @d.xpos.xrf.xdiodevdd_2kv_1.diodevdd_2kv[id] @d.xneg.xrf.xdiodevss_2kv_2.diodevss_2kv[id]
run

* pad and rail voltages
let pad_over  = v(pad_pos) - v(vddm_pos)
let pad_under = v(vssm_neg) - v(pad_neg)
let pad_vss   = v(pad_pos) - v(vssm_pos)
meas tran pulse_pos_a    max i(vpad_pos)
meas tran pulse_neg_a    max i(vpad_neg)
meas tran pad_over_v     max pad_over
meas tran pad_under_v    max pad_under
meas tran vdd_peak_v     max v(vdd_pos)
meas tran pad_vss_peak_v max pad_vss

* Returned shares as charge over the whole run, so displacement currents cancel.
* The share through VDD counts what the VDD diode brings onto the rail, for the
* clamp and the supply together; the VDD pin's own share is printed beside it.
let up      = @d.xpos.xrf.xdiodevdd_2kv_1.diodevdd_2kv[id]
let down    = @d.xneg.xrf.xdiodevss_2kv_2.diodevss_2kv[id]
let vdd_pin = -i(vvdd_pos)
meas tran raw_pad_pos integ i(vpad_pos) from=0 to=300n
meas tran raw_up      integ up          from=0 to=300n
meas tran raw_pin     integ vdd_pin     from=0 to=300n
meas tran raw_pad_neg integ i(vpad_neg) from=0 to=300n
meas tran raw_down    integ down        from=0 to=300n
meas tran raw_vss     integ i(vvss_neg) from=0 to=300n
let return_pos  = raw_up / raw_pad_pos
let return_neg  = raw_down / raw_pad_neg
let vdd_pin_pos = raw_pin / raw_pad_pos
let vss_pin_neg = raw_vss / raw_pad_neg
print return_pos return_neg vdd_pin_pos vss_pin_neg
.endc
.end
