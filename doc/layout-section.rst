.. ==============================================================================
.. layout-section.rst : assembled macro layout for the datasheet
.. ==============================================================================

Assembled layout
----------------

The macro is one GDS cell, railclamp, written by ``scripts/draw_railclamp.py`` from the
three drawn blocks (``make layout``, run A below). clamp_core sits at its own origin. The test
path is placed under it with its RTOP pin directly below the core's, and the two are joined
by a straight Metal3 strap. The RF diodes are mirrored and placed to the right of the test
path, so their VSS strap meets the VSS rail first and RFPAD leaves downwards past the rail's
end. The VDD rail runs under the core from the foot of the core's VDD bus, and the VSS rail
runs along the bottom of the macro from the foot of the core's VSS bus. Both rails are
TopMetal1 and TopMetal2 in parallel, 15 um wide, so the 1 A pulse runs at 0.013 A/um2 against
the 0.02 A/um2 pulse density that the core is drawn to. The macro is 337.6 by 235.0 um
(79,314 um2). The coordinates below are in um, in the frame of the railclamp cell.

.. table:: Table 8.1. Pins of the assembled macro (run A)

   =====  =========  =======  =======  ==========================================
   pin    layer      x        y        place
   =====  =========  =======  =======  ==========================================
   VDD    TopMetal2  131.05   122.95   top edge, over the core's VDD bus
   VSS    TopMetal2  -12.85   -110.00  bottom edge, under the core's VSS bus
   TEST   Metal2     234.36   -110.00  bottom edge, from the test path
   TPAD   Metal2     241.24   -110.00  bottom edge, from the test path
   RFPAD  TopMetal2  295.73   -110.00  bottom edge, from the RF diodes
   =====  =========  =======  =======  ==========================================

The blocks are placed as listed below, each by its outline.

.. table:: Table 8.2. Block outlines (run A)

   ==========  =======  =======  =======  =======  ===========
   block       x0       y0       x1       y1       orientation
   ==========  =======  =======  =======  =======  ===========
   clamp_core  -21.61   -23.00   240.55   123.95   as drawn
   test_path   234.03   -59.70   269.25   -50.00   as drawn
   rf_diodes   275.25   -90.00   315.97   -50.00   mirrored
   ==========  =======  =======  =======  =======  ===========

The series rail resistance from each pin to the array is given below. The core part is the
mean drop over the 96 units with 1 A shared evenly, from the core's own pins. The top-level
part runs from the macro's pin to the core's pin on TopMetal1 and TopMetal2, fed on
TopMetal2, with the TopVia2 cuts under the pin (VDD 10.0 um of a 15 um run with 28 cuts, VSS
88.5 um with 49 cuts). Both parts are computed from the drawn widths, lengths and cut counts
and written to ``cells/clamp_rails.spice``, which the pulse benches place in series with the
macro.

.. table:: Table 8.3. Rail resistance, pin to array (run A)

   ====  ==========  ==========  ==========
   rail  top level   core        total
   ====  ==========  ==========  ==========
   VDD   0.0064 Ohm  0.0346 Ohm  0.0410 Ohm
   VSS   0.0431 Ohm  0.0480 Ohm  0.0911 Ohm
   ====  ==========  ==========  ==========

The assembled GDS passes the kit's KLayout DRC, and signoff gives its area as 79,314 um2 against the
row's 90,000 um2 (``signoff run signoff/railclamp_layout.toml``,
run B). The project's own rule count (``python3 -m railclamp.rules build/layout/railclamp.gds
--cell railclamp``, run C) finds no LU.b fault and no wide-line fault, and one n-well without a
VDD tap, which lies in rf_diodes and is also found in that block alone. LVS and extraction of
the assembly are not judged by signoff, because it cannot read the n-well junction (ddnwpsub) of
the macro's schematic. They stand in the pending list, and the blocks are matched in their own
configurations.

In place of LVS the project's own check (``make assembly-check``, run D) compares the flattened
schematic with the completed extraction of the assembly as a graph of devices and nets. Sizes
are not compared, because each block's sizes are matched in its own configuration. It leaves out
913 parasitic capacitors and the 44 dummy array units, whose terminals are all on VSS, and
finds the two netlists alike: 209 devices on 109 nets. The device counts are given below.

.. table:: Table 8.4. Devices of the assembly, schematic against completed extraction (run D)

   ============  =========  =========
   model         schematic  extracted
   ============  =========  =========
   npn13g2       102        102
   rhigh         97         97
   rppd          2          2
   sg13_hv_pmos  3          3
   sg13_hv_nmos  1          1
   diodevdd_2kv  1          1
   diodevss_2kv  1          1
   ddnwpsub      2          2
   ============  =========  =========

The ESD cells and both n-well junctions of the extraction are placed by ``railclamp.extraction``
from the drawing, since Magic extracts neither, and the same script joins each npn13G2 emitter
to the metal over it, which the kit's Magic technology leaves open.

.. table:: Table 8.5. Runs of this section

   ===  =====================================================================  =========
   run  command                                                                source
   ===  =====================================================================  =========
   A    ``make layout`` (scripts/draw_railclamp.py)                            drawn GDS
   B    ``signoff run signoff/railclamp_layout.toml``                          drawn GDS
   C    ``python3 -m railclamp.rules build/layout/railclamp.gds --cell ...``   drawn GDS
   D    ``make layout extracted assembly-check``                               extracted
   ===  =====================================================================  =========
