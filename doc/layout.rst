Layout
======

pa_core is drawn by one KLayout script, layout/pa_core.py, from the kit's PCells (library SG13_dev), placed one at a time and wired by hand. Each part is a cell of its own, so that it can be checked alone, and the top cell pa_core places them in the frame of the whole core. The pair and the bias are being redesigned, so pa_bias is not drawn yet and the pair is a first array of the present netlist, sized from constants at the head of its section of the script.

.. image:: layout.png
   :alt: pa_core as drawn, the GCT damper on the left, the pair array in the middle and the decoupler on the right

The picture is made by layout/plot.py from build/layout/pa_core.gds.

Building
--------

You build the layout with ``make layout``, which runs the script in KLayout with KLAYOUT_PATH set to the kit's klayout folder. It writes one GDS file for each cell into build/layout (pa_decap, pa_gct_damper, pa_clamp, pa_pair and pa_core), prints each cell's size and the damper loop estimates, and writes the estimates to build/layout/loop_inductance.json. ``make layout-plot`` redraws doc/layout.png from the built GDS. Nothing under build/ is committed.

What is drawn
-------------

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Cell
     - Size (um)
     - Contents
   * - pa_decap
     - 82.4 x 91.3
     - Four cap_cmim of 40 x 40 um from DCT to MID in a 2 x 2 array, their bottom plates abutted on Metal5 and their top plates bridged on TopMetal1, and rppd w=30u l=1.6u from MID to VSS across the entry edge.
   * - pa_gct_damper
     - 46.2 x 55.1
     - cap_cmim of 45 x 45 um from GCT to DMP and rppd w=4.3u l=1.6u from DMP to VSS, drawn in the same way. In the schematic it is still part of pa_bias (XCG, XRG).
   * - pa_clamp
     - 81.2 x 28.1
     - The netlist of pa_clamp as it is: 22 thin-oxide devices in an nMOS row and a pMOS row, one Metal3 track for each net in the channel between them, the two rppd under the VSS rail and the 20 x 20 um cap_cmim beside the rows.
   * - pa_pair
     - 249.4 x 50.6
     - The netlist of pa_pair as it is: 40 sg13_hv_nmos w=30u l=0.45u ng=5 a side in two rows of 42 slots, one dummy at each row end, and the 13 x 13 um drain tuning cap_cmim.
   * - pa_core
     - 414.9 x 122.4
     - The frame: the parts above, the port feeds, the VSS frame and the room for pa_bias.

Both dampers have the same plan. The centre tap enters on TopMetal1 at one edge, above a VSS strap of Metal1 to Metal5 that carries the VSS port of the entry. The rppd lies across that edge, between the strap and the capacitors, with its width along the edge. The current goes up into the top plates, comes back on the Metal5 bottom plates to the resistor head, and returns through the strap under the entry. No VSS metal lies under the bottom plates, because a plate there would bypass the resistor.

In pa_clamp every device has an x slot of its own, so the Metal2 risers of the two rows never share a column. Sources on a rail reach it in Metal1. The ports PD, GCT, EN and FC are Metal3 tracks that end at the left edge, and VDD and VSS are the Metal1 rails.

Floorplan
---------

The inputs enter on the left edge and the outputs leave on the right edge. Each pair of ports is mirrored about the pair's VSS strap, with its centre tap between the two: the GCT damper faces the GCT entry and the decoupler the DCT entry, both at the edge.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Port
     - Layer
     - Place
   * - GP, GN
     - TopMetal1
     - Left edge, 26.1 to 30.1 um above and below the strap, past the GCT damper
   * - GCT
     - TopMetal1
     - Left edge, at the strap, on the damper's feed
   * - DP, DN
     - TopMetal1
     - Right edge, 44.2 to 48.2 um above and below the strap, past the decoupler
   * - DCT
     - TopMetal1
     - Right edge, at the strap, on the decoupler's feed
   * - VSS
     - Metal5
     - Left edge, on the VSS frame
   * - PD
     - Metal3
     - Left end of the clamp's PD track
   * - VDD
     - Metal1
     - Left end of the clamp's VDD rail
   * - IBIAS
     - Metal3
     - A stub on the bottom edge at the room kept for pa_bias

The pair is two rows, U above the strap and L below it, each a mirror image of the other. Along each row the units alternate between the sides, and a slot that is P in row U is N in row L, so the P side's devices, tracks and feeds are the mirror image of the N side's. The sources of both rows go down in Metal1 to the shared strap (Metal1 to Metal5, 2.4 um wide, with a substrate tie). Each row has two drain tracks on Metal3 to Metal5 beside its gate bars and two gate tracks on TopMetal1 outside them. In row U the P side takes the inner drain track and the outer gate track, and in row L the N side does. Each device's drains rise on Metal2 from vias at the far ends of its strips, and its gate leaves on one Metal2 riser beside the device, so no drain metal runs along its own gate. Near the middle of the row a TopMetal2 vertical joins each net's two tracks and its feed, so every track is fed from its centre. The gate feeds come in on TopMetal1 from the left and the drain feeds leave on TopMetal1 to the right.

