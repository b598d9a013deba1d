.. ==============================================================================
.. datasheet.rst : railclamp power-rail ESD clamp datasheet
.. ==============================================================================

===================
railclamp datasheet
===================

1. Description
==============

railclamp is a power-rail ESD clamp macro for the 1.2 V always-on domain of a duty-cycled
power-management chip in IHP SG13G2. It holds VDD at or below 4.0 V while a 1 A, 100 ns pulse
strikes the rail, leaks at most 200 nA at 125 C and stays off through a 100 ns supply ramp.

A string of six npn13G2 base-emitter junctions (Nx = 1) drives the base of a main array of 96
npn13G2 units (Nx = 4, 384 emitters) that carries the pulse from VDD to VSS. The collector of
every string device is its isolating well, and all of them sit on WELL, which is fed from VDD
through the 15 MOhm rhigh resistor R, so the parasitic current of the string flows down the
string rather than into the substrate. Ro (20 kOhm) holds the array off, and the anode resistor
RA (15 MOhm) keeps the top string device out of deep saturation at 125 C. R and RA lie over one
n-well tied to VDD. A TEST pin moves the supply end of R from VDD to the test pad TPAD, so a
tester can read the well-bias current at a hot insertion. Two ESD diode cells return the
current of one RF pad to the rails.

1.1 Block diagram
-----------------

The blocks of the macro are drawn below. clamp_core, test_path and rf_diodes are drawn and
extracted. The n-well junctions under R and RA and under the test path's PMOS are parasitics of
the drawing, which no extraction holds, so the layout script writes them with the sizes of the
drawn wells into ``cells/railclamp_wells.spice`` (railclamp_wells), and every bench places that
include beside the macro.

::

   VDD ──┬─────────────────────┬──────────────────────────────┬─────────────────┐
         │                     │                              │                 │
     test_path            clamp_core                      rf_diodes   railclamp_wells
   TEST ─┤ P1  VDD to RTOP     RTOP ── R ── WELL          diodevdd_2kv   n-wells under
   TPAD ─┤ P2  TPAD to RTOP    VDD ── RA ── ANODE             ├── RFPAD   R, RA, P1, P2
         │ inverter, Rpd       ANODE ── 6 x npn13G2 ── BASE   │                 │
         │                     BASE ── Ro ── VSS          diodevss_2kv          │
         │                     96 x npn13G2, VDD to VSS       │                 │
   VSS ──┴─────────────────────┴──────────────────────────────┴─────────────────┘

1.2 Pins
--------

The pins of the macro are listed in Table 1.1.

.. table:: Table 1.1. Pins

   =====  ======  ==================================================================
   Pin    Type    Function
   =====  ======  ==================================================================
   VDD    supply  protected rail
   VSS    ground  ground and substrate
   TEST   input   high (VDD) steers the well-bias current to TPAD, pulled low inside
   TPAD   analog  test pad, forced to VDD by the tester in TEST mode
   RFPAD  analog  RF pad protected by the dual diodes
   =====  ======  ==================================================================

1.3 Sources of figures
----------------------

