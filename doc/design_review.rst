Design review
=============

The plan was reviewed before any circuit existed, and the cases below were worked by hand. The first transistor circuit and then the drawn core were reviewed again with runs of their own. These tables keep each case with its severity, the fix that the design carries, and the test or run of this project that covers it. Figures are from the whole sign-off runs of 2026-12-23 on commit 2ea39a8, the design as it ships, with pa_core simulated from its extracted layout, unless another run is named.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - With rhigh alone at the gate centre tap, the gate loop (Cgs, the balun secondary half and the inter-winding capacitance) is damped to a ratio of about 0.05.
     - high
     - A damper at GCT (3 pF cap_cmim in series with about 170 ohm of rppd) and a damped decoupler at DCT (9.6 pF with about 16 ohm of rppd), both sized with the solver. On the extracted core the bias side of GCT sits behind a 1 kohm rppd, so that its capacitance does not shunt the damper.
     - The damping row at every corner (0.1075 at ff_hot to 0.1182 at tt). The mode is real. With a VSS shield drawn under the GCT damper's capacitor (the planted layout fault gct_damper_shield) the least damping is 0.0430 at ss_hot, near 11.8 GHz, and the faults check catches it by the damping row.
   * - R2
     - A one-side two-port counts the capacitors across the drains as Cds.
     - high
     - cmstab measures a common-mode two-port, gates tied and drains tied, Y halved.
     - tests/test_twoport.py: 2 pF across DP and DN leaves every element within 1e-6, and 2 pF from DP to ground raises cds by 1 pF.
   * - R3
     - An uncancelled branch pole becomes a false zero of the determinant (43.76 GHz on the published case).
     - medium
     - Branches are rational functions of s multiplied out exactly. Each numerator root is polished on the determinant evaluated from the element values and kept only where the determinant vanishes, and the set is checked against the nodal eigenvalues.
     - tests/test_halfcircuit.py: the Section III case gives exactly two root pairs (40.94 GHz damped, 23.45 GHz unstable), nothing near 43.76 GHz, and both methods agree within 1e-4.
   * - R4
     - The inter-winding capacitance was ambiguous by a factor of two.
     - medium
     - The models hold 300 fF between the winding centres, and design_half_circuit enters half of it.
     - tests/test_halfcircuit.py: Section IV-B gives 30.72 GHz with 150 fF, and the solver's gate branch holds cw/2 of the balun model (cw with twice the capacitance).
   * - R5
     - Without secondary tuning the output transformer loses 1.7 dB.
     - medium
     - pa_match at RFOUT (two cap_cmim, 2.25 pF in all, tuning the 1.2 nH load winding).
     - The output_loss row at every corner (1.245 to 1.256 dB, benches/outloss.sp), within the 1.3 dB row and over the 1.2 dB budget (in the pending list).
   * - R6
     - Gain at ss_hot does not close at 3 mA a side.
     - high
     - 225 fingers a side, 6.23 mA a side at tt (5.75 to 6.59 mA over the nine points of the pa_core run), with the pair neutralised and the networks retuned (Design failures, section Gain, P1dB and function at ss_hot, attempts 6 to 11).
     - The gain, P1dB and function rows at every corner they name: 11.97 dB, 9.31 dBm and 11.86 dB at ss_hot on the extracted core. Quiescent power is 15.05 mW at tt nominal and 16.47 mW in the worst of ten samples, within the 20 mW row and over the 14 mW budget (in the pending list, with six attempts in Design failures, section Quiescent power over its budget).
   * - R7
     - The replica may leave no headroom for the IBIAS source at 1.08 V and -40 C.
     - high
     - A servo holds the replica's drain below VB (R14).
     - The ibias_headroom row at every corner (0.2625 V at ss_cold) and the ibias_headroom_mismatch row (0.252 V, worst of ten samples at ss_cold).
   * - R8
     - The end of the fast-charge phase kicks the common mode after 30 ns.
     - high
     - The phase ends by 21.5 ns at its slowest corner, and the bypass switch turns off slowly.
     - The cm_pd_step row (28 ns at tt, the worst corner) and the clamp bench's fast_charge_end rows (21.5 ns at ss_cold, on pa_clamp's schematic alone with FC loaded by pa_bias's gates and wiring).
   * - R9
     - The gate-to-drain voltage passes 3.3 V at the top of the input sweep at ff_cold.
     - medium
     - The rated input is 3 dBm, where the peaks hold the 3.0 V of the kit's model cards (R23). The sweep goes on to 7 dBm for P1dB and Psat, and the peaks are judged up to the rated input.
     - The vds_peak, vgd_peak and vgs_peak rows (2.76 V worst, vds at ff_cold), and the overstress bench with PD high and the rated input at every corner (1.93 V worst, vgd at ff_hot). The datasheet states the pair's length against the rating condition.
   * - R10
     - CI time overruns once the core is extracted.
     - medium
     - A 20-level sweep of 240 ns. The wake record runs 600 ns past PD release and the idle record 900 ns, because they must settle (R36). The extracted core's 890 fingers are merged where they are exactly in parallel, to 53 instances, before they are simulated.
     - Layout, section Simulating the extracted core: about 0.98 ms a timepoint in the sweep at tt, and 5 min 21 s for the whole CI run of commit d0b0ef0 on eight cores. The whole run of the models configuration named at the top took 7 min 6 s of wall-clock time.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Case
     - Finding
     - Outcome
   * - 1
     - Only the leaf cells are checked, so a fault in the assembled core (EN and FC swapped, a long drain route) would pass every leaf check.
     - pa_core is drawn, checked and extracted as one block by signoff/pa_core.toml (DRC, LVS, extraction and the pair_ratio rows), and every row of the models configuration simulates the extracted core. The replica XMR is drawn as the two inner fingers of a four-finger diffusion across the pair's centre strap (Layout, section The replica).
   * - 2
     - Elements shared at a centre tap must enter the half-circuit at twice their impedance.
     - Held for the plan, and fixed. Tap.shared() doubles the tap's resistances and halves its capacitances, and design_half_circuit enters the bias line at twice its inductance and the package at twice its inductance and resistance. tests/test_halfcircuit.py checks the doubling, and compares the half-circuit with the full two-sided netlist (both transformer models, both tap networks at netlist value, the package) in an ngspice AC sweep from 0.3 to 60 GHz: gate and drain voltages agree within 1e-9 at 2 nH and 0.7 nH of bias line, so every mode seen at the gates and drains has the same natural frequency. With the gate tap left undoubled the responses differ by 31% and the least damping moves from 0.107 to 0.051 at 2 nH. On this design the error lowers the damping instead of raising it, but either direction misjudges the row. The ringing of the two-sided netlist is not compared, because its many overlapping modes make a transient fit less exact than the AC comparison.
   * - 3
     - The solver read damper values from the cell netlists, not at the corner.
     - Held, and fixed. cmstab measures the admittance of each centre-tap network in the same ngspice run and fits its elements there. The fits showed the effect: with rsil the GCT damper read 71.7 ohm at ff_cold and 146 ohm at ss_hot (104 ohm at tt), and damping fell to 0.077 at ff_cold. Both dampers are now rppd. The GCT damper, since resized to about 170 ohm, reads 149 to 181 ohm over the corners in the run named above.
   * - 4
     - No bench could see a common-mode oscillation while the PA delivers power.
     - Already handled, and sharpened. The sweep takes the drain common mode over the last ten carrier periods of every level after the first, and the cm_residue row holds its second difference over successive periods under 2 mV. The first difference read 3.4 mV at tt from the bias still settling after each level step, with no spectral line off the carrier harmonics, so the second difference, which cancels a linear drift, is used, and the levels were lengthened from 8 to 12 ns (Design failures, section Common-mode residue under drive read the bias settling). The row caught tunings that oscillated differentially near 2.3 GHz at ff_cold while the retune for ss_hot was searched. Worst 1.52 mV at ff_cold.

