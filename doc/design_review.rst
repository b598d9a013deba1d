.. ==============================================================================
.. design_review.rst : findings against the plan and what covers them
.. ==============================================================================

==========================
railclamp design review
==========================

1. Findings on the plan
=======================

The plan was broken down case by case at its worst corners, from the kit's model cards and
without circuit simulation. The table below keeps each finding, its severity, the fix that the
design carries and the test, bench figure or recorded run that covers it. Figures marked
schematic come from ``signoff sim`` runs of the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At the fast corner and 125 C with R of 10 MOhm or more and no anode resistor, the top
       string device saturates, WELL sits near 0.65 V and the current through R is about 0.66 V
       over R, so the tester reads the resistor rather than the leakage.
     - serious
     - Anode resistor RA, an axis of the design map. The chosen RA is R/3 (3.33 MOhm), which
       gives a reading of 0.62 of the total against 0.43 with RA at zero.
     - Design map (``make map``, columns ``hot_topsub_na`` and ``reading_over_total``); tester
       bench figures ``reading_over_total`` and ``tracking``; leakage bench ``path_topsub_na``.
   * - L1
     - The string's Darlington gain sets a leakage floor near the hot limit (227 to 259 nA by
       hand for n = 4 and no RA).
     - serious
     - All string devices Nx = 1, main array of Nx = 4 units, RA as a map axis. The map shows
       237.5 nA at R = 10 MOhm with RA at zero and 173.9 nA with RA = R/3 and n = 6.
     - Design map; ``leak_hot`` at fast_1p32V_125C.
   * - L2
     - R's body capacitance closes the window for R: a large R for the typical row adds charge
       that settles long after the ramp.
     - serious
     - R and RA netlisted as 16 rhigh segments; ``ramp_settled`` in the map. R = 10 MOhm leaves
       154.8 nA at 1 us against 200 nA, where 20 MOhm and above miss.
     - Design map (``ramp_1us_na``); ``ramp_peak`` and ``ramp_settled``.
   * - L3
     - The string cannot carry the trigger current by itself. The rail is held by Miller
       turn-on on the edge and by avalanche of the array.
     - serious
     - No trigger duty on the string's bottom device; at least 384 emitters; the pulse bench
       prints the string's and Ro's shares of the base drive at array turn-on and on the flat
       top.
     - ``pulse_rail``, ``function_typical`` and the printed ``on_string_share``,
       ``flat_string_share``.
   * - L4
     - BVceo at the fast corner and 125 C is below the 1.32 V rail, so the array's off state
       rests on Ro.
     - minor
     - Ro of 20 kOhm as two parallel rppd legs. An Ro whose legs end on BASE is a planted
       fault.
     - ``leak_hot``, the leakage bench's ``base_v``, fault ``ro_to_base``.
   * - L5
     - A stiff supply in the surge bench takes most of the pulse.
     - minor
     - Supply behind 10 Ohm and 10 nH; currents read in the macro's pin.
     - ``function_release``.
   * - L6
     - The tester reads only part of the hot total.
     - minor
     - The datasheet gives the ratio at each corner.
     - Tester bench ``reading_over_total``; the datasheet is not written yet (pending).
   * - B1
     - A leakage transient started from a power-up edge has not settled after 100 us once R is
       large.
     - serious
     - Leakage and tester benches start from the operating point and read twice, 10 us apart.
       ``railclamp.measure`` refuses readings that differ by more than 1%.
     - ``leak_typ``, ``leak_typ_mismatch``; tests of ``railclamp.measure``.
   * - B2
     - The thermal pole is 5 ns, so the units reach their steady temperature within the
       pulse, beyond the card's 125 C range at the fast corner.
     - correction
     - The pulse bench prints a unit's peak junction temperature (``unit_tj_peak_c``).
     - ``pulse_rail``; flagging the fast-corner figure as extrapolated is for the datasheet
       (pending).
   * - B3
     - Segmented R moves the ramp's risk from the peak to the tail.
     - correction
     - As L2.
     - ``ramp_peak``, ``ramp_settled``.
   * - B4
     - Via cuts set the rail resistance.
     - minor
     - The core schematic carries 0.075 Ohm of estimated rail resistance in each of VDD and VSS until the rails are drawn.
     - The drawn rails are for the layout (pending ``rail_resistance``).
   * - B5
     - Arithmetic of the plan.
     - minor
     - Figures amended in the plan.
     - None needed.
   * - C1
     - One rhigh instance charges from both ends at once and hides R's distributed tail.
     - serious
     - R and RA are 16 equal segments each.
     - Recorded run ``make ramp-segments`` at fast_1p32V_125C: one instance each gives
       23.93 uA peak and 141.6 nA at 1 us, 16 segments give 18.78 uA and 154.8 nA.
   * - C2
     - Self-heating read as a 5 us pole.
     - withdrawn
     - None, the pole is 5.2 ns (B2).
     - None needed.
   * - C3
     - The antenna diodes do not model forward conduction.
     - minor
     - The RF pad uses the ESD diode cells diodevdd_2kv and diodevss_2kv.
     - ``rfpad_pulse_over``, ``rfpad_pulse_under``, ``rfpad_return_vdd``,
       ``rfpad_return_vss``.

2. Cases from the second review
===============================

A second reading of the plan brought five cases. Each was run at one corner first. The table
below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - Case
     - Failing case
     - Outcome
     - Fix
     - Covered by
   * - 1
     - With RA of the order of R the string cannot turn the array on, and with 10 nF of
       decoupling the edge is too slow for Miller current, so the rail might pass 4 V.
     - The string indeed carries no trigger current, but the array avalanches: 2.84 V at
       slow_1p08V_m40C, schematic.
     - None to the circuit. The slow-edge case is a row.
     - ``pulse_slow_edge`` at every corner (bench ``slowedge``).
   * - 2
     - The 10 Ohm surge supply cannot hold a latched clamp on, so a clamp that latches on a
       stiff regulator would pass.
     - Held for the bench; the clamp itself releases (171.4 nA at 1 us, fast_1p32V_125C,
       schematic).
     - Stiff-supply surge bench as a row.
     - ``release_stiff_supply`` at every corner (bench ``surge_stiff``).
   * - 3
     - RA as one rhigh instance hides part of the tail after the ramp.
     - Held.
     - RA is 16 equal segments, like R.
     - ``ramp_settled``; recorded run ``make ramp-segments``.
   * - 4
     - With RFPAD at VDD the lower RF diode leaks through the RFPAD pin, which the VDD pin does
       not see.
     - Held.
     - ``railclamp.measure`` adds the RFPAD pin current in that state before taking the worse
       case.
     - ``leak_hot``, ``leak_typ``; tests of ``railclamp.measure``.
   * - 5
     - Minimum antenna diodes would pass every row without their forward conduction ever
       being simulated.
     - Held.
     - ESD diode cells, and a bench that forces 1 A into and out of RFPAD.
     - ``rfpad_pulse_over``, ``rfpad_pulse_under``, ``rfpad_return_vdd``,
       ``rfpad_return_vss``.
