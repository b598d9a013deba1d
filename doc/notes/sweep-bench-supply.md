# Sweep benches refused over three corners

## Symptom
The TLP bench ran through `signoff sim` at the typical corner alone, but the same call over
the three corners stopped with SIGNOFF ERROR, because the deck never uses {vdd} while the
corners set it.

## Cause
The pulse strikes an unpowered rail, so the deck has no supply. signoff accepts such a deck
only when a row states that reason, and the TLP bench had no row.

## Fix
Each unpowered sweep bench in `benches/sweeps.toml` carries a stretch row on its rail voltage
(at most 4.0 V) whose reason says that the corner's supply does not enter the bench. A stretch
row is printed and gates nothing, and CI does not read that configuration.
