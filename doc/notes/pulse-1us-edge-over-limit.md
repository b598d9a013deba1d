# Slow-edge pulse above 4.0 V at the slow corner

## Symptom
The 1 A pulse with 1 us edges and no decoupling (`make slow-edge`, extracted core) lifts the
rail to 4.518 V at slow_1p08V_m40C before the array takes 10 mA at 4.057 V. The typical and
fast corners peak at 3.673 V and 2.461 V. With 10 ns edges the same corners peak at 2.300,
2.409 and 2.141 V.

## Cause
On a 54 V/us edge the array's Miller current is a hundred times smaller than on the 10 ns
edge, and the string cannot drive Ro through its 15 MOhm resistors (see
`dc-trigger-array-stays-off.md`). The array then turns on only near its own avalanche, which
is highest when cold.

## Fix
None in the design yet. The specification's pulse row uses 10 ns edges and is met, so this
case gates nothing and is recorded in `sweeps/pulse_1us_edge.csv`.
