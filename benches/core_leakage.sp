clamp_core leakage: the core alone with RTOP on VDD, settled from the operating point
* ==============================================================================
* core_leakage.sp : supply current of the drawn core and its well
* ==============================================================================
.include ../cells/clamp_core.spice
.include ../cells/railclamp_wells.spice

vsup  sup 0 {vdd}
rsup  sup vddp 1k
vvdd  vddp vdd 0

xdut  vdd vdd 0 clamp_core
xwells vdd 0 railclamp_wells

.options method=gear reltol=1e-4 gmin=1e-15
.tran 100n 20u

.control
set num_threads=1
save i(vvdd)
run

* two readings 10 us apart, the second judged
meas tran raw_idd_early find i(vvdd) at=10u
meas tran raw_idd       find i(vvdd) at=20u
let idd_na       = raw_idd * 1e9
let idd_early_na = raw_idd_early * 1e9
print idd_na idd_early_na
.endc
.end
