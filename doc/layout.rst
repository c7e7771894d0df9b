Layout
======

pa_core is drawn by one KLayout script, layout/pa_core.py, from the kit's PCells (library SG13_dev), placed one at a time and wired by hand. Each part is a cell of its own, so that it can be checked alone, and the top cell pa_core places them in the frame of the whole core. The pair array is drawn for the present pa_pair netlist, with the active devices and the neutralising devices in one array, and the two fingers of the replica XMR of pa_bias at its middle, so that the bias mirror sees the pair's own gradient. pa_bias is drawn as the rest of its netlist stands, without the GCT damper (XCG, XRG), which is its own cell at the GCT entry.

.. image:: layout.png
   :alt: pa_core as drawn, the GCT damper on the left, the pair array in the middle and the decoupler on the right

The picture is made by layout/plot.py from build/layout/pa_core.gds.

Building
--------

You build the layout with ``make layout``, which runs the script in KLayout with KLAYOUT_PATH set to the kit's klayout folder. It writes one GDS file for each cell into build/layout (pa_decap, pa_gct_damper, pa_clamp, pa_bias, pa_pair and pa_core), prints each cell's size and the damper loop estimates, and writes the estimates to build/layout/loop_inductance.json. ``make layout-plot`` redraws doc/layout.png from the built GDS. Nothing under build/ is committed.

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
     - 46.2 x 55.5
     - cap_cmim of 45 x 45 um from GCT to DMP and rppd w=3.5u l=2u from DMP to VSS, drawn in the same way. In the schematic it is still part of pa_bias (XCG, XRG).
   * - pa_clamp
     - 78.3 x 28.1
     - The 22 thin-oxide devices of pa_clamp in an nMOS row and a pMOS row, placed as a floor plan from the GCT clamp at the left edge to the FC driver at the right end, with each Schmitt stack drawn as one two-finger device. The two rppd lie under the VSS rail past the rows and the 20 x 20 um cap_cmim beside them.
   * - pa_bias
     - 211.9 x 52.8
     - pa_bias without XCG, XRG and the replica XMR: the isolation rppd XRI, the rhigh and the other two rppd under the VSS rail at the left end, the bypass switch and its dummy beside them, the thin-oxide logic, and the three mirrors as matched groups with dummies, each PMOS group stacked over its nMOS group. The 37 x 37 um cap_cmim is at the right end.
   * - pa_pair
     - 180.9 x 80.0
     - The netlist of pa_pair as it is: 45 active and 21 neutralising sg13_hv_nmos w=30u l=0.45u ng=5 a side in six rows of 22 unit slots, a two-finger dummy at each row end, and the two 17.4 x 17.4 um drain cap_cmim at the drain exits. The replica XMR of pa_bias sits across the centre strap in the middle of the array, a ptap ring surrounds the array and outer VSS bars run past both row 3s.
   * - pa_core
     - 358.7 x 187.2
     - The frame: the parts above, the port feeds, the VSS frame, the joins between pa_clamp and pa_bias, and the VB and IBIAS lines from the replica to pa_bias.

Both dampers have the same plan. The centre tap enters on TopMetal1 at one edge, above a VSS strap of Metal1 to Metal5 that carries the VSS port of the entry. The rppd lies across that edge, between the strap and the capacitors, with its width along the edge. The current goes up into the top plates, comes back on the Metal5 bottom plates to the resistor head, and returns through the strap under the entry. No VSS metal lies under the bottom plates, because a plate there would bypass the resistor.

pa_clamp and pa_bias are logic cells of two rows: nMOS over the VSS rail at the bottom, pMOS under the VDD rail at the top, and a channel of 0.3 um Metal3 tracks between them at a 0.6 um pitch. Each device's gate is contacted one column left of its first strip, strips on the row's rail reach it in Metal1, and the other strips and the gate rise on Metal2 to their net's track. The ports are Metal3 tracks that end at the left edge (PD, GCT, EN and FC in pa_clamp, GCT, EN, FC and IBIAS in pa_bias), and VDD and VSS are the Metal1 rails. The order of the devices along the rows and of the tracks across the channel is set by hand in layout/pa_core.py.

In pa_clamp the GCT clamp XMN4 sits at the left edge, so GCT reaches it in a few um. The PD buffer and the EN driver follow, then the one-shot's driver XMP12 and XMN12 with the reset XMN5, the Schmitt trigger and the FC driver at the right end next to its degeneration resistor XR10. The two series stacks of the Schmitt trigger (XMP6 with XMP7, XMN6 with XMN7) are each one two-finger device whose middle strip is the inner node A or B, so the trigger takes six slots.

pa_bias is laid out from the GCT entry at its left edge:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Drawn
   * - Resistors
     - XRI (GCT to GB), the rhigh XRH (RHA to GB), XRM and XRP in four rows under the VSS rail at the left end, each head rising to its track in a column of its own. GCT ends at XRI's head about 3 um from the edge.
   * - Bypass
     - XBP and its half-size dummy XBD side by side next to the resistors, so that GB runs about 20 um from the resistor heads to the two devices.
   * - Logic
     - XIE, XIF, XID, XCV, XSE and XPE in slots of their own.
   * - Servo column
     - The mirror XPA and XPB in 5 um fingers, pattern D B B A B B D, over the sense device XMS and the VB load XRL in the replica's 6 um finger, pattern D S R S S R S D. Both groups are common-centroid.
   * - Switches
     - XPH, XRS, XMC and XPU in slots of their own.
   * - Fast column
     - The mirror XP1 and XP2 in 10 um fingers, six XP2, one XP1, eight XP2, one XP1 and six XP2 between dummies, over XMF and XMM in the replica's finger, 40 XMF, eight XMM and 40 XMF between dummies. XMM carries the VB-referenced current as the replica does, so it shares XMF's orientation, finger and centroid.
   * - XCD
     - The 2 pF cap_cmim at the right end, its bottom plate tied to the VSS rail on Metal1 to Metal5 and its top plate brought down to the IBIAS track on a stack past its right edge.

