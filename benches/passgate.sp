passgate : pass-gate leakage into TPAD with TEST low
* ==============================================================================
* passgate.sp : pass-gate leakage with TEST low
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vsupply  supply  0  {vdd}
rsupply  supply  vdd_source  1k
vvdd     vdd_source  vdd  0

vrtop    rtop_force  0  {vdd}
rrtop    rtop_force  rtop_source  1k
vrtopin  rtop_source  rtop  0

vtest    test_drive  0  0
rtest    test_drive  test  1k

vtpad    tpad  0  0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdd 0 test tpad rtop test_path

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The transient starts from the operating point and reads TPAD twice, 10 us
* apart. A failed operating point falls back to a transient one without a
* message, so leak_na is printed only when both readings agree within 1%.
.control
tran 100n 20u
meas tran early find i(vtpad) at=10u
meas tran late  find i(vtpad) at=20u
meas tran supply_late find i(vvdd) at=20u
meas tran rtop_late   find i(vrtopin) at=20u
let leak_na = late*1e9
let path_na = (supply_late + rtop_late)*1e9
let drift = abs(late - early)/abs(late)
if drift < 0.01
  print leak_na
  print path_na
else
  echo "passgate: TPAD current not settled, no figure printed"
  print drift
end
.endc

.end