Review of the first transistor circuit
--------------------------------------

The first circuit was measured with runs of its own (S-parameters of the whole divotpa, a differential kick into the drains, a common-mode kick into GCT, AC runs with wiring added), and the plan's second revision was reviewed against them. Figures below are from the whole sign-off runs of 2026-12-23 on commit 2ea39a8, on the extracted core, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R11
     - The differential mode rang at 2.24 GHz with a damping ratio of 0.016 at ff_cold and oscillated into a 100 ohm load. The magnitude of S22 exceeded 1 at the carrier.
     - critical
     - The pair is neutralised by 21 off sg13_hv_nmos devices of its own finger a side, gate on one side and source and drain on the other side's drain.
     - The sparam rows mu_min (1.0039 or more from 0.1 to 30 GHz) and s12 (-42.32 dB or less), and the dmkick row (0.114 or more), at every corner. The VSWR 2 kicks at eight phases read 0.102 or more on the extracted core with the snubber in pa_match, least at 90 degrees at ff_cold (make vswr on commit 84ba9c6, whose circuits are those of 2ea39a8, in Crossings, load mismatch and mismatch, section Load mismatch).
   * - R12
     - Gain at ss_hot was read on the skirt of a regenerative mode, and S11 at ff_cold was -1.4 dB.
     - high
     - Neutralisation and a retune of the balun, the drain tuning and pa_match (Design failures, section Gain, P1dB and function at ss_hot, attempts 6 to 11).
     - The gain_band row (11.72 dB worst, ss_hot) and the s11 row (-15.01 dB worst, ff_cold) at every corner. The widened supply straps (R28) added about 74 fF to each gate, and with the balun at 0.75 and 2.95 nH S11 at ff_cold read -10.97 dB in the whole sign-off run of commit 4d2c599. The balun is now 0.7 and 2.85 nH (Design failures, section Input match on the extracted core). make mismatch on commit 77982c5, whose circuits are those of 2ea39a8, reads S11 at ff_cold from -16.07 to -13.81 dB over 30 samples, and every sample meets the row (Crossings, load mismatch and mismatch, section Mismatch).
   * - R13
     - Extracted wiring costs more than the schematic's margin.
     - high
     - 1.19 dB of gain margin at ss_hot on the schematic, and a gate bus fed from its centre on TopMetal1 in the drawn core.
     - Every row on the extracted core, which holds about 474 fF on each gate and 359 fF on each drain (Layout, section Supply paths and current density). Gain at ss_hot is 11.97 dB and P1dB 9.31 dBm. The extraction's wiring on GCT first took the least damping to 0.047, which the isolation of the bias side mended (Design failures, section The gate centre tap on the extracted core).
   * - R14
     - Bias headroom under mismatch at ss_cold fell to 0.193 V.
     - medium
     - IBIAS flows straight into the replica's drain, which a servo (a sense device, a PMOS mirror and a diode-connected unit finger on VB) holds below VB, so the PMOS switch and the replica's own VGS no longer stand in the headroom. Its loop crosses over at 20 to 59 MHz with 69 to 84 degrees of phase margin (AC runs while designing, not committed).
     - The ibias_headroom_mismatch row, ten samples at ss_cold (0.252 V worst, 0.2625 V nominal), and the bias_loop_overshoot row at every corner (7.74% worst, ff_hot). The crossover and phase margin were read before the fast gate-bias path (R26) and have not been read again.
   * - R15
     - The common-mode residue cannot see a differential oscillation.
     - medium
     - As R11.
     - The dmkick row and mu_min.
   * - R16
     - P1dB was resolved more coarsely than its margin.
     - medium
     - 0.5 dB level steps from -2 to +4 dBm.
     - Partly covered. A run at twice the density moved P1dB at ss_hot by 0.2 dB, because each level is measured before the gate bias has settled from the previous step (Design failures, section P1dB and the sweep's level steps). With the fast gate-bias path and the retuned balun the sweep reads 9.31 dBm at ss_hot, but its 12 ns levels are still shorter than the 22.8 ns time constant there, so it reads P1dB low, on the safe side of the row. In the pending list (p1db_resolution).
   * - R17
     - The pair's length of 0.45 um against the kit's rating condition for 0.6 um.
     - medium
     - One attempt at 0.6 um gave 8.18 dB of gain at ss_hot, so the pair stays at 0.45 um. The datasheet states the rating condition and the peaks that the rows hold.
     - The vds_peak, vgd_peak and vgs_peak rows, and the datasheet, section Absolute limits.
   * - R18
     - Neutralisation sized against the schematic's Cgd would be wrong on the extracted core.
     - high
     - The neutralising devices are the pair's own finger, so their overlap moves with the pair's over corners and with pre_layout=0. Their overlap capacitance per device is 2.15 times the pair's Cgd on the schematic and 2.19 times with pre_layout=0 (an AC run of one device of each kind at tt).
     - The s12 row at every corner on the extracted core (-42.32 dB worst, ff_cold).
   * - R19
     - Over- and under-neutralisation fail at opposite corners, and mu alone cannot see an unstable terminated circuit.
     - high
     - A time-domain kick beside mu.
     - The dmkick row at every corner on the extracted core (0.114 worst, ss_cold).
   * - R20
     - Capacitance-only extraction cannot see the damper loops' inductance.
     - high
     - Each damper is drawn at its centre-tap entry with a local VSS return. The loop estimates from the drawn bars are 3.0 pH (decoupler) and 9.4 pH (GCT damper) closed at the entry, and 66.6 and 40.1 pH with the return through the VSS frame to the pair's strap, with Ruehli's partial-inductance sum of straight bars (Layout, section Damper loop inductance).
     - cmstab puts the estimates closed at the pair in series with the damper branches, so the damping row includes them (0.1075 worst, ff_hot). The decoupler's loop is over the 50 pH budget of a damper loop and is in the pending list.
   * - R21
     - A Rapp curve cannot follow a gain that expands before it compresses, and a smoothness fitted near the knee uses the figure that it is compared with.
     - high
     - The model's smoothness comes from two levels at 6 dB and 0 dB below its saturated output, each parameter from its own block run (Behavioural model), and the bench prints the gain difference at 8 dBm output and the transistor gain's rise above small signal. A level that shows no compression is left out of the smoothness fit. The model has no expansion term. With the balun at 0.75 and 2.95 nH the extracted core expanded by 0.115 dB at ff_cold and 0.016 dB at ff_hot (run of commit 4d2c599), and in the run named at the top it expands at no corner.
     - The model_p1db row at every corner (0.11 dB worst, ss_cold), and the gain difference at 8 dBm output (0.05 dB or less). In the run named at the top both levels enter the fit at every corner. In the run of commit 4d2c599 the 6 dB level at ff_cold read 0.011 dB above its linear output and was left out, and the model's P1dB was 0.06 dB from the transistors' there. The circuit fault replica_length in signoff/pa_core.toml is caught by the pair_ratio row (142.8 to 194.2 over the nine points). On the earlier bias path it moved the model's supply current from 11.65 to 15.31 mA and its gain from 14.30 to 15.22 dB at tt (signoff sim model at tt on the patched layout, 2026-12-22).
   * - R22
     - A layout fault of a few tens of fF cannot move mu.
     - medium
     - The layout fault is a Metal4 VSS shield under the GCT damper's capacitor, which LVS does not see and which bypasses the damper's rppd. A damper's rppd drawn at a third of its length could not serve, because the sign-off's extraction compares resistor sizes and refuses the layout.
     - The [[fault]] entry gct_damper_shield, caught by the damping row (0.0430 at ss_hot on the patched layout).
   * - R23
     - The device peaks were held to 3.3 V while the kit's model cards declare 3.0 V.
     - medium
     - The peak rows are at 3.0 V, judged up to a rated input of 3 dBm, and with PD high at the rated input.
     - The vds_peak, vgd_peak, vgs_peak and pd_*_peak rows at every corner (2.76 V worst, vds at ff_cold). The datasheet states that every drain passes the cards' 1.6 V VDB limit on every cycle, which disagrees with the process specification's 12 V junction breakdown, and the pending list carries it as not met (vdb_max).

Review of the drawn core
------------------------

The drawn core, signed off at every corner, was reviewed with runs of settled drive levels, S-parameters and load mismatch, and by reading the netlists, the layout script and the extraction (R24 to R35). The plan's third revision, written from that review, was then reviewed in turn (R36 to R40). The table holds the findings that the present design answers. R32 to R35 and R40 (settled power levels, AM-PM in the model, device peaks under load mismatch, harmonics, and the criterion and cost of settled levels) are the next piece of work and are not in it yet. The pair's ratio figures are from the pa_core run named at the top.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R24
     - The servo holds the replica's drain near VB (0.72 V at tt) while the pair's drains sit at VDD. With a drain conductance of about 27% per volt the pair ran 121.9 to 132.4 times IBIAS where 112.5 is drawn, and a pair_ratio window of 90 to 140 would pass a 10% replica error.
     - high
     - The ratio is stated as the pair runs it, 126.5, and the core bench of signoff/pa_core.toml holds it at nine points: the five corners, and the slow process at 1.32 V and the fast process at 1.08 V, each hot and cold. The pair_ratio row is 113.9 to 139.2 (10% either side), the pair_ratio_error row allows 10%, and a goal asks for 6%. The replica stays near VB (R38).
     - pair_ratio reads 121.09 (ss_hot) to 131.93 (ff_cold) and 126.19 at tt, and pair_ratio_error is 4.29% at most (ff_cold), which meets the 6% goal. The planted fault replica_length is caught at 194.2 (ff_cold).
   * - R25
     - The replica was two isolated one-finger devices. Extracted, each finger had 2.04 um2 of drain and of source, where the pair's inner fingers have 1.14 um2, and its diffusion ended 0.34 um from the gate. The kit's stress terms are zero, so no simulation shows the error that silicon would have.
     - high
     - XMR is drawn as the two inner fingers of a four-finger diffusion of the pair's own 6 um fingers, centred on the pair's centre strap, with dummy outer fingers and a two-finger dummy on each side at the pair's spacing (Layout, section The replica). Each finger now extracts with 1.14 um2 and 6.38 um, as the pair's inner fingers do.
     - tests/test_replica_junction.py compares the replica's extracted junctions with the pair's inner fingers within 1%. make ratio-mismatch reads 4.21% one sigma over 30 samples at tt (commit 004fbc8, whose circuits and layout are those of 2ea39a8), within the 6% budget of R39.
   * - R26
     - The switch from VB (a 4 um thin-oxide pMOS) had a few kilohm on, and with rhigh (4.3 kohm) and the isolation resistor (1 kohm) into 8 to 10 pF on GCT the gate bias recovered with a time constant of about 75 ns. Wake-up at ss_cold and the bias droop after each drive step both followed it, and the 12 ns sweep levels read P1dB about 0.5 dB low.
     - high
     - Every element from VB to GCT carries its on-resistance in its comment. XRS is 20 um (ng=4), driven from FCD, with 240 to 310 ohm on. rhigh is 2 um by 1.4 um (0.69 to 1.54 kohm), and XRI stays at 0.87 to 1.07 kohm for the damping. XRL is two unit fingers, and the servo's mirror is 4 to 1 (XPB 20 um, XPA 5 um), so VB is stiffer without a higher loop gain (Design failures, section Gate-bias recovery and wake-up).
     - The biastau bench and its rows gate_tau and gate_tau_wake (40 ns, with goals of 30 ns). After a drive step the time constant is 15.09 (ff_hot) to 26.32 ns (ss_cold), and after the fast-charge phase 14.21 (ff_hot) to 26.44 ns (ss_cold). Wake-up is 43.6 to 77.1 ns (ss_cold) against the 100 ns goal, the damping row reads 0.1075 (ff_hot) and the bias overshoot 7.74% (ff_hot). The sweep still reads P1dB from 12 ns levels (R16).
   * - R27
     - pa_clamp and pa_bias were placed in rows that followed the netlist, with one Metal3 track a net, and the bias mirrors (the servo's PMOS pair, the fast-charge mirror, the sense and load devices) had no matching.
     - medium
     - Both cells are drawn as a floor plan placed by hand, with the mirrors as matched groups with dummies and the resistors and bypass at the GCT end (Layout, section pa_bias and pa_clamp as a floor plan). Every net other than the rails still runs on one Metal3 track in the channel (Layout, section Not drawn yet).
     - The ratio's 30 mismatch samples (4.21% one sigma at tt, commit 004fbc8) and the ibias_headroom_mismatch row (0.252 V, worst of ten samples at ss_cold). The bias overshoot has no mismatch samples, only its nominal row (7.74% at ff_hot). The merged extraction draws one offset for each group of parallel fingers, so the matching between the fingers of a group is not simulated.
   * - R28
     - Each source strap of the pair was 1.6 um of Metal1 alone and collected about 4.6 mA at the quiescent point, and more under drive. Substrate ties sat only in the strap channels, and the outer drain track ran 12 um from the bias devices.
     - medium
     - A ptap ring on VSS surrounds the pair array. The straps are doubled on Metal2 to Metal4, the outer VSS bars, the end bars and the frame's post are widened, and each drain collector has two TopVia2 a track. make current-density writes the current of every drawn path against the kit's limits at 105 C, at the quiescent point, at Psat and at the worst VSWR 2 phase, both at ff_cold.
     - The table in Layout, section Supply paths and current density, generated from the drawn geometry, in which every path holds at all three currents. tests/test_current_density.py checks its sums. The VSWR 2 current of 54 mA is from the review run and was not repeated. The widening added about 74 fF to each gate, which cost about 0.3 dB of gain at ss_hot and took S11 at ff_cold to -10.97 dB (run of commit 4d2c599). With the retuned balun (R12) they read 11.97 dB and -15.01 dB.
   * - R29
     - The extractor gives each drain 728 um2 and 5805 um of junction against 574 um2 and 3323 um drawn, about 190 fF too much. With the drawn values the gain rises by 0.11 dB at tt and 0.30 dB at ss_hot, so the tuning is centred on capacitance that silicon will not have.
     - medium
     - The sign-off keeps the tool's netlist. make junctions runs gain and sparam at the five corners on it and on a copy with the neutralisers' junctions at their drawn values (layout/drawn_junctions.py, tested by tests/test_drawn_junctions.py).
     - The make junctions table (Crossings, load mismatch and mismatch, section Neutraliser junctions as drawn), on commit 004fbc8, whose circuits and layout are those of 2ea39a8. Both netlists meet gain, gain_band and s11 at every corner. The drawn junctions give 0.32 dB more gain at ss_hot (12.30 against 11.97 dB) and 0.14 dB more at tt, and S11 at ff_cold reads -15.01 dB on the tool's netlist and -14.84 dB with the drawn junctions. The item stays in the pending list.
   * - R30
     - At ss_hot the least-damped root was at 50.1 GHz with no bias line (0.111), from a capacitance-only extraction and a lumped balun, and the loop estimates stopped at the tap entries, so the VSS return from each damper to the pair was in no row.
     - medium
     - Each damper's loop estimate is closed through the VSS frame to the pair's strap (66.6 pH for the decoupler, 40.1 pH for the GCT damper), and cmstab puts it in series with the damper branch (Layout, section Damper loop inductance). The datasheet states the band in which the models hold (section Band of the models).
     - The damping row with the frame return reads 0.1075 at ff_hot, the gate loop at 10.9 GHz with 2 nH of bias line, as at tt and ff_cold. With pa_bias and pa_clamp drawn as a floor plan the slow corners' least-damped root is a gate mode at 9.44 GHz with no bias line (0.1134 at ss_hot). Roots near 58 and 70 GHz are still in the solver's band, damped at 0.130 or more (the element values of the run's cmstab logs solved again for every root). Over 30 mismatch samples at ss_hot the damping reads 0.1113 to 0.1143 (make mismatch on commit 77982c5). The 0.12 goal is missed, and the decoupler's 66.6 pH is over the 50 pH loop budget. Both are in the pending list.
   * - R31
     - The fast-charge rows were labelled extracted but ran on pa_clamp's schematic alone. PD levels of 0.7 and 0.3 VDD were stated and never benched. The design review's figures predated the run it named, VDB_MAX was not listed, and budget rows stood in the pending list though nothing in the run failed under them.
     - medium
     - The fast-charge rows say that they come from pa_clamp's schematic alone, with FC loaded by pa_bias's gates and wiring. The clamp bench ramps PD slowly, and the rows pd_high_level (at most 0.7 VDD) and pd_low_level (at least 0.3 VDD) hold the levels at which it switches. The budgets are [[goal]] entries of signoff/divotpa.toml and signoff/pa_core.toml, the missed ones are in the pending list, and VDB_MAX is listed there. This review, the datasheet and the model guide name the run that gave their figures.
     - The run named at the top. PD switches at 0.515 to 0.553 VDD rising and 0.456 to 0.495 VDD falling. Four goals of the models configuration are met and three are missed (quiescent power 16.47 mW in the worst sample, damping 0.1075, output loss 1.256 dB), each with its pending entry, so the run ends SIGNOFF OPEN. The pending entries for the damping and quiescent goals now quote this run (0.107 at ff_hot near 10.9 GHz, 15.05 mW nominal and 16.47 mW in the worst of ten samples). They were brought up to date after it, so the run's own report still prints the earlier texts (0.110 at ss_hot near 50 GHz, and 15.03 mW nominal).
   * - R36
     - The wake record ended 230 ns after PD release, about three time constants at ss_cold, and took its final level while the output still rose. Run to 700 ns, wake-up at ss_cold was 153.4 ns, over the 150 ns row that the short record showed met at 126.9 ns, and the quiescent power settled near 15.1 mW, not 14.04.
     - critical
     - The wake record runs 600 ns past release and the idle record 900 ns. Each post fits one exponential to its record and fails when the last windows still drift from the fitted final value, or when the record is too short. With the fast gate-bias path (R26) the wake-up meets both the row and the 100 ns goal.
     - The wake and idle rows on settled records. Wake-up is 43.6 (ff_hot) to 77.1 ns (ss_cold), and the ss_cold record is 22 of the envelope's time constants long, its last windows within 0.001 dB of the fit. Quiescent power is 15.05 mW at tt nominal. tests/test_settled.py gives the posts a record that still rises, a short record and a garbled one, each of which must fail.
   * - R37
     - The GCT isolation resistor sets a floor. Without it the damping was 0.042, at 650 ohm 0.105 and at 1 kohm 0.111, and with the replica's own 1/gm of about 2.2 kohm the two alone take 26 to 32 ns into 8 to 10 pF.
     - high
     - The rows gate_tau and gate_tau_wake are at 40 ns, with goals at 30 ns. XRI stays at 0.87 to 1.07 kohm, and VB is not buffered. XRL's two unit fingers lower VB's impedance instead, and the servo's 4 to 1 mirror keeps the loop gain near its old value.
     - gate_tau is 26.32 ns and gate_tau_wake 26.44 ns at ss_cold, both within the 30 ns goals, with the damping row at 0.1075 (ff_hot) and the bias overshoot at 7.74% (ff_hot), under its 10% row.
   * - R38
     - IBIAS flows into the replica's drain, so at 1.08 V that drain must stay at or below 0.88 V while the pair's drains sit at 1.08 V. A replica at the pair's drain voltage would take the IBIAS source's headroom.
     - high
     - That option is dropped. The ratio is stated as the pair runs it (126.5) and held at the nine points of the core bench, as in R24.
     - pair_ratio from 121.09 to 131.93, at most 4.29% from 126.5. The IBIAS headroom is 0.2625 V at ss_cold and 0.252 V in the worst of ten samples there.
   * - R39
     - Two unit fingers give 5.7% one sigma of ratio mismatch, and 4% needs about twice the area, which at 50 uA runs each finger at under half the pair's current density. The drawing answers stress effects in silicon but does not move the simulated sigma.
     - medium
     - The budget is 6% one sigma over 30 samples, run outside CI by make ratio-mismatch. IBIAS is not multiplied on chip.
     - make ratio-mismatch on commit 004fbc8, whose circuits and layout are those of 2ea39a8, reads 4.21% one sigma at tt, from 114.9 to 133.7 over 30 samples with a mean of 124.86 against 126.19 nominal (Layout, section The replica), within the 6% bound.
   * - D1
     - Psat, read at 7 dBm input, stood as met; the ripple rows were called settling.
     - medium
     - Psat rows name their input; ripple rows say ripple.
     - Sweep at ss_hot, commit 03d8ba7: 11.47 dBm at 3 dBm input.