A run of one member's fingers in a group is one device with shared diffusion, and D is a dummy finger of the group's unit with every terminal on the row's rail, which LVS drops. The groups of one column share their x range, so a riser of the upper group can meet a riser of the lower one in the channel. The script stops when risers of two nets would touch, and bridges two risers of one net that land on its track side by side. The shift of each PMOS group over its nMOS group (3.3 and 8.0 um) was picked with that check. The fast mirror sits over the left half of XMF, clear of XMM's NP risers in the middle. Each run of thick-oxide devices keeps 1.2 um more at its ends than the thin-oxide slots and is covered by one ThickGateOx box.

The tracks are ordered so that in a column every net of the lower group alone (IBIAS, SS, NS and VB in the fast column) has its track below the nets of the upper group. VB's neighbours are FCD and RHA, both driven or held during operation, and IBIAS is kept away from VB. GB runs near the top of the channel, away from GCT at the bottom. VB and IBIAS come in from the replica on two Metal4 drops from the cell's top edge, each ending on a Via3 on its own track. IBIAS drops under the pair's middle, and VB 2 um past the clamp's right edge. Every track is 0.3 um of Metal3, GCT and VF too, although they carry the 2 mA of the fast charge while FC is high. Current density is not checked.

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
     - TopMetal1 and TopMetal2
     - Left edge, 29.1 to 35.1 um above and below the strap, past the GCT damper
   * - GCT
     - TopMetal1
     - Left edge, at the strap, on the damper's feed
   * - DP, DN
     - TopMetal1 and TopMetal2
     - Right edge, 44.2 to 50.2 um above and below the strap, past the decoupler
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
     - Left end of the IBIAS track of pa_bias

The gate feeds run on TopMetal1 and TopMetal2 together, 6 um wide, round the GCT damper and into the pair 1 to 4 um above and below the strap. The drain exits leave the pair on TopMetal2 12 to 14 um from the strap and rise to the drain ports on the same stacked feed.

A VSS frame of Metal1 to Metal5, 3 um wide, joins the pair's VSS bar at its left end and its cap post at its right end to the VSS straps of the two entries, passing outside the feeds. The left post of the frame and the upper stub from it to the VSS port also take TopMetal1 and TopMetal2 (TopMetal2 only from 2 um past the gate feeds that cross the post), and the port is labelled on Metal5 and TopMetal2, because the whole supply current returns this way. pa_clamp sits under the left part of the frame and pa_bias under pa_clamp, their left edges in line, so that EN, FC and VDD are joined by three Metal2 columns in the 1 um between the frame and the two cells. Their VSS rails are tied to the frame on Metal1. pa_bias is wider than the room under the pair, so it is placed below the pair and the clamp, and the core grows downwards to 187.2 um.

VB and IBIAS leave the pair at its bottom edge, in the middle of the array, and cross the empty space under the pair to pa_bias. 12 um below the pair both change to Metal4. IBIAS then drops straight to its track, and VB jogs left to its drop past the clamp. The jog is kept 12 um below the pair because, just under its edge, it would run 50 um along the pair's bottom DP track.

GCT reaches both cells from the entry down the frame on TopMetal2 and drops to each cell's GCT track on a stack at its left edge. The GN feed crosses that path on both top metals and the frame takes Metal1 to Metal5 at the edge, so GCT passes under the feed on a Metal5 column beside the frame. It changes layer in 6 um gaps above and below the feed, which keep the 2 um TopMetal2 spacing to it, and the GP side keeps the same gaps so that the feeds stay mirrored.

The pair array
--------------

The array has two halves, mirror images about the centre VSS strap at y = 0, and the lower half is the upper half with the two sides exchanged. A unit drawn for side A is a P device in the upper half and an N device in the lower half, so each x slot holds a P unit in one half and an N unit in the other, both sides have the same centroid in x and in y, and every route of the P side is the mirror image of the N side's. The exceptions are the x positions of the collectors, which sit side by side, and of the row 1 gate crossings described below.

Each half has three rows of 22 unit slots, every unit an sg13_hv_nmos w=30u l=0.45u ng=5 with its fingers along y, and a two-finger dummy at each row end. The middle two slots of every row carry the gate collectors and two VSS risers, and the replica sits across the centre strap between them, as described below. The units of each row follow a four-slot pattern, mirrored about the middle, where M is an active device and N a neutraliser, and the letter is the side of its gate:

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Row
     - Pattern
     - Faces
   * - 1
     - MA NB MB NA
     - the centre strap with its gates, row 2 with its drains
   * - 2
     - MA MA MB MB
     - row 1 with its drains, row 3 with its gates
   * - 3
     - MA NA MB NB
     - row 2 with its gates, the outer edge with its drains

The active devices of the two sides alternate along every row. A neutraliser NB has its gate on side B and its source and drain on side A's drain, and it sits next to an active device of side B, either in its own row or across the gate channel, where it shares that device's gate connection. The last slot of row 3 holds a neutraliser in place of an active device, which gives 45 active devices and 21 neutralisers a half, and so XM1, XM2, XN1 and XN2 of the netlist in full over the two halves. Where two rows face each other, the units of one slot have the same drain (rows 1 and 2) or the same gate (rows 2 and 3), so one Metal2 link or one Metal5 link serves both. Every active device turns its source strip towards a neighbour of the other drain, so no two strips of DP and DN face each other.

Every finger is contacted at its gate end, and the contacts are strapped on Metal2 to Metal4 across the unit and lifted on Metal5 to the gate track. The sources run down in Metal1 past the gate contacts to the VSS strap of their gate channel, which has a substrate tie under it. Row 3's source strips also continue past the drain end to the outer VSS bar, so that its sources have two returns. The drains are lifted at the drain end of their strips to a TopMetal1 pad under the drain track. The tracks run the length of the rows:

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 36

   * - Track
     - Layer
     - y (um), upper half
     - Serves
   * - GA of row 1
     - TopMetal1
     - 2 to 4
     - gates of row 1 in both halves; in the upper half it is GP and carries the GP feed on TopMetal2 (1 to 4 um)
   * - DB, DA
     - TopMetal2
     - 6 to 8, 12 to 14
     - drains of rows 1 and 2
   * - GA, GB
     - TopMetal1
     - 16 to 18, 22 to 24
     - gates of rows 2 and 3
   * - DA, DB
     - TopMetal2
     - 26 to 28, 36 to 38
     - drains of row 3

