# First draft of the string_collector_on_base fault left a collector open

## Symptom
With the first draft of `tests/faults/string_collector_on_base.patch` the model bench failed at
every corner: the extraction had renamed WELL, ANODE and BASE, so the whole-macro deck found
no `v(xdut.xcore.well)`, and the bottom string device's collector sat on a net of its own.

## Cause
The patch shortened the WELL strap on Metal1 so that it no longer reached the bottom device,
and the Metal1 under that device's collector stack went with it. The collector was left open,
the layout no longer matched the patched schematic, and the net names were not carried over.

## Fix
The patch keeps a Metal1 piece over the bottom device's collector and joins its stack to the
base on Metal3. The extraction then reads `Xstring_xq6 xstring_mid5 xstring_mid5 base`, and
the model bench gives leak_ratio 1.689 (fast), 1.541 (typical) and 1.408 (slow), at 125 C on
a patched copy, so model_agreement fails at two corners.
