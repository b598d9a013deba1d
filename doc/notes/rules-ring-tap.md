# Well-tap count missed guard rings

## Symptom
The project's rule script reported one n-well without a VDD tap in rf_diodes, although the kit's
diodevss_2kv ties its well ring to VDD through a tap ring.

## Cause
A tap was assigned to a well when the mean of the tap's corner points lay inside the well. For a
ring that point is the middle of the ring's hole, which is outside the well.

## Fix
A tap is assigned to every well that it overlaps (`railclamp/rules.py`, and the same test in
`railclamp/extraction.py`). A ring-shaped well and tap were added to `tests/test_rules.py`.
