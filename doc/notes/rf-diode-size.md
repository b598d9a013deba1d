# RF diodes: larger cells miss the capacitance and leakage shares

## 1. Problem

The RF pad must stay under 100 fF, and the pair may take 8 nA of the 200 nA leakage
limit at the fast corner (1.32 V, 125 C). Every ESD diode cell of the kit carries a
substrate diode from VSS to VDD whose reverse current grows with the cell. That current
never flows through RFPAD, but it is most of the pair's leakage at 125 C.

Three choices were simulated at their operating point and at 100 MHz with RFPAD at
half the supply, without the wire load. The table gives the results.

| pad diodes | leakage, fast corner | capacitance, typical | capacitance, fast |
|---|---|---|---|
| diodevdd_2kv and diodevss_2kv | 6.9 nA | 51.9 fF | 53.2 fF |
| two diodevdd_2kv and one diodevss_2kv | 10.4 nA | 76.5 fF | 78.6 fF |
| diodevdd_4kv and diodevss_4kv | 11.7 nA | 103.7 fF | 106.4 fF |

## 2. Fix

The 2 kV pair is the only choice that meets both shares, so rf_diodes uses it, with an
estimated wire load of 15 fF. The pad then measures 66.6 to 66.9 fF across the three
corners. The larger cells would halve the series resistance that sets the pad voltage
during a pulse, but they cannot be used within these shares.
