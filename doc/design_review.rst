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
     - Anode resistor RA, an axis of the design map. The first cut used RA = R/3. Over the
       VDD-tied n-well RA = R (15 MOhm) gives a reading of 0.59 of the total (Section 4, N2).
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
     - R and RA netlisted as rhigh segments, one a drawn leg; ``ramp_settled`` in the map. Over
       the VDD-tied n-well the tail no longer closes the window (Section 4): 15 MOhm leaves
       97.5 nA at 1 us on the extracted core.
     - Design map (``ramp_1us_na``); ``ramp_peak`` and ``ramp_settled``.
   * - L3
     - The string cannot carry the trigger current by itself. The rail is held by Miller
       turn-on on the edge and by avalanche of the array.
     - serious
     - No trigger duty on the string's bottom device; at least 384 emitters; the unit_share
       bench prints the string's and Ro's shares of the base drive at array turn-on and on the
       flat top (extracted core, ``make unit-share``).
     - ``pulse_rail``, ``function_typical`` and the printed ``on_string_share``,
       ``flat_string_share``; the layout fault ``base_strap_over_dummies``, which ties BASE to
       VSS through the dummy units and is caught by the core's LVS.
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
     - Tester bench ``reading_over_total``; the datasheet's production-test section gives
       the ratio at each corner and the tester limit that it sets.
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
     - The unit_share bench prints the hottest unit's junction temperature at the end of the
       flat top (``unit_tj_hot_c``).
     - ``make unit-share``; the datasheet's operating conditions flag the fast-corner pulse
       figures as extrapolated beyond the card's 125 C.
   * - B3
     - Segmented R moves the ramp's risk from the peak to the tail.
     - correction
     - As L2.
     - ``ramp_peak``, ``ramp_settled``.
   * - B4
     - Via cuts set the rail resistance.
     - minor
     - The layout script sizes the rails for 1 A, counts the via cuts and writes the rail
       resistance to ``cells/clamp_rails.spice`` (0.035 Ohm in VDD, 0.048 Ohm in VSS), which
       the pulse benches put in series, since the extraction holds capacitance only.
     - ``pulse_rail``, ``pulse_slow_edge``, ``function_release``; the rebuilt comparison of
       ``clamp_rails.spice`` in the core's configuration.
   * - B5
     - Arithmetic of the plan.
     - minor
     - Figures amended in the plan.
     - None needed.
   * - C1
     - One rhigh instance charges from both ends at once and hides R's distributed tail.
     - serious
     - R and RA are chains of equal segments, one a drawn leg each.
     - Recorded run ``make ramp-segments`` at fast_1p32V_125C (schematic, 15 MOhm over the
       n-well): one instance each gives 32.43 uA peak and 115.7 nA at 1 us, 48 segments give
       32.18 uA and 125.0 nA.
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

3. Repairs after the first cut
==============================

A review of the first cut found five cases in its benches and scripts. The table below gives
each case and what now covers it. Figures marked extracted come from ``signoff sim`` runs with
the extracted clamp_core and the schematics of test_path and rf_diodes, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rfpulse stood a 2 Ohm, 10 nH supply in for the rail clamp, so the current forced into
       RFPAD never met the macro's own clamp.
     - serious
     - rfpulse holds the whole railclamp on the unpowered chip, where only the macro holds
       VDD, and rfpulse_powered on a supply behind 10 Ohm and 10 nH. The limits name the
       diode drop or breakdown that sets them.
     - ``rfpad_pulse_over``, ``rfpad_pulse_under``, ``rfpad_return_vdd``,
       ``rfpad_return_vss``, ``rfpad_pulse_rail`` and their ``_powered`` rows.
   * - R2
     - The pulse bench watched one array unit, so a unit that hogs the current under
       mismatch went unseen.
     - serious
     - The unit_share bench finds the units in the extracted netlist, saves every unit's
       collector current and thermal node, and prints the largest unit current over the mean
       and the hottest junction. Without ballast the largest unit carried 1.19 to 1.33 times the
       mean (16 samples at fast_1p32V_125C, schematic), so every unit now has a drawn rsil
       emitter ballast of 4.90 Ohm at that corner.
     - ``pulse_rail_mismatch``; ``pulse_unit_share`` (extracted, 16 samples); tests of
       ``railclamp.unit_bench``.
   * - R3
     - The device table read a gain of -205.5 at 1 nA, 125 C, Nx = 4, from the VBIC outputs
       rather than terminal currents.
     - minor
     - Gain from terminal currents, left empty where the base current reverses, as the
       table's note says.
     - ``make tables``, compared with the committed tables by the sign-off; tests of
       ``railclamp.tables``.
   * - R4
     - The design map typed out its own copy of the core and missed the rail resistance.
     - serious
     - The map builds every point from the core generator's functions, with the well junction
       sized from the resistor block. 180 points over n, R, RA and the body.
     - ``make map`` (``map/design_map.csv``); tests of the map's readings and choice.
   * - R5
     - At slow_1p08V_m40C the surge benches reach their operating point only by ngspice's
       transient fallback.
     - minor
     - No start was found that converges for five or more string devices at -40 C. Both
       benches print the current at the start and before the pulse, and their difference.
       The two benches stop in different states at that corner (0.08 nA and under 1 pA), which
       the difference does not catch, so the case stays pending.
     - ``surge_start_settled``, ``surge_stiff_start_settled``; pending ``surge_start_slow``.

