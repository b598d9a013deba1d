RF pad small-signal capacitance
* ==============================================================================
* rfpad.sp : RF pad capacitance at half the supply
* ==============================================================================

* supplies
vsup   sup     0      {vdd}
rsup   sup     vdd    10

* pad drive through 50 Ohm
vpad   bias    0      dc {vdd/2} ac 1
rpad   bias    sense  50
vpadsn sense   pad    0

xrf    pad vdd 0 rf_diodes

* pad current as a node voltage, 1 V an ampere
hsense current 0 vpadsn 1

* Capacitance from the pad admittance at 100 MHz. The sweep has three points
* because a find at the only point of a sweep fails, and the save is explicit
* because ngspice saves nothing when the measures name vr() and vi().
.ac lin 3 90meg 110meg
.save v(pad) v(current)

.meas ac current_real find vr(current) at=100meg
.meas ac current_imag find vi(current) at=100meg
.meas ac pad_real     find vr(pad)     at=100meg
.meas ac pad_imag     find vi(pad)     at=100meg
.meas ac cap_ff       param='1e15*(current_imag*pad_real - current_real*pad_imag)/((pad_real*pad_real + pad_imag*pad_imag)*6.283185307e8)'

.end
