railclamp slow edge: 1 A pulse into the rail with 10 nF of domain decoupling
* ==============================================================================
* slowedge.sp : rail voltage when decoupling slows the pulse edge
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice
.include ../cells/railclamp.spice
.include ../cells/clamp_rails.spice

* 10 nF on the domain slows the rail to 0.1 V/ns, so the array's Miller
* current no longer helps and the rail must be caught by the array itself.
vline line 0 pwl(0 0 10n 54 110n 54 120n 0)
rline line pin 50
cdec  pin 0 10n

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
.options method=gear reltol=1e-3 klu
.tran 0.1n 200n

.control
save v(pin) v(xdut.xcore.base)
run
meas tran rail_peak_v max v(pin) from=0 to=130n
meas tran base_peak_v max v(xdut.xcore.base) from=0 to=130n
.endc
.end