4. Review of R and RA over a VDD-tied n-well
============================================

R and RA were moved over one n-well tied to VDD, so that their body capacitance charges from
the supply that the ramp drives. The review of that change found four faults (N1 to N4). The
table below gives each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Magic's extraction has no n-well junction device, so a ddnwpsub inside clamp_core
       fails LVS, and left out it loses about 9 nA at 125 C and 1 pF on the ramp.
     - serious
     - The ddnwpsub is in clamp_well, instanced in railclamp outside the drawn core, with the
       drawn well's area and perimeter (98.0 by 101.8 um) written by the layout script.
     - ``well_tap`` (a tap in the drawn well, and every rhigh body on VDD in the extraction);
       the rebuilt comparison of ``clamp_well.spice``; core ``lvs``.
   * - N2
     - With RA = R/3 a larger R lowers the tester's share and its tracking.
     - serious
     - RA = R returns, and the map gives the reading over total and the tracking beside the
       margins. The chosen R = RA = 15 MOhm reads 0.59 of the total with tracking 0.47.
     - Tester bench ``reading_over_total`` and ``tracking``; tracking below the aim of 0.5 is
       pending (``tester_tracking``).
   * - N3
     - Long straight legs make an elongated well whose sidewall adds to the ramp peak.
     - serious
     - R and RA fold into one near-square block of 48 plus 48 interleaved legs at 1.0 um
       pitch, and the map keeps at least 10% margin on ramp_peak.
     - ``ramp_peak``: 37.34 uA against 50 uA at fast_1p32V_125C, extracted.
   * - N4
     - The model has no term that grows with R.
     - minor
     - The model (``railclamp/model.py``) adds the n-well junction under R and RA, with area
       and perimeter densities fitted from two ddnwpsub block simulations at the corner and
       the outline taken from the resistor block. Its minimum-leakage R lies at 40 to 70 MOhm
       with RA at 15 MOhm, so the stretch row stays unmet.
     - ``model_agreement`` (0.9991 to 0.9998 at 125 C, model bench); stretch row
       ``r_at_model_minimum`` (0.213 to 0.375, missed); planted fault
       ``string_collector_on_base``, which the fitted model does not follow; tests of
       ``railclamp.model``.

5. Crossings that failed
========================

The shortest bench of each block was run once at the crossings of the ranges by ``make
crossings`` (``crossings/crossings.csv``, extracted clamp_core, at the 15 MOhm design). 59 of 63
rows were met. The table below gives the cases that were not.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Bench
     - Cases
     - Outcome
     - Covered by
   * - leakage
     - slow_1p08V_m40C, fast_1p32V_m40C, and the two resistor crossings at -40 C
     - Not measured. The operating point fails at -40 C and the transient start does not
       settle to 1% in 10 us. Every reading lies under 0.52 nA, against 200 nA. Three
       attempts at a cold start (rshunt, more gmin and source steps, a ramped start) left an
       upper bound of about 2 pA at slow_1p08V_m40C, still falling.
     - Pending ``crossings_leakage_cold``.

6. Review of the drawn core, the model and the datasheet
========================================================