Every figure in this datasheet names the run that made it, and the runs are listed in Table
1.2. Extracted means the whole macro simulated from the extractions of clamp_core, test_path and
rf_diodes, with the drawn rail resistance in series in the pulse benches, unless a run says
that only clamp_core was drawn at the time. Assembled means the flat extraction of the whole
assembled macro (Magic's netlist completed by ``railclamp/extraction.py``), read at its pins only,
with the n-well include beside it and the drawn rail resistance in series.

.. table:: Table 1.2. Runs

   ===  =============================================================================  ===========================
   Run  What was run                                                                   View
   ===  =============================================================================  ===========================
   N    ``.ci/run`` on a clean clone at commit e91e85b, with the base capacitor        extracted, all blocks
   C    ``.ci/run`` on a clean clone at commit f547606, before it                      extracted, all blocks
   S    ``signoff sim`` of pulse, rfpad, passgate and model with --schematic, f73c7e1  schematic
   A    ``make layout`` at f547606                                                     drawn GDS
   P    ``make tlp dc-trigger slow-edge`` at f73c7e1                                   extracted, all blocks
   G    ``make trigger-map`` at 86ffa7b                                                schematic with wire loads
   B    ``signoff sim`` of unit_share (16 samples, fast) and pulse at 544d185          extracted core
   M    design map, ``make map``                                                       schematic with wire loads
   U    16 mismatch samples of pulse_units at fast_1p32V_125C, before ballast          schematic
   X    ``make crossings`` at commit 06e9124                                           extracted core
   D    ``signoff sim`` of leakage, tester, passgate, core_leakage at 2b77af1          extracted core
   H    run D's leakage deck in ngspice, a 0 V source in each block's VDD pin          extracted core
   T    ``signoff sim`` of pulse_units (``benches/unit_share.toml``) at 2b77af1        schematic
   Q    ``make ramp-plot kit-clamp`` at 14d7c9e                                        extracted core
   K    ``make powered-peak`` at 2a5e1ab, before the base capacitor                    extracted, all blocks
   V    ``make powered-peak`` at ce24186, with the base capacitor                      extracted, all blocks
   L    ``signoff run signoff/railclamp_layout.toml`` at b07629a                       assembled
   E    signoff run folders with clamp_core changed, rerun in ngspice, 865f797         extracted, one device changed
   W    ``signoff sim`` of surge, rfpulse_powered, ramp, pulse, leakage, 688b926       extracted, all blocks
   ===  =============================================================================  ===========================

The model's figures come from the model bench in run N. Runs marked extracted core predate the
drawn test path, RF diodes and emitter ballast, and took those blocks from their schematics.

2. Operating conditions and limits
==================================

The macro is specified over the conditions of Table 2.1. TEST is held at VSS or left open in
normal operation and is driven to VDD in test mode.

.. table:: Table 2.1. Operating conditions

   =================  ====  ====  ====  ====
   Parameter          Min   Typ   Max   Unit
   =================  ====  ====  ====  ====
   Supply VDD         1.08  1.20  1.32  V
   Temperature        -40   27    125   C
   TPAD in test mode        VDD         V
   RFPAD, DC level    VSS         VDD   V
   =================  ====  ====  ====  ====

Every bench is run at three corners. typ_1p20V_27C takes the typical models. slow_1p08V_m40C
takes ss transistors with worst-case passives and HBT, and fast_1p32V_125C takes ff transistors
with best-case passives and HBT.

The limits that bound the use of the macro are given in Table 2.2. The DC ratings of the
npn13G2 come from the SG13G2 Process Specification (Sections 3.1 and 3.2). The kit's HBT cards
have no collector-base breakdown, since their avalanche only multiplies current that already
flows, so no simulation of this datasheet can show where the array breaks down in DC.

.. table:: Table 2.2. Limits

   ====================================================  ===============================  ===============
   Limit                                                 Value                            Source
   ====================================================  ===============================  ===============
   npn13G2 BVceo, open base                              1.4 V min, 1.6 V typ             process spec.
   npn13G2 BVcbo, open emitter                           3.8 V min, 4.8 V typ             process spec.
   npn13G2 collector to emitter, card range              0.4 to 2.0 V (vce_max 1.6 V)     card
   npn13G2 junction temperature                          125 C                            card
   npn13G2 emitter current                               3 mA an emitter                  card
   Reverse breakdown of the RFPAD diodes to VSS and VDD  11.3 V and 11.8 V                card
   ====================================================  ===============================  ===============

In DC the array holds the rail with its base on Ro, so it breaks down between its BVceo and
its BVcbo, at 1.4 to 3.8 V at the minimum figures. The supply must therefore stay within its
operating range of Table 2.1 in DC, and the macro must never be used as a DC voltage limiter.

During a pulse the array sees nearly the whole rail from collector to emitter, 2.14 to 3.37 V,
so every pulse figure of this datasheet is an extrapolation of the card's 1.6 V. At the fast
corner the hottest unit reaches 196.1 C (run T) and 194.5 to 197.2 C under mismatch (run U), so
the fast-corner pulse figures are extrapolated in temperature as well. With the emitter ballast the
largest unit under mismatch carries at most 1.138 times the mean of 2.69 mA an emitter (run B),
3.06 mA, beyond the card's 3 mA.

3. Electrical characteristics
=============================

Min and Max are the least and the greatest figure over the three corners, and Typ is the
typical corner's. A row judged at one corner only has its figure under Typ (typical corner) or
Max (fast corner). The rows of the specification are given in Table 3.1.

.. table:: Table 3.1. Rows of the specification

   ==================  ===================================  ===========  =============  ==============  ============  ====  ============
   Row                 Condition                            Min          Typ            Max             Limit         Run   Status
   ==================  ===================================  ===========  =============  ==============  ============  ====  ============
   leak_hot            total leakage, fast corner                                       129.5 nA        max 200 nA    N     met
   leak_typ            total leakage, typical corner                     1.327 nA                       max 2 nA      N     met
   pulse_rail          rail during 1 A, 100 ns              2.280 V      2.407 V        2.494 V         max 4.0 V     N     met
   function_typical    pulse_rail, typical corner                        2.407 V                        max 4.0 V     N     met
   function_release    1 us after the pulse, 10 Ohm supply  0.14 nA      1.28 nA        131.6 nA        max 200 nA    N     met
   ramp_peak           peak current, 100 ns ramp                                        43.08 uA        max 50 uA     N     met
   ramp_settled        current 1 us after the ramp                                      98.68 nA        max 200 nA    N     met
   tester_reading      reading over well bias, 125 C        1.0002       1.0002         1.0003          0.8 to 1.2    N     met
   passgate_leak       P2 with TEST low, 125 C              0.014 nA     0.026 nA       0.051 nA        max 1 nA      N     met
   model_agreement     model over transistors, 125 C        0.9990       0.9995         0.9997          0.667 to 1.5  N     met
   r_at_model_minimum  15 MOhm over the model's best R      0.216        0.281          0.357           0.8 to 1.2    N     stretch, missed
   ==================  ===================================  ===========  =============  ==============  ============  ====  ============

Beside the extracted figures, the schematic of the three blocks (run S) gives pulse_rail at
2.281, 2.409 and 2.495 V, passgate_leak at 0.014 to 0.051 nA, RFPAD at 50.1 to 53.2 fF and a
whole-macro leakage of 129.5 nA at the fast corner with RFPAD at VSS, so the drawn wiring moves
the pulse and the leakage by less than 0.1% and adds 42 fF to the RF pad.

The project adds rows of its own for cases found in its reviews, judged at every corner. They
are given in Table 3.2, all from run N, and the RF pad rows are discussed in Section 8.

.. table:: Table 3.2. Rows of the project

   =========================  ==============================  =========  =========  ========  ============  ======
   Row                        Condition                       Min        Typ        Max       Limit         Status
   =========================  ==============================  =========  =========  ========  ============  ======
   pulse_rail_powered         1 A pulse on the powered rail   2.391 V    2.530 V    2.590 V   max 4.0 V     met
   pulse_slow_edge            pulse with 10 nF decoupling     2.276 V    2.396 V    2.480 V   max 4.0 V     met
   release_stiff_supply       1 us after, 0.1 Ohm supply      0.20 nA    1.27 nA    131.5 nA  max 200 nA    met
   surge_start_settled        drift of the surge start        0.0000 nA  0.0000 nA  0.209 nA  max 2 nA      met
   surge_stiff_start_settled  drift of the stiff-surge start  0.0001 nA  0.0008 nA  0.210 nA  max 2 nA      met
   model_agreement_5meg       model_agreement at R = 5 MOhm   0.9982     0.9991     0.9997    0.667 to 1.5  met
   model_agreement_60meg      model_agreement at R = 60 MOhm  0.9996     0.9999     0.9999    0.667 to 1.5  met
   rfpad_capacitance          RFPAD at VDD/2, 100 MHz         92.04 fF   93.78 fF   95.15 fF  max 100 fF    met
   rfpad_pulse_over           RFPAD above VDD, +1 A           9.24 V     9.29 V     9.31 V    max 10 V      met
   rfpad_pulse_under          RFPAD below VSS, -1 A           6.80 V     6.84 V     6.86 V    max 7.5 V     met
   rfpad_return_vdd           share through the VDD diode     0.9991     1.000      1.000     min 0.9       met
   rfpad_return_vss           share through the VSS diode     1.000      1.000      1.000     min 0.99      met
   rfpad_pulse_rail           VDD during +1 A into RFPAD      2.19 V     2.34 V     2.44 V    max 4.0 V     met
   rfpad_pulse_over_powered   as rfpad_pulse_over, powered    9.24 V     9.29 V     9.32 V    max 10 V      met
   rfpad_pulse_under_powered  as rfpad_pulse_under, powered   6.80 V     6.84 V     6.86 V    max 7.5 V     met
   rfpad_return_vdd_powered   as rfpad_return_vdd, powered    0.9999     1.000      1.000     min 0.9       met
   rfpad_return_vss_powered   as rfpad_return_vss, powered    1.000      1.000      1.000     min 0.99      met
   rfpad_pulse_rail_powered   as rfpad_pulse_rail, powered    2.44 V     2.56 V     2.61 V    max 4.0 V     met
   =========================  ==============================  =========  =========  ========  ============  ======

Mismatch is run with 16 fixed-seed samples where matching matters, and the spread over the
samples is given in Table 3.3.

.. table:: Table 3.3. Mismatch rows

   =======================  ===============  ========  ========  ==========  ===  =======
   Row                      Corner           Least     Greatest  Limit       Run  Status
   =======================  ===============  ========  ========  ==========  ===  =======
   leak_typ_mismatch        typ_1p20V_27C    1.201 nA  1.428 nA  max 2 nA    N    met
   leak_hot_mismatch        fast_1p32V_125C  126.9 nA  130.4 nA  max 200 nA  N    met
   tester_reading_mismatch  fast, at 125 C   1.0002    1.0002    0.8 to 1.2  N    met
   pulse_rail_mismatch      fast_1p32V_125C  2.276 V   2.298 V   max 4.0 V   N    met
   pulse_unit_share         fast_1p32V_125C  1.088     1.130     max 1.2     N    met
   =======================  ===============  ========  ========  ==========  ===  =======

pulse_unit_share is met with the rsil emitter ballast of every array unit. Without it the
largest unit carried 1.194 to 1.327 times the mean (run U). The drawn blocks are judged on
their own by the rows of Table 3.4, all from run N.

.. table:: Table 3.4. Rows of the drawn blocks and the assembly

   ==========================  =======================================  ===========  ==============  ======
   Row                         Condition                                Figure       Limit           Status
   ==========================  =======================================  ===========  ==============  ======
   core_area                   drawn core                               42,876 um2   max 45,000 um2  met
   core_leak_hot               core and wells, RTOP on VDD, fast        122.6 nA     max 200 nA      met
   test_path_passgate_leak     P2 of the drawn test path, 125 C         0.051 nA     max 1 nA        met
   rf_diodes_capacitance       RFPAD of the drawn RF diodes             95.15 fF     max 100 fF      met
   railclamp_area              assembled macro                          86,271 um2   max 90,000 um2  met
   drc                         the kit's KLayout deck, every drawing    0 errors     0               met
   lvs                         clamp_core, test_path, rf_diodes         match        match           met
   lvs, assembly               assembled GDS                            match        match           met
   pex, assembly               completed extraction with sizes          match        match           met
   latchup_ties                N+ outside a well over 20 um from a tie  0            0               met
   wide_line_space             edges closer than the wide-line spacing  0            0               met
   well_tap                    wells with no tap, rhigh bodies off VDD  0            0               met
   ==========================  =======================================  ===========  ==============  ======

4. ESD characteristics
======================

4.1 Rail pulse
--------------

The rail pulse is 1 A for 100 ns with 10 ns edges, from a 50 Ohm line charged to 54 V into the
unpowered VDD. The drawn rail resistance is in series, TEST is held low by 100 kOhm and RFPAD is
loaded by 50 Ohm. The rail peaks at 2.141 to 2.409 V over the corners (pulse_rail). Over the
crossings of the ranges the highest peak is 2.48 V, where slow transistors meet best-case
resistors at 1.08 V and 125 C (run X). One microsecond after a pulse on the powered rail the
clamp is off again (function_release and release_stiff_supply).

4.2 TLP-style I-V curve
-----------------------

The rail voltage at the end of the flat top is plotted against the pulse current in
``doc/tlp.png``, from the points in ``sweeps/tlp.csv`` (``make tlp`` at commit f73c7e1, run P,
extracted macro with the drawn ballast). Selected points are given in Table 4.1. The current
is the mean over the last 10 ns of the flat top, so it differs a little from the round figure
of each row.

.. table:: Table 4.1. Rail voltage at the end of a 100 ns pulse (run P)

   =======  ==================  ==================  ==================
   Current  Typical             Slow                Fast
   =======  ==================  ==================  ==================
   10 mA    1.861 V (15.2 mA)   2.037 V (11.7 mA)   1.622 V (20.0 mA)
   100 mA   1.786 V (105 mA)    1.882 V (103 mA)    1.623 V (108 mA)
   1 A      2.396 V (1.032 A)   2.480 V (1.030 A)   2.276 V (1.035 A)
   1.5 A    2.704 V (1.548 A)   2.781 V (1.546 A)   2.597 V (1.550 A)
   =======  ==================  ==================  ==================

.. figure:: tlp.png

   Rail voltage against pulse current at the three corners, extracted macro (run P).

Once triggered, the array holds the rail by its own avalanche. The holding voltage is the
least rail voltage over the pulses of the curve that carried at least 5 mA, and it must lie
above the highest supply of 1.32 V, or a powered rail would keep the clamp on after a pulse.
The holding voltage and its margin are given in Table 4.2 (``sweeps/tlp_holding.csv``, run P).
The margin is why the clamp releases on the powered rail (function_release and
release_stiff_supply).

.. table:: Table 4.2. Holding voltage against the 1.32 V supply (run P)

   ========================  =======  =======  =======
   Figure                    Typical  Slow     Fast
   ========================  =======  =======  =======
   Holding voltage           1.775 V  1.878 V  1.595 V
   Current at that point     66 mA    64 mA    46 mA
   Margin over 1.32 V        0.455 V  0.558 V  0.275 V
   ========================  =======  =======  =======

4.3 Trigger
-----------

The array turns itself on. On a 10 ns edge the base-collector capacitance of the 96 units
drives Miller current into BASE, more than Ro can sink, and the array reaches 0.1 A at 1.67 to
2.09 V on the rail (run T). It then holds the rail by its own avalanche near BVceo. The string
adds little to the base drive because RA starves it, since a few volts across 15 MOhm give the
string well under a microampere while Ro carries 45 to 99 uA. With 10 nF of decoupling the edge
slows to 0.1 V/ns, Miller current no longer helps, and avalanche alone catches the rail at
2.135 to 2.947 V (pulse_slow_edge). The trigger figures and the hottest unit are given in Table
4.3.

.. table:: Table 4.3. Trigger and heating

   ==============================================  ==================  ==================  ==================  ===
   Figure                                          Typical             Slow                Fast                Run
   ==============================================  ==================  ==================  ==================  ===
   Rail as the array reaches 0.1 A, 10 ns edge     1.915 V             2.087 V             1.674 V             T
   String current over Ro current at that moment   0.10%               0.003%              0.32%               T
   String current over Ro current on the flat top  0.11%               0.006%              0.45%               T
   Hottest unit at the end of the flat top         104.3 C             41.6 C              196.1 C             T
   Rail at 10 mA, 1 us edges                       3.346 V             4.193 V             2.183 V             P
   Rail peak with 1 us edges                       3.781 V             4.653 V             2.525 V             P
   DC rail at 1 uA, beyond the card's Vce range    9.47 V              not simulated       5.49 V              P
   DC rail at 1 mA, beyond the card's Vce range    10.60 V             not simulated       10.41 V             P
   ==============================================  ==================  ==================  ==================  ===

With 1 us edges the Miller current is about a hundred times smaller, and the rail climbs
until the array avalanches. The rail reaches 10 mA at 2.18 to 4.19 V and peaks at 2.52 to
4.65 V before the flat top settles at the 10 ns figures (``make slow-edge``, run P). At the
slow corner the peak passes 4.0 V. The specification's pulse has 10 ns edges and is met at
every corner, but a slow event on an undecoupled rail at the slow corner is held only to
4.65 V, and Section 4.4 shows why no change within the rows can mend it.

In DC the array does not turn on in the simulation. BASE stays at 21 to 34 mV, since the
string cannot drive Ro through R and RA, and the rail climbs to 9.5 V at 1 uA and 10.4 to
10.6 V at 1 mA. Every one of these points lies beyond the card's Vce range of 2.0 V, and the
card has no collector-base breakdown, so they show the card and not the silicon, which breaks
down between BVceo and BVcbo (Table 2.2). ``sweeps/dc_trigger.csv`` marks each point beyond
the card's range. At the slow corner no DC operating point converged.

4.4 Limits of the trigger
-------------------------

A string trigger that acts in DC or on a slow edge cannot be had within the leakage rows.
The trigger map (``make trigger-map``, run G) sweeps the string length n and RA at the
design's R of 15 MOhm, and Table 4.4 gives a selection of its points. The DC figures come from
a current raised from zero at 100 us a decade, since no DC operating point converges at the
slow corner.

.. table:: Table 4.4. Trigger against leakage at R = 15 MOhm (run G, schematic with wire loads)

   ===  ========  ===========  ===========  ======================  ======================
   n    RA        leak_hot     leak_typ     DC rail at 100 uA,      Rail peak, 1 us edges,
                  (fast)       (typical)    slow                    slow
   ===  ========  ===========  ===========  ======================  ======================
   3    0         262.4 nA     13.53 nA     3.215 V                 3.180 V
   4    0         229.6 nA     1.844 nA     3.421 V
   6    0         231.6 nA     1.329 nA     3.421 V
   6    30 kOhm   229.3 nA     1.328 nA     4.110 V
   6    300 kOhm  208.8 nA     1.328 nA     10.68 V (card)
   6    3 MOhm    153.8 nA     1.329 nA     10.68 V (card)
   6    15 MOhm   129.3 nA     1.327 nA     10.68 V (card)          4.340 V
   ===  ========  ===========  ===========  ======================  ======================

The trigger current runs from VDD through RA into the top base, across the top device's
forward base-collector junction into WELL and through the bottom device's collector into
BASE, which is the path that carries the hot leakage. Every point of the map that triggers
below 4 V at 100 uA has RA of 30 kOhm or less and leaks 227 to 2495 nA at 125 C, against the
limit of 200 nA, and n sets only leak_typ (n of 4 or more keeps it under 2 nA). A trigger on
dV/dt does not help either. An edge of 1 us (about 4 V/us) is slower than the specification's
supply ramp (1.32 V in 100 ns, 13 V/us), so a trigger that fires on it fires on the ramp. The
1 us-edge case at the slow corner is therefore out of reach within the rows, and it stands in
the pending list as ``pulse_1us_edge_slow`` with these figures. The map's points marked
(card) lie beyond the card's Vce range, as in Section 4.3.

The benches cannot separate Miller from avalanche current, so only the string's share is
given. The card scales a unit's heat path with its area, so under mismatch the largest unit's
current share (pulse_unit_share) stands in for its temperature.

4.5 Pulse on the powered rail
-----------------------------

On the powered rail the 1 A pulse peaks 0.59 to 0.96 V higher than on the unpowered one
(pulse_rail_powered against pulse_rail, run C), because the array's Miller trigger acts on the
rail's rise and not on its level. During the 10 ns edge BASE follows a fixed share of the
rail's rise, set by the array's collector-base capacitance against the capacitance from BASE to
VSS. Ro discharges BASE far more slowly than the 1 to 2 ns that the rail takes to reach the
trigger, so the share does not depend on where the rail started. The array conducts once BASE
reaches its turn-on voltage, which takes a rise of about 2.4 V at the slow corner. On the
unpowered rail that point lies under the flat top, which then sets the peak. On the powered
rail it lies about the same rise above the supply. The supply's 10 Ohm and 10 nH take up the
line's current and slow the rise to about 1.2 V/ns while the macro draws a few milliamperes,
and the flat top is the same on both rails.

The turn-on is taken as the rail's first peak on the line's edge, where the array's current
overtakes the line's, and the rises are taken from the rail's value as the line starts to rise.
Table 4.5 gives the turn-on at the slow corner (``make powered-peak``), before the base
capacitor (run K) and with it (run V).

.. table:: Table 4.5. Miller turn-on of the 1 A pulse at slow_1p08V_m40C (extracted)

   ========================================  ========  =========  ================
   Figure                                    Powered   Unpowered  Powered, with Cb
                                             (run K)   (run K)    (run V)
   ========================================  ========  =========  ================
   Rail as the line starts to rise           1.08 V    0 V        1.08 V
   Rail at turn-on                           3.455 V   2.422 V    2.590 V
   Rail's rise at turn-on                    2.375 V   2.422 V    1.510 V
   BASE at turn-on                           0.802 V   0.850 V    0.839 V
   BASE over the rail's rise                 0.338     0.351      0.556
   Time from the start of the edge           1.94 ns   0.64 ns    1.25 ns
   Macro current at turn-on                  3.5 mA    21.1 mA    14.0 mA
   Supply current at turn-on                 154 mA               88 mA
   Rail peak                                 3.455 V   2.496 V    2.590 V
   ========================================  ========  =========  ================

With the base capacitor the unpowered rail shows no peak on the edge, because the array catches
the rail before it overshoots, so run V gives no turn-on for it and its peak (2.494 V) is the
flat top's.

.. figure:: powered_peak.png

   BASE against the rail's rise on the powered and the unpowered rail, slow corner, extracted
   macro with the base capacitor (run V).

The rise above the supply at each corner is given in Table 4.6. Before the base capacitor it
fell with temperature, because the array's turn-on base voltage falls while the share stayed
between 0.34 and 0.38. These shares belong to the 1.2 V array of 96 npn13G2 units with Ro of
20 kOhm. Another array, such as that of a 3.3 V variant, has a divider of its own, and its rise
above the supply must be found corner by corner.

.. table:: Table 4.6. Rise of the powered rail above the supply

   ===============  ======  ==================  ===============  ===============  ==================
   Corner           Supply  pulse_rail_powered  Rise above the   BASE at turn-on  BASE over the rise
                            (run C)             supply (run C)   (run K)          (run K)
   ===============  ======  ==================  ===============  ===============  ==================
   typ_1p20V_27C    1.20 V  3.241 V             2.041 V          0.736 V          0.361
   slow_1p08V_m40C  1.08 V  3.455 V             2.375 V          0.802 V          0.338
   fast_1p32V_125C  1.32 V  2.875 V             1.555 V          0.586 V          0.376
   ===============  ======  ==================  ===============  ===============  ==================

All figures of Table 4.6 are extracted, and run K reproduces run C's peaks to the millivolt.
The core holds a kit cmim, Cb, from VDD to BASE (0.868 pF, drawn 28.8 by 20 um under the
resistor block), which raises the share to 0.56 to 0.58 and lowers the powered peak, as Table
4.7 shows. Its cost is on the ramp rows, where ramp_peak rises from 40.35 to 43.08 uA against
the 50 uA limit, so a larger Cb is not used. The attempts that set its size are recorded in
the design note Pulse on the powered rail (Section 3), and the drawn capacitor in the design
note Base capacitor.

.. table:: Table 4.7. Rise of the powered rail above the supply with Cb

   ===============  ======  ==================  ===============  ===============  ==================
   Corner           Supply  pulse_rail_powered  Rise above the   BASE at turn-on  BASE over the rise
                            (run N)             supply (run N)   (run V)          (run V)
   ===============  ======  ==================  ===============  ===============  ==================
   typ_1p20V_27C    1.20 V  2.530 V             1.330 V          0.751 V          0.565
   slow_1p08V_m40C  1.08 V  2.590 V             1.510 V          0.839 V          0.556
   fast_1p32V_125C  1.32 V  2.391 V             1.071 V          0.622 V          0.579
   ===============  ======  ==================  ===============  ===============  ==================

5. Supply ramp
==============

The supply ramps from 0 to 1.32 V in 100 ns through 10 Ohm at the fast corner. TEST is held low
by its own pull-down, TPAD is open and RFPAD is tied to VSS through 50 Ohm. The ramp figures
are given in Table 5.1.

.. table:: Table 5.1. Supply ramp at fast_1p32V_125C

   ================================  =============  ==========
   Figure                            Extracted (N)  Limit
   ================================  =============  ==========
   Peak rail current                 43.08 uA       max 50 uA
   Rail current 1 us after the ramp  98.68 nA       max 200 nA
   ================================  =============  ==========

The bodies of R and RA lie over the VDD-tied n-well and charge from the ramp itself, so 1 us
later the current is already under the settled leakage of the hot part (leak_hot, 129.5 nA in
run N). The waveform at the fast corner is plotted in ``doc/ramp.png``.

.. figure:: ramp.png

   VDD and rail current during the 100 ns ramp at fast_1p32V_125C, extracted core
   (run Q, before the base capacitor).

6. Leakage
==========

6.1 Leakage by path
-------------------

The leakage bench feeds VDD through 1 kOhm with TEST low and TPAD at VSS, first with RFPAD at
VSS and then at VDD. Run D gives the total, the current through R, the anode current through RA
and the substrate current of the top string device. Run H splits the rest by block, from
zero-volt sources in the VDD pin of each block of the deck that run D wrote. The paths are
given in Table 6.1, where the columns at 125 C keep each corner's process and supply.

.. table:: Table 6.1. Leakage by path, extracted core

   =====================================  =============  ==============  ===========  ===========  ===
   Path                                   Typical, 27 C  Typical, 125 C  Slow, 125 C  Fast, 125 C  Run
   =====================================  =============  ==============  ===========  ===========  ===
   Through R, read by the tester          1323.0 pA      46.51 nA        28.29 nA     75.96 nA     D
   Anode, through RA                      0.0026 pA      5.70 nA         1.16 nA      15.98 nA     D
   Main array and resistor bodies         3.12 pA        22.77 nA        22.72 nA     22.82 nA     H
   n-well junction under R and RA         0.055 pA       7.59 nA         7.59 nA      7.59 nA      H
   RF diodes, RFPAD at VSS                0.080 pA       6.91 nA         6.91 nA      6.91 nA      H
   Test path, less the current through R  0.036 pA       0.037 nA        0.022 nA     0.070 nA     H
   Sum, RFPAD at VSS                      1326.3 pA      89.50 nA        66.68 nA     129.32 nA    H
   Total, worse RFPAD state               1326.8 pA      89.50 nA        66.68 nA     129.33 nA    D
   Top device into the substrate          0.0032 pA      0.54 nA         0.13 nA      1.94 nA      D
   WELL                                   1.180 V        0.644 V         0.657 V      0.639 V      D
   =====================================  =============  ==============  ===========  ===========  ===

The top device's substrate current is already part of the R and anode rows. The sum of run H
lies 0.04% under the total of run D at 27 C, within the resolution of the string's currents in
ngspice at that temperature. With RFPAD at VDD the total rises by under 0.01 nA. At
slow_1p08V_m40C the bench found no operating point and its transient start failed (run D).

At 27 C WELL sits 0.02 V below VDD and nearly all of the leakage flows through R and down the
string. At 125 C R cannot carry the chain's current, WELL sags to about 0.64 V and the top
device saturates, and RA holds its substrate current to 0.13 to 1.94 nA. The main array, the
n-well and the RF diodes take 37.3 nA at 125 C at every corner, none of which reaches the
tester.

6.2 Leakage against temperature
-------------------------------

The model of the string gives the leakage against temperature and R. Its curves are plotted
with the transistor points in ``doc/model_curves.png``. Its figures at 125 C are given in
Table 6.2, and its ratio to the transistor totals of Table 6.1 is the model_agreement row.
No transistor point exists at -40 C, for the reason given in Section 11.

.. table:: Table 6.2. Model at 125 C (model bench, run C)

   =========================  ===================  ===================  ===================
   Figure                     Typical              Slow                 Fast
   =========================  ===================  ===================  ===================
   Total leakage, model       89.60 nA             66.76 nA             129.43 nA
   Total leakage, extracted   89.65 nA             66.83 nA             129.47 nA
   Model's minimum-leakage R  53.4 MOhm            42.0 MOhm            69.3 MOhm
   =========================  ===================  ===================  ===================

.. figure:: model_curves.png

   Leakage against R and against temperature, model and transistors, at dfb2736 with the
   model's earlier fitted gmin shunt and grid search, not made again since.

7. Production test
==================

7.1 Test mode
-------------

With TEST high, P1 opens and P2 closes, so the current into R comes from TPAD instead of VDD.
The tester holds TPAD at VDD, WELL keeps the bias it has in normal operation, and the reading
equals the well-bias current (tester_reading). The anode current, the main array, the n-well
and the RF diodes draw from VDD and do not reach TPAD. The conditions of the insertion at
125 C are given in Table 7.1.

.. table:: Table 7.1. Test conditions

   ===========================  ===================================================
   Condition                    Value
   ===========================  ===================================================
   VDD                          1.32 V
   TEST                         VDD, sourcing up to 20 uA into Rpd (66 to 160 kOhm)
   TPAD                         forced to VDD through 100 Ohm or less
   Settling before the reading  20 us after TEST rises
   TPAD current with TEST low   0.014 to 0.051 nA (passgate_leak)
   ===========================  ===================================================

In test mode R carries TPAD - WELL, 0.42 to 0.68 V at 125 C (WELL in Table 6.1), so a TPAD
above VDD raises the current through R, and the reading with it, against the well-bias current
with TEST low. At 0.1 V above VDD tester_reading fails at 1.08 V and 125 C on a slow part. The
drains of P1 and P2 also conduct into their n-well on VDD once TPAD rises above it. The tester
must therefore force TPAD to VDD.

7.2 Reading and tester limit
----------------------------

The tester bench reads TPAD in TEST mode and compares it with the total leakage in normal
operation, then repeats both with the string devices 10 K hotter. Tracking is the move of the
reading over the move of the total between the two. The figures at the three corners, each at
its own supply, are given in Table 7.2.

.. table:: Table 7.2. Tester reading at 125 C (run D)

   ===============  ========  =========  ==================  ========
   Corner           Reading   Total      Reading over total  Tracking
   ===============  ========  =========  ==================  ========
   typ_1p20V_27C    46.52 nA  89.50 nA   0.520               0.520
   slow_1p08V_m40C  28.30 nA  66.68 nA   0.424               0.673
   fast_1p32V_125C  75.98 nA  129.32 nA  0.588               0.473
   ===============  ========  =========  ==================  ========

The reading over total rises with the supply, and the insertion is made at 1.32 V, where the
specification sets its 200 nA. The figures of each process corner at both ends of the supply
are given in Table 7.3.

.. table:: Table 7.3. Reading over total and tracking at 125 C against supply (run D)

   ==============  =============  =============  ================  ================
   Process         Ratio, 1.08 V  Ratio, 1.32 V  Tracking, 1.08 V  Tracking, 1.32 V
   ==============  =============  =============  ================  ================
   typical (tt)    0.494          0.530          0.631             0.479
   slow (ss, wcs)  0.424          0.478          0.673             0.493
   fast (ff, bcs)  0.571          0.588          0.621             0.473
   ==============  =============  =============  ================  ================

At 1.32 V the lowest ratio is 0.478, on a slow part. The tester limit for the specification's
200 nA is therefore 95.6 nA at 1.32 V and 125 C, the reading of a slow part whose total is
200 nA, and a part that reads more is rejected. Where extra string leakage lifts the total of
any of the three parts to 200 nA, the reading extrapolated along its tracking is 97.3 nA or
more, so the limit catches it. Extra leakage of the main array, the n-well or the RF diodes is
not seen by the tester.

The design aims for a reading of at least half of the total and a tracking of at least 0.5.
Both aims are missed, the ratio on a slow part (0.424 at 1.08 V, 0.478 at 1.32 V) and the
tracking at 1.32 V on every part (0.473 to 0.493).

8. RF pad
=========

RFPAD carries two of the kit's 2 kV ESD diode cells, diodevdd_2kv to VDD and diodevss_2kv to
VSS, whose cards model forward conduction. The pad measures 92.04 to 95.15 fF at half the
supply on the drawn block (rfpad_capacitance, run C), against 50.1 to 53.2 fF for the cells
alone (run S). The TopMetal straps sized for 1 A and their via stacks add about 42 fF, which
leaves 5% of margin at the fast corner, and the straps cannot narrow at that current. The pair leaks 6.91 nA
at 125 C at every corner (run H), 5.3% of the fast total, and 0.08 pA at 27 C. Almost all of it
flows from VDD to VSS in the substrate diode of each cell, and the pad pin itself carries 3.7 pA
at 125 C with RFPAD at VDD (run D).

A pulse of 1 A for 100 ns is forced into and drawn out of RFPAD, once on the unpowered chip,
where only the macro holds VDD, and once with VDD at the corner's supply behind 10 Ohm and
10 nH. The current passes through the macro's own clamp and the drawn rails, and every RF pad
row of Table 3.2 is met at every corner. On the positive pulse the pad rises 11.25 to 11.63 V
above VSS (run R), at the 11.3 V breakdown of the VSS diode, which takes at most 0.04% of the
charge. On a powered chip 0.074 to 0.128 of the charge leaves by the VDD pin, and VDD peaks 0.8
to 1.0 V higher than on an unpowered one, because the array's Miller trigger needs about the
same rise of the rail from the supply as from zero (Section 4.5).

A receiver on RFPAD sees the pad voltages in full, 9.2 to 9.3 V above VDD and 6.8 to 6.9 V
below VSS at 1 A. The series resistance of the 2 kV cells sets them, and the larger cells that
would lower them exceed the pad's capacitance and leakage shares. A thin-oxide gate on the pad
therefore needs secondary protection of its own, such as a series resistor and a local clamp to
the receiver's supply. In normal operation the RF swing must stay between VSS and VDD, or the
pad diodes conduct.

9. Layout
=========

9.1 Assembled macro
-------------------

The macro is one GDS cell, railclamp, placed by ``scripts/draw_railclamp.py`` from the three
drawn blocks and plotted in ``doc/layout.png`` by ``make layout-plot``. clamp_core sits at its
own origin. The test path is placed under the core's resistor block with its RTOP pin under
the core's, and a straight Metal3 strap joins the two. The RF diodes are mirrored and placed to
the right of the test path, so their VSS strap meets the VSS rail first. The VDD rail runs from
the foot of the core's VDD bus and the VSS rail along the bottom of the macro. Both rails are
TopMetal1 and TopMetal2 in parallel, 15 um wide, which carries the 1 A pulse at 0.013 A/um2.
The figures of this section come from ``make layout`` at commit f547606 (run A) unless named.
The macro is 367.2 by 235.0 um (86,271 um2), and its pins are given in Table 9.1, in um in the
frame of the railclamp cell.

.. table:: Table 9.1. Pins of the assembled macro (run A)

   =====  =========  =======  =======  ==========================================
   Pin    Layer      x        y        Place
   =====  =========  =======  =======  ==========================================
   VDD    TopMetal2  161.92   122.95   top edge, over the core's VDD bus
   VSS    TopMetal2  -12.85   -110.00  bottom edge, under the core's VSS bus
   TEST   Metal2     265.23   -110.00  bottom edge, from the test path
   TPAD   Metal2     272.11   -110.00  bottom edge, from the test path
   RFPAD  TopMetal2  326.60   -110.00  bottom edge, from the RF diodes
   =====  =========  =======  =======  ==========================================

The blocks are placed at the outlines of Table 9.2.

.. table:: Table 9.2. Block outlines (run A)

   ==========  =======  =======  =======  =======  ===========
   Block       x0       y0       x1       y1       Orientation
   ==========  =======  =======  =======  =======  ===========
   clamp_core  -20.35   -23.00   271.42   123.95   as drawn
   test_path   264.90   -59.70   300.12   -50.00   as drawn
   rf_diodes   306.12   -90.00   346.84   -50.00   mirrored
   ==========  =======  =======  =======  =======  ===========

The series rail resistance from each pin to the array is given in Table 9.3. The core part is
the mean drop over the 96 units with 1 A shared evenly, from the core's own pins, and the top
part runs from the macro's pin to the core's on TopMetal1 and TopMetal2 with the TopVia2 cuts
under the pin. Both are computed from the drawn widths, lengths and cut counts, because the
extraction holds capacitance only, and are written to ``cells/clamp_rails.spice``, which the
pulse benches place in series with the macro.

.. table:: Table 9.3. Rail resistance, pin to array (run A)

   ====  ==========  ==========  ==========
   Rail  Top level   Core        Total
   ====  ==========  ==========  ==========
   VDD   0.0064 Ohm  0.0369 Ohm  0.0433 Ohm
   VSS   0.0431 Ohm  0.0601 Ohm  0.1032 Ohm
   ====  ==========  ==========  ==========

signoff judges the assembly as a whole in ``signoff/railclamp_layout.toml`` (run N). Its LVS of
the assembled GDS matches the macro's schematic, and its pex matches the completed extraction of
the assembly with sizes, within 1%, the emitter count of every npn13G2 included. The ESD cells
and the npn13G2 emitter connections and counts of that extraction are added by
``railclamp/extraction.py`` from the drawing, since Magic extracts none of them. The n-well
junctions are not in the schematic or the extraction. They are written from the drawn wells
into ``cells/railclamp_wells.spice`` and placed beside the macro in every bench. The rows that
run N judges on the flat extraction of the assembly are given in Table 9.4.

.. table:: Table 9.4. Rows on the assembled extraction (run N)

   ===================  ================  ========  ========  ========  ==========  ======
   Row                  Bench             Typical   Slow      Fast      Limit       Status
   ===================  ================  ========  ========  ========  ==========  ======
   assembly_pulse_rail  assembly_pulse    2.407 V   2.494 V   2.280 V   max 4.0 V   met
   assembly_leak_hot    assembly_leakage                      129.5 nA  max 200 nA  met
   ===================  ================  ========  ========  ========  ==========  ======

Both agree with pulse_rail and leak_hot on the leaves' extractions (run N) to the digits shown.

9.2 Blocks
----------

The drawn figures of the three blocks are given in Table 9.5. The main array of 8 by 12 units
in a ring of dummy units fills the left of clamp_core, the R and RA block with its n-well lies
on the right, and the string and Ro sit in a band under the array. Every unit is reached
through one bus length and one row of equal stripes, and carries its own rsil emitter
ballast in a slot on its right.

.. table:: Table 9.5. Drawn blocks (run A)

   ======================================  =================================================
   Figure                                  Value
   ======================================  =================================================
   clamp_core outline                      291.8 by 146.9 um (42,876 um2)
   Emitter ballast                         one rsil a unit, 5.2 by 1.75 um, 4.08 Ohm at 27 C
   R and RA                                48 plus 48 interleaved rhigh legs at 1.0 um pitch
   n-well under R and RA                   98.0 by 101.81 um
   Spread of the units' rail drops at 1 A  29.1 mV
   Densest pulse current in the core       0.0133 A/um2 (TopMetal1 and TopMetal2 bus)
   test_path outline                       35.22 by 9.70 um
   n-well of the test path's three PMOS    9.7 by 5.6 um, tap row on VDD
   rf_diodes outline                       40.72 by 40.00 um
   Densest pulse current in rf_diodes      0.0192 A/um2 (TopMetal1 and TopMetal2 straps)
   ======================================  =================================================

.. figure:: layout.png

   The assembled macro as drawn (``make layout-plot``), with the blocks outlined.
   ``doc/clamp_core.png``, ``doc/test_path.png`` and ``doc/rf_diodes.png`` show the blocks
   alone.

10. Comparison with the kit's clamp
===================================

The kit's own rail clamp, sg13g2_IOPadVdd, is RC-triggered. An RC timer
(sg13g2_RCClampResistor) and an inverter (sg13g2_RCClampInverter) drive the gate of a wide
thick-oxide NMOS clamp (sg13g2_Clamp_N43N43D4R). It is run from the kit's library under the
conditions of the project's leakage bench, with VDD through 1 kOhm and a settled transient from
the operating point. The two clamps are compared in Table 10.1.

.. table:: Table 10.1. railclamp against sg13g2_IOPadVdd

   ================================  ============  ==============================
   Figure                            railclamp     sg13g2_IOPadVdd
   ================================  ============  ==============================
   Leakage, typical, 1.2 V, 27 C     1.327 nA (C)  0.018 nA (Q)
   Leakage, fast, 1.32 V, 125 C      129.3 nA (C)  34.91 nA (Q)
   Rail during 1 A, 100 ns, typical  2.300 V (C)   not simulated
   ================================  ============  ==============================

The kit's clamp leaks less than railclamp, 4 times less at 125 C and 70 times less at 27 C,
because its thick-oxide NMOS is held off by a gate at VSS, while railclamp's string and array
are bipolar junctions biased a few hundred millivolts forward. Its pad cell's iovdd feeds only
guard rings, which the library leaves as empty subcircuits, so it is tied to VDD. Its 1 A pulse
was not simulated. One trial at the fast corner advanced through the 10 ns edge in steps near
1e-17 s and had reached 0.229 ns after 68 minutes of one core, and a step floor of 1e-15 s did
not end the stall, so no rail voltage of the kit's clamp is given and the comparison of pulse
figures is open.

11. Not run or out of reach
===========================

The cases below are not measured or not met.

- Leakage at -40 C is not measured, since the leakage bench finds no operating point there and
  its transient start does not settle. Every reading lies under 0.52 nA (run X). Pending as
  crossings_leakage_cold.
- At slow_1p08V_m40C the surge benches start only by ngspice's transient fallback, in a
  different state in each bench. Pending as surge_start_slow.
- The tester tracks the total at 0.473 to 0.493 at 1.32 V against an aim of 0.5, and no point
  of the design map reaches 0.5 (best 0.487). Pending as tester_tracking. The reading over total
  of a slow part, 0.424 to 0.478, also lies under the aim of 0.5.
- With 1 us edges the rail peaks at 4.65 V at the slow corner (run P), over 4.0 V. The
  specification's pulse has 10 ns edges and no row judges this case. The trigger map (run G,
  Section 4.4) shows it out of reach within the leakage and ramp rows. Listed as
  pulse_1us_edge_slow.
- The kit's clamp was not simulated on the 1 A pulse (Section 10).
- The model's minimum-leakage R lies at 42 to 69 MOhm with RA held at 15 MOhm (run C), so the
  stretch row r_at_model_minimum (0.8 to 1.2) is missed at 0.216 to 0.357. A larger R lowers
  the tester's share and tracking (design map, run M), so R stays at 15 MOhm. The model is
  judged at 125 C only. At 27 C it reads 15 to 25% under the transistors, and at 0 C and
  below no transistor point has settled.
- Every pulse figure extrapolates the npn13G2 card beyond 1.6 V, and at the fast corner beyond
  125 C (Section 2).
- The benches give the string's share of the base drive only. A Miller current computed from
  the VBIC capacitances came out negative on the rising edge, and the cause was not found. On
  the extraction the unit bench reads the string's share about 100 times lower than the
  schematic did, and the cause was not looked into.
- The via stacks of the array units are lumped into the rail resistance, since the extraction
  holds capacitance only.
- The DC trigger sweep (``make dc-trigger``) ends with an error at the slow corner, where no
  operating point converges, and its table was written from that run's output with --reuse.
