# Device probes on the extracted core

## Symptom
Once clamp_core was judged on its extraction, the leakage and tester benches failed at every
corner with a missing `raw_path_anode`, and the pulse bench's operating point turned singular.

## Cause
The extraction flattens the core, so the schematic's `xstring.xq1` becomes `xstring_xq1`, and
netgen cannot tell the 96 parallel array units apart, so they come back as `x158` and so on in
no fixed relation to `xu001`. A probe of a device that does not exist leaves a zero-length
vector, and any expression that reads it (`length()` included) is an ngspice error that voids
the run. A first try that saved both names and picked the one with data passed on the
extraction but failed every `--schematic` run for that reason.

## Fix
The leakage and tester benches probe the string devices by their extracted names and need the
drawn core. The pulse bench probes nets only. The per-unit figures moved to the pulse_units
bench, which runs on the schematic core (`make unit-share`).
