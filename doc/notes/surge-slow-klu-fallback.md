# Surge bench: no start at the slow corner with KLU and the base capacitor

## Symptom
In the clean-clone CI run at 41f66f8 the surge bench (10 Ohm and 10 nH supply) gave no figure
at slow_1p08V_m40C: "Transient op failed, timestep too small", with node voltages near 1e70 V
in the last iteration. pulse_rail_powered, function_release and surge_start_settled had no
value there. The same deck ran at slow without the base capacitor with KLU (53 s), and with
the base capacitor on Sparse 1.3 (544 s).

## Cause
At the slow corner no operating point converges for the string (surge_start_slow in the pending
list), and ngspice falls back to a transient from zero with its sources at their final
values (optran's defaults, 100 ns steps over 10 us, no supply ramp). With KLU and the
0.95 pF from VDD to BASE at cap_wcs that fallback diverged. Why KLU diverges where Sparse does
not was not traced. Plain ngspice runs of the same deck with more gmin and source steps,
noopiter or rshunt of 1e16 Ohm failed the same way.

## Fix
The surge deck (and the powered-peak deck, which copies it) sets `optran 1 1 1 100n 10u 1u`,
the default fallback with the supplies ramped over its first microsecond. Through `signoff sim`
at slow_1p08V_m40C the bench then starts and gives a rail peak of 2.590 V, the same as the
Sparse run of the base capacitor note (run W), and 0.135 nA one microsecond after the pulse
(0.130 nA in run W). The operating point at the typical and fast corners converges without
the fallback, so the line does not act there. No time step, tolerance or row changed.