Row 1's gates all go to the two tracks next to the centre strap, one in each half, so a row 1 unit with its gate on side B crosses the strap to the other half's track. The two halves cross in different parts of the slot, 1.25 um apart. Gate and drain tracks are on different top metals and lie apart in y, so no gate track lies over a drain track. Two tracks of one kind in one channel are 4 um apart, and the outer drain tracks of row 3 are 8 um apart, beyond the reach of the extraction's sideways coupling.

Two TopMetal1 gate collectors, 2.6 um wide, run the height of the array in the middle slots, GP to the left of GN, and join every gate track of their net, so each gate track is fed from its centre. Where a collector passes a gate track of the other net, that track is cut and bridged on TopMetal2. The GP and GN feeds come in on TopMetal2 over the two row 1 tracks and end just past the collectors. The drain tracks run to two TopMetal1 drain collectors, 4 um wide and 6 um apart, beyond the right end of the array, each track joined to its collector by two TopVia2, and the DP and DN exits continue two of the tracks over the drain cap_cmim, which sit 8.5 um further right with a VSS post beside them. VSS end bars of Metal1 to Metal5 join the straps and the outer bars at both ends of the array. The supply paths are described under Supply paths and current density.

The replica
-----------

The replica XMR of pa_bias (w=12u l=0.45u ng=2 in its netlist) is drawn as the two inner fingers of one four-finger sg13_hv_nmos diffusion of the pair's own 6 um fingers, with the pair's strip pitch of 0.83 um. The outer two fingers are dummies, their gates and strips on VSS. The diffusion is centred on the centre strap in the room between the gate collectors, so it maps onto itself in the mirror between the halves and its centroid is the pair's in x and y. A two-finger dummy sits 0.55 um from each side of it, as the units sit from each other. LVS merges the two fingers into XMR and drops the shorted dummies, so cells/pa_bias.spice is unchanged.

The strips are, from left to right, VSS, VSS, IBIAS, VSS and VSS. Each XMR finger therefore has a shared source strip on one side and the shared IBIAS strip on the other, as an inner finger of a unit has, so Magic extracts the same junction areas for both. The kit's stress terms (length of diffusion, well proximity) are zero in its models, so this drawing, rather than the simulation, is what makes XMR a replica in silicon. No pair finger lies on the strap, so the neighbours across the source strips are dummy fingers.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Net
     - Layer
     - Route
   * - VSS
     - Metal1
     - The source strips cross the centre strap, whose Metal1 is cut 0.25 um clear of the IBIAS strip on each side.
   * - VB
     - Metal2
     - Every gate is contacted at both ends. Each end's two contacts are joined by a Metal2 bar, and two Metal2 lines over the inner source strips join the two bars. VB leaves the lower bar downwards.
   * - IBIAS
     - Metal3
     - The drain strip is lifted on Via1 and Via2 along its length to a Metal3 line, which leaves downwards.

VB and IBIAS leave the lower half between the two gate collectors, about 0.13 and 0.7 um clear of them. An exit 0.115 um from IBIAS once merged VB into IBIAS in Magic's extraction, although KLayout saw the two apart, so the two lines keep 0.25 um.

The drain and source junctions of each finger, from ``signoff extract signoff/pa_core.toml pa_core`` before (commit 5a34eef) and after the redrawing, are given below. The pair's inner fingers are its active fingers whose strips are both shared, 270 of its 450 active fingers.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Fingers
     - ad (um2)
     - as (um2)
     - pd (um)
     - ps (um)
   * - XMR, one-finger devices (5a34eef)
     - 2.04
     - 2.04
     - 12.68
     - 12.68
   * - XMR, inner fingers (this revision)
     - 1.14
     - 1.14
     - 6.38
     - 6.38
   * - Pair, inner fingers
     - 1.14
     - 1.14
     - 6.38
     - 6.38

tests/test_replica_junction.py checks this on the extracted netlist, and extracts the core itself when the netlist is missing or older than the layout script or the cells. It allows 1%, because Magic prints three digits, where an end strip reads 79% more area than a shared one.

pair_ratio from ``signoff run signoff/pa_core.toml`` moved from 126.82 to 126.13 at tt, from 121.90 to 121.02 at ss_hot and from 132.4 to 131.87 at ff_cold (commit 94c3a0b against 5a34eef), well inside its 90 to 140.

The spread of the ratio under mismatch is read by ``make ratio-mismatch``. It runs the core bench of signoff/pa_core.toml at tt with 30 fixed-seed mismatch samples, through crossings/pa_core-mismatch.toml, whose row bounds one sigma over the mean at 6%, and writes the table below. The extracted core is merged finger by finger (see Simulating the extracted core), so XMR draws its offset as one two-finger instance and each side of the pair as its merged groups.

.. begin ratio-mismatch (written by make ratio-mismatch, edits here are lost)

These figures are from ``make ratio-mismatch`` on commit 004fbc814f, run on 2026-12-23. It took 2.1 minutes of wall-clock time with two simulations at a time.

.. list-table::
   :header-rows: 1
   :widths: 8 9 9 8 9 9 9 7 7

   * - Corner
     - Nominal
     - Mean
     - Sigma
     - Sigma/mean
     - Least
     - Greatest
     - Bound
     - Status
   * - tt
     - 126.19
     - 124.86
     - 5.2552
     - 4.21%
     - 114.87
     - 133.67
     - 6%
     - met

The samples, by number: 1 119.2, 2 133.67, 3 119.68, 4 131.16, 5 117.19, 6 114.87, 7 126.6, 8 128.26, 9 122.54, 10 123.53, 11 131.25, 12 120.39, 13 129.31, 14 121.57, 15 115.86, 16 121.12, 17 129.37, 18 124.6, 19 130.31, 20 128.72, 21 131.82, 22 122.95, 23 121.57, 24 130.34, 25 120.65, 26 126.18, 27 120.84, 28 127.84, 29 122.53, 30 131.96.

Every sample gave its figure.

.. end ratio-mismatch

Substrate ring
--------------

A ptap ring, 1 um of Activ under Metal1 with a contact row, surrounds the pair array on VSS. Its sides run 0.6 um outside the end bars, and its top and bottom lie inside the outer VSS bars. The VSS joins at both ends of the array cross it, and these join it to the frame (the left join) and to the cap post, and so to the right post of the frame. The straps' own ties under the centre strap and the G2 straps stay as they were. The centre strap's tie is cut for the replica and its dummies, 1 um clear of them.

Supply paths and current density
--------------------------------

