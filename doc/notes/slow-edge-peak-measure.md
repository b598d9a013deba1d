# Time of the rail peak not found on the 1 us edge

## Symptom
The first run of `make slow-edge` stopped in its reader at the typical corner, where
signoff printed `t_peak=none`.

## Cause
The deck took the time of the peak with a `when v(pin)=rail_peak_v` measure. The maximum
is the top of the waveform, so the waveform touches that value without crossing it and
ngspice finds no crossing. The other two corners happened to cross it within rounding.

## Fix
The measure was dropped, since the trigger time at 10 mA stands for it. The reader refuses
any figure that is not a number, which is how the failed measure was caught.
