# Turn-on read from the flat top

## Symptom
With a cmim of 24 by 24 um from VDD to BASE added to the extracted core, the first version of
the turn-on measure put the unpowered rail's turn-on at 10.4 ns with BASE over the rise at
0.453, where the drawn core gives 0.64 ns and 0.351.

## Cause
The measure took the rail's first peak after the pulse started. With the larger share the
array catches the unpowered rail on the edge without an overshoot, so the rail's first peak is
the end of the line's edge, on the flat top, where the array has long been on.

## Fix
The turn-on must lie on the line's rising edge, and `railclamp.trigger` refuses a waveform
whose first peak comes at or after the end of the edge.
