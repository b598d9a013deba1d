# The idle pulse line loaded the rail in the surge bench

## Symptom
The surge bench at fast_1p32V_125C read 111 nA before the pulse, where the leakage bench read
174 nA for the same circuit.

## Cause
The 50 Ohm line sat at 0 V outside the pulse and formed a divider with the 10 Ohm supply, so the
rail rested at 1.1 V instead of 1.32 V.

## Fix
The line's source rests at the corner's supply voltage outside the pulse, so the line draws
nothing from the rail before and after it. The bench then read 174.6 nA before the pulse and
171.5 nA 1 us after it.