A VSS frame of Metal1 to Metal5, 3 um wide, joins the pair's strap at both ends to the VSS straps of the two entries, passing outside the feeds. pa_clamp sits under the left part of the frame, its VSS rail tied to the frame and its GCT track fed from the GCT entry on TopMetal2. The room from x = 100 to 285 um under the pair is kept for pa_bias.

Damper loop inductance
----------------------

Each damper's loop runs from its centre-tap entry through the capacitors and the rppd and back through the VSS strap to the VSS port beside the entry, where it is closed. layout/loop_inductance.py sums the partial inductances of the loop's straight bars (Ruehli's partial-inductance loop sum): L = sum over i, j of s_i s_j M_ij, where s is the direction of each bar along its axis and bars at right angles couple nothing. Two parallel filaments over the extents (a1, a2) and (b1, b2) of a common axis, d apart, have Grover's partial mutual inductance

   M = mu0 / (4 pi) [G(b2 - a1) - G(b2 - a2) - G(b1 - a1) + G(b1 - a2)],  G(v) = v asinh(v / d) - sqrt(v^2 + d^2).

A bar's own cross-section enters through its geometric mean distance, 0.2235 (w + t), and bars are split into strips of 0.5 um or less that carry equal shares of the current. That is the low-frequency current distribution, and crowding towards the return at high frequency only lowers the figure. The capacitor plates are entered as a top-plate bar and a bottom-plate bar over one third of the array's depth, which stores the same energy as a current that falls linearly to zero across the plate, and the heights come from the kit's typical ITF stack. The bars are built from the same coordinates that the script draws.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Loop
     - Estimate
     - Largest terms
   * - pa_decap, DCT to VSS
     - 3.0 pH
     - TopMetal1 feed (11.4 pH partial self) against the Metal5 bottom plates (8.7 pH) 2.1 um below it
   * - GCT damper, GCT to VSS
     - 8.2 pH
     - TopMetal1 feed (10.1 pH) against the Metal5 bottom plate (9.1 pH), with the 4.3 um wide resistor

Both are under the 50 pH budget. The figures are from ``make layout`` on this revision. They stop at the entry, so the feeds from the entries to the pair, where the drain feeds run 3 um beside the VSS frame, are not part of them. tests/test_loop_inductance.py checks the sum against Grover's square loop, the parallel-plate limit and a long bar, and checks that an open loop or a bar off the axes fails.

Checks
------

Every part was checked by the sign-off with a configuration of kind analog that lists it as a cell (the kit's KLayout deck on one thread, then Magic and netgen), with ``signoff run CONFIG --only drc,lvs`` on 2026-12-22 on this revision. The GCT damper is checked against a one-off schematic that holds only XCG and XRG of pa_bias, with ports GCT and VSS. A cell entry reads, for example:

.. code-block:: toml

   [[cell]]
   name = "pa_decap"
   layout = "build/layout/pa_decap.gds"
   schematic = "cells/pa_decap.spice"

.. list-table::
   :header-rows: 1
   :widths: 18 22 28 32

   * - Cell
     - DRC
     - LVS
     - Not run
   * - pa_decap
     - no violation
     - 5 devices and 2 ports match
     - density, antenna
   * - pa_gct_damper
     - no violation
     - 2 devices and 2 ports match
     - density, antenna
   * - pa_clamp
     - no violation
     - 25 devices and 6 ports match
     - density, antenna
   * - pa_pair
     - no violation
     - 3 devices and 5 ports match
     - density, antenna
   * - pa_core
     - no violation
     - not run
     - LVS waits for pa_bias; density, antenna

The sign-off runs no density rules on a cell without density = true and no antenna rules. Nothing is extracted into the benches yet, so every row is still judged on the schematic.

Extracted pair
--------------

``signoff extract`` on pa_pair alone (2026-12-22, this revision) gives these wiring capacitances, beside the estimates that the pa_core schematic still carries.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Between
     - Extracted (fF)
     - Schematic estimate (fF)
   * - GP, GN and VSS
     - 219, 220
     - 25 each
   * - DP, DN and VSS
     - 149, 151
     - 40 each
   * - DP and DN
     - 143
     - none
   * - Gate and drain of one side (GP-DP, GN-DN)
     - 67.6, 67.7
     - none
   * - Gate and drain of opposite sides (GP-DN, GN-DP)
     - 49.8, 51.1
     - none
   * - GP and GN
     - 64
     - none

The same-side gate-drain term exceeds the cross term by about 17 fF a side, which adds to the Cgd that the neutralisation must cancel. The first draft of the array, with drain metal along the fingers and a gate riser at every source column, read 169 fF same-side against 47 fF cross in the same extraction.

Magic extracts every finger of a multi-finger device as a device of its own. The pair extracts as 420 sg13_hv_nmos of w=6u (400 units and 20 dummy fingers) where the schematic has 80 instances of ng=5, so the kit's fixed gate resistance is divided by 200 a side in the extracted netlist and by 40 on the schematic, and the extracted core will hold far more than the 150 transistors that the budget allows.

Not drawn yet
-------------

- pa_bias and its replica fingers in the pair array, the connections of EN, FC, IBIAS and VDD between pa_clamp and pa_bias, and so LVS of pa_core.
- The neutralising elements of the pair, which will cross between the sides beside the gate they feed.
- The pa_core configuration of kind analog with its row, and the extracted core in the models configuration.
