# Layout: an empty device GDS from the wrong Python

## Symptom
On a fresh clone with PYTHON_EXE unset, `make typical` stopped with a StopIteration traceback
in `scripts/draw_clamp_core.py`. The file `build/layout/devices/npn13G2_nx4.gds` was left
behind, and every later run stopped the same way, even with PYTHON_EXE set.

## Cause
The device step ran the kit's PCell in a child run of `python3` where PYTHON_EXE was unset.
The system Python (/usr/bin/python3) has a klayout module that does not run the kit's PCell
library, and it exits 0 after writing a 66-byte GDS with no cell in it. The step checked only
that the file existed, so the empty file was kept and reused.

## Fix
Both layout scripts now make their kit devices through one step (`kit_device` in
`scripts/draw_clamp_core.py`). It reads the written GDS back, keeps it only when it holds the
named cell with shapes, removes it otherwise, and stops with a message that names PYTHON_EXE.
An empty file left by an earlier run is made again. The Makefile sets PYTHON_EXE to
/opt/eda/bin/python3 where that Python exists and the variable is unset. The tests run the
step with stand-in Pythons that write an empty GDS, fail, or write the cell.
