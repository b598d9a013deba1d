railclamp rfpulse: 1 A into and out of RFPAD on the unpowered chip
* ==============================================================================
* rfpulse.sp : RF pad pulse through the unpowered macro
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* The pulse is 1 A for 100 ns with 10 ns edges, the event at which the rail
* clamp must hold VDD. A 1.5 kV step behind the 1.5 kOhm of the HBM network
* forces it, so the 10 to 15 V at the pad moves the current by only 1%.
*
* Two macros take the two polarities, each behind its drawn rail resistance.
* VDD has no outside connection, so only the macro's own clamp holds it. The
* powered chip is in rfpulse_powered.sp, because one deck of four macros shares
* its time steps, and a step failure in one case voided every figure.

* ------------------------------------------------------------------------------
* Current into the pad
* ------------------------------------------------------------------------------
vhbm_pos   hbm_pos 0        pulse(0 1.5k 10n 10n 10n 100n 1)
rhbm_pos   hbm_pos src_pos  1.5k
vpad_pos   src_pos pad_pos  0
vvss_pos   0       vss_pos  0
rtest_pos  test_pos 0       100k
rtpad_pos  tpad_pos 0       1g
rvdd_pos   vdd_pos  0       1g          $ open VDD pin, a DC path for the operating point
xrails_pos vdd_pos vddm_pos vss_pos vssm_pos clamp_rails
xpos       vddm_pos vssm_pos test_pos tpad_pos pad_pos railclamp
xwells_pos vddm_pos vssm_pos railclamp_wells

* ------------------------------------------------------------------------------
* Current out of the pad
* ------------------------------------------------------------------------------
vhbm_neg   hbm_neg 0        pulse(0 -1.5k 10n 10n 10n 100n 1)
rhbm_neg   hbm_neg src_neg  1.5k
vpad_neg   pad_neg src_neg  0
vvss_neg   0       vss_neg  0
rtest_neg  test_neg 0       100k
rtpad_neg  tpad_neg 0       1g
rvdd_neg   vdd_neg  0       1g          $ open VDD pin, a DC path for the operating point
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
save v(pad_pos) v(vdd_pos) v(vddm_pos) v(vssm_pos) i(vpad_pos)
+ v(pad_neg) v(vssm_neg) i(vpad_neg)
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
* The VDD pin carries nothing, so the share through VDD is the charge that
* crosses the pad's VDD diode onto the rail and down the clamp.
let up   = @d.xpos.xrf.xdiodevdd_2kv_1.diodevdd_2kv[id]
let down = @d.xneg.xrf.xdiodevss_2kv_2.diodevss_2kv[id]
meas tran raw_pad_pos integ i(vpad_pos) from=0 to=300n
meas tran raw_up      integ up          from=0 to=300n
meas tran raw_pad_neg integ i(vpad_neg) from=0 to=300n
meas tran raw_down    integ down        from=0 to=300n
let return_pos = raw_up / raw_pad_pos
let return_neg = raw_down / raw_pad_neg
print return_pos return_neg
.endc
.end
