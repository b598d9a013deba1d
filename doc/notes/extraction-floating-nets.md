# Assembly extraction: no operating point at the fast corner

## Symptom
The transient's operating point of the completed assembly failed at fast_1p32V_125C with
'timestep too small' at an array unit, where the leaves' netlists converge (design review,
Section 9, X2).

## Cause
195 nets of Magic's netlist of the assembly touch only its parasitic capacitors. Most are
pieces of the rhigh legs' poly that Magic cuts off at the resistor bodies. A net held by
capacitors alone has no DC path, so the operating point's matrix is singular there. signoff's
own extractions tie every such net to ground through 1e15 Ohm (Rfloat), and the project's
completion tied none.

## Fix
`railclamp.extraction` ties every net that only capacitors touch, apart from the cell's ports,
to ground through 1e15 Ohm, named Rfloat as in signoff's extractions, and says so in the
completed netlist's header. The current through such a tie is under 1e-15 A a volt, far below
any row. The 1 A pulse on the assembled extraction now starts at the fast corner.