The supply current enters the core at DP and DN, from the output transformer's centre tap, and returns at the VSS port. The VDD port carries only the bias and clamp currents, and DCT carries none. Each drain's current runs from its port feed along the exit track to its collector, out along four drain tracks and down a stack at every unit to its drain strips. The VSS side is a mesh. Row 1's sources feed the centre strap, and rows 2 and 3 feed the G2 strap of their half, which row 3's source strips also join to the outer VSS bar past the row. Two risers in the room join the centre strap, the G2 straps and the outer bars, and the end bars join them all at both ends of the array. There is no VSS path from the right end to the port other than through the array, so the whole current leaves by the left join and the left post of the frame.

``make layout`` computes the table from the geometry that it draws. The widths come from the drawing constants, and the via counts from the cut arrays that the script places. The drain side is a tree, so each path's share is counted from the active units behind it. The VSS mesh is solved as a resistor network in which each active unit injects one 90th of the supply current at its own slot, and each path's worst bar is shown. A stack of metals shares its current in proportion to each layer's conductance, with the typical sheet resistances of the kit's Magic extraction rules (Metal1 110, Metal2 to Metal5 88, TopMetal1 18 and TopMetal2 11 mohm a square), and it holds when every layer is within its own limit. Where the post of the frame passes under the gate feeds it has no TopMetal2, and half the supply current is taken to pass there, because the join feeds the post evenly over its height.

The limits are those of the SG13G2 Process Specification, Rev. 1.2, section 2.15 (Maximum Current Densities, 11 years at 105 C): Metal1 1 mA/um (0.36 mA for widths of 0.16 to 0.36 um), Metal2 to Metal5 2 mA/um (0.6 mA for 0.2 to 0.3 um), TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2.

The three currents are the quiescent point (6.2 mA each side, 12.5 mA from the supply), Psat at ff_cold and the worst VSWR 2 phase. Psat's current is the supply power of the sweep's top level, 57.16 mW at 7 dBm in, over 1.32 V, which is 43.3 mA (``signoff sim signoff/divotpa.toml sweep --corner ff_cold -j 2``, its post log, on commit 5a34eef). The VSWR 2 current, 54 mA at ff_cold, is from a review run and was not repeated here.

Before this revision the straps were 1.6 um of Metal1 alone (1.6 mA), and the G2 strap of a half took 33 units, 4.6 mA at the quiescent point, to its ends. The left join was 1.6 um of Metal1 to Metal3, about 5.6 mA, the frame's post 3 um of Metal1 to Metal5, about 18 mA, and each drain collector met its exit track on one TopVia2, 13.0 mA at Psat against 10 mA. Every path now holds at all three currents. Its widening was:

- both straps doubled on Metal2 to Metal4, the full 1.48 um in the first three slots from the left end bar and 1.0 um (centre) and 0.8 um (G2) beyond them,
- outer VSS bars of Metal1 to Metal3, 11.4 um wide, past both row 3s, with row 3's source strips run on to them,
- two Metal1 to Metal4 risers, 2.1 um wide, in the room beside the replica, from the centre strap to the outer bars,
- end bars and the left join of Metal1 to Metal5 over the full 80 um height, and the right join of Metal1 to Metal5 over 6.8 um,
- drain collectors 4 um wide, with two TopVia2 a track,
- TopMetal1 and TopMetal2 on the left post of the frame and on the stub to the VSS port.

A VSS connection made at the port on Metal5 alone takes only 6 mA. The SoC must join it on the top metals, which are labelled there too.

The widening moves the extracted capacitance, on which the tuning depends. The figures are the sums over every capacitor on the net in ``signoff extract signoff/pa_core.toml pa_core``, before the widening (commit 3c33ded, which has the redrawn replica and the ring) and after it (commit 70ead92):

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Net
     - 3c33ded (fF)
     - 70ead92 (fF)
     - Cause
   * - GP
     - 399.8
     - 473.7
     - Metal2 to Metal4 of the straps beside the gate heads, and under the gates' Metal5 links
   * - GN
     - 400.7
     - 474.3
     - the same
   * - DP
     - 335.8
     - 360.1
     - the outer bars under the row 3 drain tracks and beside the drain plates, and the wider collectors
   * - DN
     - 335.0
     - 358.0
     - the same

The straps' upper metals at the full width and at the minimum space from the gate heads added about 140 fF to each gate, 96 fF of it on the G2 straps, and an outer bar of Metal1 to Metal4 that ran beside and under the row 3 drain plates added about 55 fF to each drain. Both were drawn narrower or further away. The G2 strap's upper metals at 0.8 um over the whole strap put it 6% over its limit at the VSWR 2 current, which is why the first three slots stay wide. The gate-to-drain and DP-to-DN couplings move by 0.6 fF or less.

``signoff sim signoff/divotpa.toml gain sparam --corner ss_hot -j 2`` on commit 70ead92 gives the figures below, against the results of the README (commit fbbb89c), which are the base.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure at ss_hot
     - Base
     - 70ead92
     - Row
   * - gain (dB)
     - 12.13
     - 11.84
     - at least 10
   * - gain_band (dB)
     - 11.84
     - 11.45
     - at least 10
   * - s11 (dB)
     - not at ss_hot
     - -20.71
     - at most -10
   * - mu_min
     - not at ss_hot
     - 1.0039
     - at least 1
   * - s12 (dB)
     - not at ss_hot
     - -46.07
     - at most -20

The added gate capacitance costs about 0.3 dB of gain and 0.4 dB of band gain at ss_hot, and every row is still met there. The other corners were not run.


.. begin current-density (written by make current-density, edits here are lost)

This table is generated by ``make current-density`` from the geometry that layout/pa_core.py draws. Each current is in mA, with its ratio to the path's limit.

