# Trigger map: DC figures from a slow current ramp

## Symptom
The first run of `make trigger-map` forced the DC current with a DC sweep stepped down from
20 mA, as `make dc-trigger` does. At slow_1p08V_m40C 19 of 20 points gave no figure: gmin
stepping, source stepping and the transient operating point failed, some runs printed "the
temperature limiting function received NaN", and one run (n = 4, RA = 30 kOhm) was still
iterating when the runner stopped it after its 600 s guard. At the typical corner eight
points ended with a singular-matrix warning during gmin stepping, which the runner counts as
a failure, although the sweep itself finished.

## Cause
No DC operating point of the unpowered macro converges at -40 C, as on the DC trigger sweep
and the surge benches at that corner. With self-heating on, the thermal nodes of a string at
femtoamperes also take NaN during the Newton steps.

## Fix
The DC figures come from a transient that starts at the unpowered state with uic, which needs
no operating point, and raises the forced current from 1 nA to 20 mA at 100 us a decade. At
the typical corner, n = 6 and RA = 0, the ramp gave 3.152, 2.513 and 1.918 V at 100 uA, 1 mA
and 10 mA, against 3.151, 2.513 and 1.917 V from the DC sweep. Self-heating is off in these
runs, since a point dissipates at most about 0.1 W over the 96 units. A run that still fails
keeps its reason in the table's status column. The project's ngspice runner now turns a run
that outlives its guard into a simulation failure with that reason, where it used to stop the
whole map with an exception.