The landings of the drawn core and of the model were run on a clean clone and read, and
measurements were made beside them (the string's trigger against its leakage, the model off
its fit point). The table below gives each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The datasheet gave DC rail figures of 9.5 to 10.6 V "through a junction that was not
       identified" and a DC supply bound of 5.49 V, although the kit's HBT cards have no
       collector-base breakdown.
     - serious
     - The datasheet's DC ratings come from the SG13G2 Process Specification (Sections 3.1
       and 3.2: BVceo 1.4 V min, BVcbo 3.8 V min). The DC sweep tables mark every point
       beyond the card's Vce range of 2.0 V, and the 5.49 V bound is gone.
     - Datasheet Table 2.2 and Section 4.3; column ``card`` of ``sweeps/dc_trigger.csv``
       and ``dc_*_card`` of ``map/trigger_map.csv``; tests of ``railclamp.sweep.card_range``.
   * - V2
     - The 1 us-edge case (4.52 V at the slow corner) was listed with no change tried and no
       reason why none could work.
     - serious
     - ``make trigger-map`` sweeps n (2, 3, 4, 6) and RA (0 to 15 MOhm) at R = 15 MOhm. Every
       point that triggers in DC under 4 V leaks 227 to 2495 nA at 125 C, and a dV/dt trigger
       that fires on a 1 us edge fires on the 13 V/us supply ramp too.
     - ``map/trigger_map.csv`` (run G); datasheet Section 4.4; pending
       ``pulse_1us_edge_slow`` with these figures; tests of ``scripts/trigger_map.py``.
   * - V3
     - The model's search for its minimum-leakage R refined between neighbours of a coarse
       grid on a curve that the resistor block quantises into steps.
     - minor
     - The search evaluates every realisable resistor block (every leg count of R and RA,
       ``railclamp.design.realisable_blocks``) at its middle, minimises within the lowest,
       and takes the least.
     - Test ``test_search_takes_the_lowest_step_away_from_any_grid_point``; the model bench's
       ``r_min_mohm`` (53.44 MOhm at typical, 125 C, where the grid search gave 52.2).
   * - V4
     - The base shunt standing for the simulator's gmin was fitted (48 to 58 fS) instead of
       set.
     - minor
     - The shunt is read from the options of the corner's header (gmin = 1e-15 S, ngspice's
       1e-12 S where none is given) and held in the fit.
     - Tests ``test_gmin_is_read_from_the_header_options`` and its neighbours; the model
       bench prints ``fit_gbe_fs`` = 1.
   * - V5
     - The model was held to the transistors at the chosen R alone.
     - minor
     - The model bench simulates the macro also at R = 5 and 60 MOhm (RA and n as designed,
       generated core with the drawn test path and RF diodes) and prints both ratios.
     - Rows ``model_agreement_5meg`` and ``model_agreement_60meg`` (0.667 to 1.5, at 125 C):
       0.9982 to 0.9999 at the three corners in the clean-clone run at f547606.
   * - V6
     - The unit share was listed as a tool limit, though a bench can read the units from the
       extraction.
     - minor
     - The unit_share command bench reads the units from the extracted netlist, with the
       drawn emitter ballast, and runs 16 fixed-seed samples at the fast corner.
     - Row ``pulse_unit_share`` on the extraction, 1.088 to 1.138 over 16 samples in the
       clean-clone run at f547606; tests of ``railclamp.unit_bench``.
   * - V7
     - The design numbers lived in a generator script, which the model imported.
     - minor
     - ``railclamp/design.py`` holds n, R, RA, Ro, the array and the resistor block, and
       ``railclamp/netlist.py`` the core's subcircuit text. The generators, the layout script,
       the design map and the model read them. The stale comment in test_path is corrected.
     - The rebuilt comparison of the generated netlists; tests of ``railclamp.design``.
   * - V8
     - The rail peak of the pulse on the powered rail was printed but judged by no row.
     - minor
     - A project row on the surge bench's rail peak at every corner.
     - Row ``pulse_rail_powered`` (at most 4.0 V): 2.875 to 3.455 V in the clean-clone run at
       f547606.

7. Review of the plan for the drawn macro
=========================================

The review of the plan for the drawn macro and the 3.3 V variant reported five faults. W1 to W4
concern the 3.3 V variant, which is not built yet, and their rows stand in the pending list
under ``railclamp_3v3``. The table below gives W5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W5
     - Magic extracts neither the kit's ESD diode cells nor an n-well junction, so the drawn
       RF diodes and the assembly cannot match the schematic in LVS, and dropping the devices
       from the schematic would lose their leakage, ramp charge and pad diodes.
     - serious
     - ``railclamp/extraction.py`` adds the ESD cells and one ddnwpsub a drawn n-well, sized
       from the GDS, to Magic's netlist, which signoff takes as ``extracted``. The n-well
       junctions are parasitics of the drawing, written from the drawn wells into
       ``cells/railclamp_wells.spice``, which every deck places beside the macro, because
       signoff reads no ddnwpsub inside a cell (X2 below).
     - rf_diodes ``lvs`` (match); railclamp_layout ``lvs`` and ``pex`` (match with sizes);
       tests of ``railclamp.extraction``.

8. Review of the assembled macro
================================

