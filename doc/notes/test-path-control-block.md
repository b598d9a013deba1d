# Test path: measurement traps in a .control block

## 1. Problem

Three standalone checks of the test path stopped in ngspice before they gave a figure.
They were the on-resistance in both modes, the inverter threshold with the value of Rpd,
and the gate voltages during a 4 V pulse edge. The cell itself was not at fault in any
of them.

The causes are listed below.

| symptom in the log | cause |
|---|---|
| `Bad syntax! in .dc vtest 0 vdd 0.01` | a `dc` command inside `.control` does not expand a brace parameter such as `{vdd}` |
| `RHS "vdd/2" invalid` | a `meas ... when v(x)={vdd}/2` line inside `.control` does not take a parameter expression either |
| `no such vector as 'v(vdd)-v(test)'` | `meas ... max` takes a vector, not an expression of node voltages |

## 2. Fix

Numbers that come from the corner are written into the deck as literals by the script
that builds it, or the measurement is placed outside `.control`. A difference of node
voltages is first made a vector with `let` and then measured.

The passgate testbench avoids all three. It measures branch currents at fixed times
only, and prints its figure with `print`.