.. list-table::
   :header-rows: 1
   :widths: 26 30 10 12 12 12

   * - Path
     - Drawn
     - Limit (mA)
     - quiescent (mA, ratio)
     - Psat, ff_cold (mA, ratio)
     - VSWR 2, ff_cold (mA, ratio)
   * - Source and drain strip of two fingers
     - Metal1, 0.16 um
     - 0.36
     - 0.06, 0.15
     - 0.19, 0.53
     - 0.24, 0.67
   * - Contacts of a strip
     - 17 contacts
     - 5.10
     - 0.06, 0.01
     - 0.19, 0.04
     - 0.24, 0.05
   * - Drain strip to Metal2
     - 2 Via1 a strip
     - 0.80
     - 0.06, 0.07
     - 0.19, 0.24
     - 0.24, 0.30
   * - Drain stack of a unit and its linked neighbour, Via2
     - 5 Via2
     - 2.00
     - 0.28, 0.14
     - 0.96, 0.48
     - 1.20, 0.60
   * - Drain stack of a unit and its linked neighbour, Via3
     - 5 Via3
     - 2.00
     - 0.28, 0.14
     - 0.96, 0.48
     - 1.20, 0.60
   * - Drain stack of a unit and its linked neighbour, Via4
     - 9 Via4
     - 3.60
     - 0.28, 0.08
     - 0.96, 0.27
     - 1.20, 0.33
   * - Drain stack of a unit and its linked neighbour, TopVia1
     - 2 TopVia1
     - 2.80
     - 0.28, 0.10
     - 0.96, 0.34
     - 1.20, 0.43
   * - Drain stack of a unit and its linked neighbour, TopVia2
     - 1 TopVia2
     - 10.00
     - 0.28, 0.03
     - 0.96, 0.10
     - 1.20, 0.12
   * - Drain track
     - TopMetal2, 2 um
     - 32.00
     - 2.50, 0.08
     - 8.66, 0.27
     - 10.80, 0.34
   * - Drain track to its collector
     - 2 TopVia2
     - 20.00
     - 2.50, 0.12
     - 8.66, 0.43
     - 10.80, 0.54
   * - Drain collector
     - TopMetal1, 4 um
     - 60.00
     - 3.06, 0.05
     - 10.59, 0.18
     - 13.20, 0.22
   * - Drain collector to the exit track
     - 2 TopVia2
     - 20.00
     - 3.75, 0.19
     - 12.99, 0.65
     - 16.20, 0.81
   * - Drain exit to the port feed
     - TopMetal2, 2 um
     - 32.00
     - 6.25, 0.20
     - 21.65, 0.68
     - 27.00, 0.84
   * - DP and DN port feed
     - TopMetal1 and TopMetal2, 6 um
     - 154.67
     - 6.25, 0.04
     - 21.65, 0.14
     - 27.00, 0.17
   * - Strap vias between Metal1 and Metal4, per slot
     - 10 of each
     - 4.00
     - 0.28, 0.07
     - 0.96, 0.24
     - 1.20, 0.30
   * - Centre strap
     - Metal1 1.6 um, Metal2 to Metal4 1 um (1.48 um in the first three slots)
     - 7.15
     - 1.50, 0.21
     - 5.20, 0.73
     - 6.48, 0.91
   * - G2 strap
     - Metal1 1.6 um, Metal2 to Metal4 0.8 um (1.48 um in the first three slots), Metal1 alone between the risers
     - 4.60
     - 0.92, 0.20
     - 3.17, 0.69
     - 3.95, 0.86
   * - Outer bar
     - Metal1 to Metal3, 11.40 um
     - 39.90
     - 4.08, 0.10
     - 14.13, 0.35
     - 17.62, 0.44
   * - Row 3 source strips
     - Metal1, 0.16 um, two or three a unit
     - 1.08
     - 0.21, 0.20
     - 0.73, 0.68
     - 0.91, 0.84
   * - Riser
     - Metal1 to Metal4, 2.1 um
     - 9.95
     - 0.95, 0.10
     - 3.29, 0.33
     - 4.11, 0.41
   * - End bar
     - Metal1 to Metal5, 2.4 um
     - 14.40
     - 0.87, 0.06
     - 3.01, 0.21
     - 3.75, 0.26
   * - VSS join to the frame
     - Metal1 to Metal5, 80 um
     - 81.66
     - 3.86, 0.05
     - 13.38, 0.16
     - 16.69, 0.20
   * - Frame post and stub to the VSS port
     - Metal1 to TopMetal2, 3 um
     - 66.33
     - 12.50, 0.19
     - 43.30, 0.65
     - 54.00, 0.81
   * - Frame post under the gate feeds
     - Metal1 to TopMetal1, 3 um
     - 36.33
     - 6.25, 0.17
     - 21.65, 0.60
     - 27.00, 0.74

.. end current-density

Damper loop inductance
----------------------

Each damper's loop runs from its centre-tap entry through the capacitors and the rppd to the VSS strap under the entry, and from there through the VSS frame to the pair's VSS bar at the near end of the centre strap, where the pair's source current returns. The frame splits the return over its two halves, each round its side's feed, which meet again on the post beside the pair and join the strap on its Metal1 to Metal3 stub. The loop is closed through that half's feed (GP or GN for the GCT damper, the DP or DN exit for the decoupler) back to the port and across the port edge to the entry.