The landing that drew every block and assembled the macro was reviewed with its completed
extraction simulated in plain decks at the three corners. The review found four faults (X1 to
X4), and its reading of the repair plan four more (Y1 to Y4). The table below gives each with
what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The completed extraction of the assembly carried every npn13G2 at Nx = 1, as Magic
       writes it, so the 1 A pulse at the slow corner peaked at 3.96 V on it against 2.50 V
       with the drawn Nx = 4 units, and no check compared sizes.
     - serious
     - ``railclamp/extraction.py`` gives every npn13g2 the count of emitter windows over its
       device region, listed by ``railclamp/magic_input.py`` and passed through Magic.
     - Tests of ``railclamp.extraction`` (an Nx = 4 unit beside an Nx = 1 device in both
       orders, a window over no device, a device with no window); railclamp_layout ``pex``,
       which matches emitter counts and failed on a copy with one unit at nx=1.
   * - X2
     - Nothing simulated the assembled macro, because signoff could not read its schematic
       with the n-well junctions in it, and the completed assembly found no operating point at
       the fast corner.
     - serious
     - The two n-well junctions move into ``cells/railclamp_wells.spice``, written by
       ``scripts/draw_railclamp.py`` from the drawn wells and placed beside the macro in every
       deck. The completion ties the 195 nets that carry only capacitors through 1e15 Ohm.
       railclamp_layout gains the 1 A pulse at every corner and the hot leakage on the whole
       assembled extraction.
     - railclamp_layout ``lvs``, ``pex``, rows ``assembly_pulse_rail`` and
       ``assembly_leak_hot``; test of the capacitor-only ties.
   * - X3
     - CI ran 2037 s against its 30-minute aim, the stiff surge at the slow corner alone
       1523 s, before the 3.3 V variant was added.
     - serious
     - The transient, leakage and tester decks factor with KLU. Sparse 1.3 kept a pivot order
       with 2.5 times the fill-in at the slow corner's stiff surge. No time step, tolerance,
       row or corner changed.
     - The clean-clone CI run and the table of run-seconds by bench in the README;
       ``doc/notes/ci-time-surge-stiff-slow.md``.
   * - X4
     - The pulse on the powered rail peaked about a volt higher than on the unpowered one
       (3.455 against 2.496 V at slow), and the datasheet gave no cause.
     - serious for 3.3 V
     - The cause is traced: the array's Miller trigger acts on the rail's rise, and BASE
       follows 0.34 to 0.38 of it, so the array turns on after the same rise from the supply
       as from zero. A kit cmim of 0.87 pF from VDD to BASE (28.8 by 20 um,
       drawn under the resistor block) raises that share, so the powered peak falls by about
       0.5 to 0.9 V while ramp_peak stays within its row.
     - ``make powered-peak`` (BASE against the rail's rise, powered and unpowered, at slow);
       row ``pulse_rail_powered``; rows ``ramp_peak`` and ``ramp_settled``;
       ``doc/notes/powered-rail-peak.md`` and ``doc/notes/core-base-capacitor.md``.
   * - Y1
     - Mending the stiff surge alone could not bring CI under 20 minutes, because the spec
       check held about 14,500 run-seconds.
     - serious
     - CI is budgeted in run-seconds. pulse_rail_mismatch reads the rail peak of the
       unit_share bench, which runs the same pulse deck on the same 16 samples, and every long
       deck factors with KLU.
     - The README's table of run-seconds before and after; the clean-clone CI time.
   * - Y2
     - Moving the well junctions out of the top level would break or silently drop them in the
       model bench, the unit share, the test path's well check and the design map, and the
       drawn well would stand in for the 60 MOhm core's larger one.
     - serious
     - Every reader follows the move. The model bench's 5 and 60 MOhm decks keep a well sized
       for their own resistor block beside the drawn test-path well, and the model's top-level
       term reads the test-path well alone.
     - ``tests/test_well_census.py`` (exactly one junction of each well in every deck);
       leak_hot, leak_typ, ramp_peak and model_agreement the same to the printed digits before
       and after the move.
   * - Y3
     - The first draft of X4 added the slow corner's rise to the fast corner's supply.
     - moderate
     - The rise above the supply is given corner by corner, and the 0.35 share is stated for
       the 1.2 V array only.
     - Datasheet Section 4.5; ``doc/notes/powered-rail-peak.md``.
   * - Y4
     - The leaves' decks probe inner names that the flat extraction of the assembly does not
       have.
     - moderate
     - The assembly's decks read pins only.
     - ``benches/assembly_pulse.sp`` and ``benches/assembly_leakage.sp`` in railclamp_layout.