layout/loop_inductance.py sums the partial inductances of the straight bars (Ruehli's partial-inductance loop sum): L = sum over i, j of k_i k_j s_i s_j M_ij, where s is the direction of each bar along its axis, k its share of the current and bars at right angles couple nothing. The two halves of the frame are two closed meshes that carry half the current each, and the damper and strap bars are in both. Two parallel filaments over the extents (a1, a2) and (b1, b2) of a common axis, d apart, have Grover's partial mutual inductance

   M = mu0 / (4 pi) [G(b2 - a1) - G(b2 - a2) - G(b1 - a1) + G(b1 - a2)],  G(v) = v asinh(v / d) - sqrt(v^2 + d^2).

The feeds and the windings beyond the ports are modelled elsewhere, so their bars close the loop without their own partial inductances. Only their mutual inductance with the damper and frame bars is counted, once, and the figure is the damper branch's part of the whole loop. A bar's own cross-section enters through its geometric mean distance, 0.2235 (w + t), and bars are split into strips of 0.5 um or less that carry equal shares of the current. That is the low-frequency current distribution, and crowding towards the return at high frequency only lowers the figure. The capacitor plates are entered as a top-plate bar and a bottom-plate bar over one third of the array's depth, which stores the same energy as a current that falls linearly to zero across the plate. Each frame piece of Metal1 to Metal5 is one bar 4.5 um thick, and the heights come from the kit's typical ITF stack. The bars are built from the same coordinates that the script draws.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Loop
     - Closed at the entry
     - Closed at the pair
     - Largest terms
   * - pa_decap, DCT to VSS
     - 3.0 pH
     - 66.6 pH
     - the frame's 103 um bars and 55 um edges (80 and 35 pH partial self), 10 um outside the DP and DN exits, and the 46 um strap stub past the drain caps to the array's VSS bar
   * - GCT damper, GCT to VSS
     - 9.4 pH
     - 40.1 pH
     - the frame's 67 um bars and 43 um edges (46 and 26 pH partial self), 10 um outside the GP and GN feeds

The figures are from ``make layout`` on this revision, which prints both closures and writes the second to build/layout/loop_inductance.json. cmstab puts each in series with its damper branch, so the damping row includes them. The decoupler's loop to the pair is over the 50 pH budget of a damper loop, because its return runs round the drain exits to the pair's cap post, about 100 um from the entry, and the item is in the pending list. tests/test_loop_inductance.py checks the sum against Grover's square loop, the parallel-plate limit, a long bar and a return split over two halves beside a closing feed (hand sum mu0 l / 4 pi ln(d / 2g)), and checks that an open loop or mesh or a bar off the axes fails.

Checks
------

Every part was checked by the sign-off with a configuration of kind analog that lists it as a cell (the kit's KLayout deck on one thread, then Magic and netgen), with ``signoff run CONFIG --only drc,lvs`` on 2026-12-22 on revision 6f729f7. The GCT damper is checked against a one-off schematic that holds only XCG and XRG of pa_bias, with ports GCT and VSS, and pa_bias against a copy of its netlist without them. pa_core is checked flat against a one-off schematic that joins cells/pa_core.spice without its estimated wire loads (ideal elements, which LVS refuses) to the netlists of pa_pair, pa_bias, pa_clamp and pa_decap as they stand, so XCG and XRG are matched once, in pa_gct_damper. A cell entry reads, for example:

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
   * - pa_bias
     - no violation
     - 28 devices and 6 ports match
     - density, antenna
   * - pa_pair
     - no violation
     - 6 devices and 5 ports match
     - density, antenna
   * - pa_core
     - no violation
     - 66 devices and 10 ports match
     - density, antenna

The sign-off runs no density rules on a cell without density = true and no antenna rules. The checks of the whole core are signoff/pa_core.toml, which the CI runs beside the models configuration.

With the replica in the pair array, ``signoff run signoff/pa_core.toml`` on commit c2f69ba found no DRC violation, and LVS matched 74 devices and 37 nets on both sides. The parts alone were not checked again. pa_pair now holds the replica, whose VB and IBIAS carry no label in it, and pa_bias lacks XMR, so each would need a one-off schematic of its own.

With the replica redrawn across the centre strap, the ptap ring and the widened supply paths, ``signoff run signoff/pa_core.toml`` on commit 70ead92 (2026-12-23) found no DRC violation, LVS matched 67 devices and the 10 ports, and it ended SIGNOFF PASS. The pair ratio read 126.13 at tt, 121.02 at ss_hot, 121.17 at ss_cold, 127.40 at ff_hot and 131.87 at ff_cold, and the planted replica_length fault was caught at 194.16 at ff_cold. The fault's patch now changes the length of the four-finger replica cell, whose wiring follows the kit's PCell, and the faulted copy still extracts and matches its schematic. DRC was not run on it.

Flat LVS of the core found two faults of the frame that the parts alone could not show, and both are mended in this revision. The TopMetal2 column that brought GCT down the left edge to pa_clamp crossed the GN feed and shorted GCT to GN, which DRC does not see. The GCT damper was still drawn with the rppd of w=4.3u, where the netlist now has w=3.5u.

The neutralisers, with source and drain on one net and the gate on another, match as a device class of their own, with their size compared. With a one-off copy of the schematic that gives XN1 m=20, LVS fails with "XN1 is sg13_hv_nmos W=600 L=0.45 in the schematic and W=630 L=0.45 in the layout", and with XN1's source moved to DN it fails on the ports DP and DN.

Extracted pair
--------------

``signoff extract CONFIG pa_pair``, with a configuration of kind analog that lists pa_pair alone, gives the wiring capacitances below. The first array is the previous revision's layout, extracted against the netlist that it was drawn for (40 active units a side and a drain tuning cap_cmim across the drains); the present array is this revision's, against the present netlist. Both were run on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Between
     - First array (fF)
     - This array (fF)
     - Units alone (fF)
   * - GP, GN and VSS
     - 219, 220
     - 220, 220
     - 172
   * - DP, DN and VSS
     - 149, 151
     - 170, 170
     - 117
   * - DP and DN
     - 143
     - 26.5
     - none
   * - Gate and drain of one side (GP-DP, GN-DN)
     - 67.6, 67.7
     - 52.1, 51.9
     - 30.6
   * - Gate and drain of opposite sides (GP-DN, GN-DP)
     - 49.8, 51.1
     - 50.3, 50.4
     - 26.0
   * - GP and GN
     - 64
     - 54.3
     - none

Most of the capacitance to VSS belongs to the devices. The sign-off sets pre_layout=0 on extracted devices, which drops the model's fringe capacitance, and Magic puts it back as wiring: the poly fingers against the source and drain strips and the substrate. The last column is that part, from Magic on single units with their sources strapped and their gates joined by a bare poly bar: 2.81 fF gate to VSS and 2.30 fF drain to VSS for an active unit, 2.15 and 0.62 fF for a neutraliser, 0.68 fF from gate to drain of an active unit and 1.24 fF across a neutraliser, times 45 and 21 a side. The first array had 40 units a side and no neutralisers, so its own part was about 112 fF on the gate and 92 fF on the drain, and its wiring added about 108 and 58 fF. The present array has 66 gates and 66 drains a side, and its wiring adds about 48 fF on the gate, most of it at the contacts and Metal2 straps of the finger heads (0.5 to 0.9 fF a unit on single units), and 53 fF on the drain, mostly the TopMetal2 drain tracks. The 25 and 40 fF estimates in the pa_core schematic count wiring only.

The wiring between gate and drain is now the same on both sides of the neutralisation: 21.5 fF same-side and 24.3 fF opposite-side a side above the units' own part, where the first array had 40 fF against 50 fF. DP to DN fell from 143 to 26.5 fF.

The gate resistance of the wiring is not in the extracted netlist, because the sign-off extracts capacitance only. An estimate from the drawn widths, lengths and cut counts, with the sheet and cut resistances of the kit's Magic technology file (typical: TopMetal1 18 and TopMetal2 11 mohm a square, a contact 15 ohm, Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm), gives for each side:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - First array (ohm)
     - This array (ohm)
   * - Finger contacts to the gate track, all units in parallel
     - 0.73
     - 0.14
   * - Gate tracks and collectors
     - 0.05
     - 0.10
   * - Feed inside the pair
     - 0.53
     - 0.13
   * - Feed from the port in pa_core
     - 0.46
     - 0.14
   * - Sum
     - 1.8
     - 0.5

The first array had one contact for each source column, a single Via1 and Via2 and a Metal2 riser of about 15 um for each unit, and a 4 um TopMetal1 feed. The poly of the fingers is not in the table, because the model's gate resistance already covers it.

Extracted core
--------------

signoff/pa_core.toml is the core's own configuration, of kind analog. It runs DRC, LVS and the extraction of the drawn core against cells/pa_core.spice with its four parts, and one row on the core alone: the current of each side of the pair over IBIAS (pair_ratio, 90 to 140), with both drains on the supply and the gates on the centre tap through the windings' resistance. Its run on commit e01f413 ended SIGNOFF PASS with a ratio of 121.9 to 132.4 over the five corners (``signoff run signoff/pa_core.toml``, 2026-12-22). The run on commit c2f69ba, with the replica in the pair array, also ended SIGNOFF PASS with the same ratios to five digits as a run on 7343c48 (126.82 at tt, 121.90 at ss_hot). Only capacitances and the replica's junction areas changed, so the DC ratio was not expected to move.

``signoff extract signoff/pa_core.toml pa_core`` on commit c2f69ba gives 877 transistors: 787 sg13_hv_nmos fingers (692 of the pair array with its 32 dummy fingers, the 2 of the replica and 93 of pa_bias), 19 sg13_lv_nmos and 71 sg13_lv_pmos, besides 9 cap_cmim, 7 rppd and one rhigh. The wiring capacitance on the ports, on VB and on GB, summed over every capacitor that the netlist puts on the net, is given below. The first column is commit 7343c48, which has the same design as e01f413, with the replica in pa_bias.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Net
     - 7343c48 (fF)
     - c2f69ba (fF)
     - Largest parts on c2f69ba (fF)
   * - GP
     - 398.1
     - 398.7
     - VSS 237.8, GN 55.5, DP 52.0, DN 50.3, IBIAS 0.4, VB 0.3
   * - GN
     - 399.2
     - 399.6
     - VSS 236.9, GP 55.5, DN 51.9, DP 50.4, IBIAS 0.3, VB 0.2
   * - DP
     - 331.0
     - 331.1
     - VSS 196.2, GP 52.0, GN 50.4, DN 26.5, VB 0.2, IBIAS 0.1
   * - DN
     - 330.4
     - 330.4
     - VSS 196.1, GN 51.9, GP 50.3, DP 26.5, IBIAS 0.1, VB 0.1
   * - IBIAS
     - 55.0
     - 62.5
     - VSS 26.0, VB 11.4, SD 9.2, SS 5.9, RHA 3.5
   * - VB (pa_bias)
     - 38.4
     - 50.8
     - VSS 18.0, IBIAS 11.4, RHA 10.0, NS 2.4
   * - GCT
     - 55.6
     - 55.2
     - VSS 32.2, GN 4.1, the damper's middle node 3.9, EN 3.8
   * - GB (pa_bias)
     - 63.8
     - 62.2
     - VF 41.8, NP 5.4, VSS 5.2, PH 2.8
   * - DCT
     - 41.1
     - 41.1
     - the decoupler's middle node 19.1, VSS 12.6, DP 4.6, DN 4.6

VB and IBIAS gain about 12 and 7 fF of wiring, most of it to VSS along the 100 to 160 um from the array's middle to their tracks in pa_bias. VB drives about 30 um2 of thick-oxide gate (XMR, XRL and XMM), and IBIAS carries the 2 pF of XCD.

As in the pair alone, most of the gate and drain figures are the devices' own fringe capacitance, which Magic returns as wiring because the extracted devices carry pre_layout=0. The frame adds about 18 fF to VSS on each gate and 26 fF on each drain over the pair extracted alone.

GB is the bias side of the gate centre tap. The bypass switch XBP, its dummy XBD and the replica's rhigh sit on it, behind the 1 kohm rppd XRI, because with them on GCT the tap held 92 fF of wiring and about 100 fF of junction, which shunted the damper and took the least damping to 0.047 (doc/failures.rst). The GB track runs near the top of the channel, away from GCT.

pa_bias and pa_clamp as a floor plan
------------------------------------

The table compares the extraction of commit 5a34eef, where pa_bias and pa_clamp gave each device a slot in netlist order, with that of commit 544c1d6, where they are drawn as the floor plan above (``make extract``, wiring capacitance summed over every capacitor that the netlist puts on the net).

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 12 32

   * - Net
     - 5a34eef (fF)
     - Largest parts (fF)
     - 544c1d6 (fF)
     - Largest parts (fF)
   * - GCT
     - 56.1
     - VSS 32.5, GN 4.1, EN 3.9, damper middle node 3.9
     - 36.8
     - VSS 24.3, GN 4.1, damper middle node 3.9, GP 2.0
   * - GB
     - 63.2
     - VF 41.9, NP 5.6, VSS 5.2, PH 2.6
     - 40.1
     - VF 25.7, VDD 5.7, VSS 3.3, SS 2.2
   * - VB
     - 58.9
     - VSS 18.9, RHA 16.1, IBIAS 11.5, VDD 2.5
     - 54.6
     - VSS 19.9, RHA 10.7, FCD 5.9, NS 4.2, IBIAS 2.5
   * - IBIAS
     - 63.5
     - VSS 26.1, VB 11.5, SD 9.9, SS 5.9
     - 65.1
     - VSS 28.8, SS 15.0, PH 10.5, VB 2.5

GCT falls by 19 fF because its track now ends at XRI near the left edge, where it ran the width of the cell to the resistors at the right end. GB couples only 0.01 fF to GCT. Most of what remains on GB is the 20 fingers of XBP, whose GB and VF strips alternate. VB to IBIAS falls from 11.5 to 2.5 fF, because their tracks are no longer neighbours.

``signoff extract`` on commit 544c1d6 gives 892 transistors: 792 sg13_hv_nmos fingers (98 of them in pa_bias, four of those dummies), 19 sg13_lv_nmos and 81 sg13_lv_pmos (four dummies in pa_bias), and the merged netlist holds 53 instances. XPB is entered with four fingers of 5 um (ng=4), so that it shares XPA's unit finger.

The figures below are from ``signoff sim signoff/divotpa.toml BENCH --corner CORNER -j 2``, without mismatch samples, on the design of 5a34eef and on commit 3e1994f. Both columns' damping uses the GCT fit of 3e1994f, which names the damper as the branch with the larger capacitor. On 5a34eef the loops are closed at the entry (9.4 and 3.0 pH), and on 3e1994f at the pair's strap (40.1 and 66.6 pH). The fit of 5a34eef itself exchanged the two branches at ff_hot, which put the loop in series with the bias side, and gave the same damping to four digits at ss_hot and ff_hot because its loops were small.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Corner
     - 5a34eef
     - 3e1994f
   * - VB overshoot after a 5% IBIAS step (%)
     - ff_hot, ss_cold
     - 7.92, 3.13
     - 7.83, 3.11
   * - IBIAS headroom (V)
     - ss_cold
     - 0.2599
     - 0.2622
   * - Least damping
     - ss_hot, ff_hot
     - 0.1101, 0.1170
     - 0.1144, 0.1104
   * - Least damping
     - tt, ss_cold, ff_cold
     - 0.1206, 0.1112, 0.1169
     - 0.1210, 0.1169, 0.1107
   * - Wake-up (ns)
     - ss_cold, ff_hot
     - 75.9, 42.8
     - 75.1, 42.4
   * - Fast charge end (ns)
     - ss_cold, ff_hot
     - not run
     - 20.7, 10.8

With less capacitance on GCT and GB, the gate mode near 50 GHz at the slow corners is better damped, and the least-damped root there is now a gate mode near 9.3 GHz with no bias line. The fast corners' gate loop near 10.7 GHz at 2 nH of bias line is damped less, 0.1112 at ff_hot with the loops closed at the entry and 0.1104 with the loops to the pair. The worst corner of the row moves from ss_hot to ff_hot, at about the same value.

Simulating the extracted core
-----------------------------

Magic extracts every finger of a multi-finger device as a device of its own, so the core reads as 877 transistors (892 on commit 544c1d6) where the CI budget allows 150. ``make extract`` runs ``signoff extract`` and then layout/merge_fingers.py, which merges the fingers that are exactly in parallel (same gate, bulk, model, width and length, source and drain on the same two nets in either order) into one instance with m set to their count. The models configuration simulates that netlist through ``extracted`` in its pa_core entry, and the sign-off checks that it matches the schematic. It holds 51 transistors (53 on commit 544c1d6, with the dummies of pa_bias). Capacitors and resistors pass through unchanged.

Currents, charges and the kit's per-instance gate resistance scale with m exactly as N instances in parallel do. The junctions are summed per net over each group and shared equally over its instances. tests/test_merge_fingers.py runs a small core in ngspice both ways and finds the DC current and both admittances equal to 1e-11. Two things differ from Magic's own netlist:

- Mismatch: the kit draws one offset per instance, with a spread divided by sqrt(m w l), so a merged group draws its mean offset in one sample. The spread of the group's current is the same, and the offsets between its fingers are not simulated.
- The lumped junction: where both terminals of a device sit on one net, Magic puts the net's whole diffusion on one finger (a neutraliser finger on DP and on DN, and one finger of XBD). Behind that finger's own source and drain resistance it shows as loss. The 105 neutraliser fingers of one drain read 1.40 mS at 2.45 GHz as Magic writes them and 0.165 mS with the junction shared over the fingers (ngspice at tt, drain at 1.2 V, gate at 0.6 V), and the whole amplifier's gain at tt reads 13.32 dB on Magic's netlist and 13.84 dB on the merged one (signoff sim gain at tt on 2026-12-22, the 0.8 and 3.1 nH balun). The drawn junction is spread over every finger, so the merged netlist is the one simulated.

The time a timepoint costs on the merged core was taken from the sweep at tt: 62.7 s for 64,232 timepoints, about 0.98 ms each, or 19 us per transistor timepoint over its 51 instances (signoff sim sweep at tt, 2026-12-22). On Magic's own 869-transistor netlist the dmkick bench at tt takes 108 s against 13.8 s merged. The whole CI run of commit d0b0ef0 (``.ci/run`` on a clean clone, both configurations with their faults, and the tests) took 5 min 21 s of wall time on 8 cores, within the 30 minutes of the budget.

Gate resistance
---------------

The kit adds a fixed gate resistance to each MOS instance, divided by m but not by ng, so the extracted core's 225 one-finger instances a side divide it by 225 where the schematic's 45 instances of five fingers divide it by 45. ``make gate-resistance`` reads the real part of each side's gate impedance at 1 GHz, the gates driven in antiphase from the centre tap and the drains on the supply (benches/core_gate.sp at tt): 0.189 ohm on the extracted core and 0.926 ohm on the schematic (2026-12-22). The wiring's own resistance is not extracted, and its estimate is in the section on the extracted pair.

Extracted drain junctions
-------------------------

In the netlist that ``signoff extract`` writes, the neutraliser fingers carry more drain junction than is drawn. DP and DN each have 728 um2 of junction area and 5805 um of perimeter, where the drawn diffusion is 574 um2 (297 under XM1 and 277 under XN1) and the kit's formulas give 3323 um. One neutraliser finger on each net has as=0.29241n ps=3.28338m, and the others have their share in ad and pd with as=0. A single neutraliser unit alone extracts with the drawn area and 1.49 times the perimeter. At zero bias the excess is about 130 fF of area junction and 60 fF of sidewall junction on each drain. The active devices' drain junctions match the kit's formulas exactly.

Not drawn yet
-------------

- pa_bias in the room under the pair. At 211.9 um it is wider than the room, so the core is taller than planned.
- Nets drawn as the floor plan wants them inside pa_bias and pa_clamp. The devices and groups are placed by hand, but every net other than the rails still has one Metal3 track in the channel, drawn from its first riser to its last.
