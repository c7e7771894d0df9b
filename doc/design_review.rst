Design review
=============

The plan was reviewed before any circuit existed, and the cases below were worked by hand. This table keeps each case with its severity, the fix that the design carries, and the test or run of this project that covers it. Figures are from the whole sign-off runs of 2026-12-22 on commit fbbb89c, with pa_core simulated from its extracted layout, unless another run is named.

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
     - The damping row at every corner (0.111 to 0.122). The mode is real: with a VSS shield drawn under the GCT damper's capacitor (the planted layout fault gct_damper_shield, signoff sim cmstab on the patched layout of commit e01f413) the least damping is 0.039 at ss_hot, near 11.6 GHz, and the faults check expects the damping row to fail.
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
     - The output_loss row at every corner (1.19 to 1.23 dB, benches/outloss.sp).
   * - R6
     - Gain at ss_hot does not close at 3 mA a side.
     - high
     - 225 fingers a side at the replica's current density, about 5.6 mA a side at tt, with the pair neutralised and the networks retuned (doc/failures.rst, attempts 6 to 11).
     - The gain, P1dB and function rows at every corner they name: 12.13 dB, 9.02 dBm and 11.84 dB at ss_hot on the extracted core. Quiescent power is 14.37 mW at tt in the worst sample, over the 14 mW budget and within the row (signoff/pending, with three attempts in doc/failures.rst).
   * - R7
     - The replica may leave no headroom for the IBIAS source at 1.08 V and -40 C.
     - high
     - A servo holds the replica's drain below VB (R14).
     - The ibias_headroom row at every corner (0.289 V at ss_cold) and the ibias_headroom_mismatch row (0.278 V worst of ten samples at ss_cold).
   * - R8
     - The end of the fast-charge phase kicks the common mode after 30 ns.
     - high
     - The phase ends by 21 ns at its slowest corner, and the bypass switch turns off slowly.
     - The cm_pd_step row (26 ns at tt, the worst corner) and the clamp bench's fast_charge_end rows (20.7 ns at ss_cold).
   * - R9
     - The gate-to-drain voltage passes 3.3 V at the top of the input sweep at ff_cold.
     - medium
     - The rated input is 3 dBm, where the peaks hold the 3.0 V of the kit's model cards (R23). The sweep goes on to 7 dBm for P1dB and Psat, and the peaks are judged up to the rated input.
     - The vds_peak, vgd_peak and vgs_peak rows (2.77 V worst, vds at ff_cold), and the overstress bench with PD high and the rated input at every corner (1.95 V worst, vgd at ff_hot). The datasheet states the pair's length against the rating condition.
   * - R10
     - CI time overruns once the core is extracted.
     - medium
     - A 20-level sweep of 240 ns and a wake run to 250 ns. The extracted core's 877 fingers are merged where they are exactly in parallel, to 51 instances, before they are simulated.
     - doc/layout.rst, Simulating the extracted core: about 0.98 ms a timepoint in the sweep at tt, and 5 min 21 s for the whole CI run of commit d0b0ef0 on eight cores.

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
     - pa_core is drawn, checked and extracted as one block: signoff/pa_core.toml (DRC, LVS, extraction and the pair_ratio row), and every row of the models configuration simulates the extracted core. The replica XMR is drawn in the pair array's middle slots (Layout, section The replica).
   * - 2
     - Elements shared at a centre tap must enter the half-circuit at twice their impedance.
     - Held for the plan, and fixed. Tap.shared() doubles the tap's resistances and halves its capacitances, and design_half_circuit enters the bias line at twice its inductance and the package at twice its inductance and resistance. tests/test_halfcircuit.py checks the doubling, and compares the half-circuit with the full two-sided netlist (both transformer models, both tap networks at netlist value, the package) in an ngspice AC sweep from 0.3 to 60 GHz: gate and drain voltages agree within 1e-9 at 2 nH and 0.7 nH of bias line, so every mode seen at the gates and drains has the same natural frequency. With the gate tap left undoubled the responses differ by 31% and the least damping moves from 0.107 to 0.051 at 2 nH. On this design the error lowers the damping instead of raising it, but either direction misjudges the row. The ringing of the two-sided netlist is not compared, because its many overlapping modes make a transient fit less exact than the AC comparison.
   * - 3
     - The solver read damper values from the cell netlists, not at the corner.
     - Held, and fixed. cmstab measures the admittance of each centre-tap network in the same ngspice run and fits its elements there. The fits showed the effect: with rsil the GCT damper read 71.7 ohm at ff_cold and 146 ohm at ss_hot (104 ohm at tt), and damping fell to 0.077 at ff_cold. Both dampers are now rppd, and the GCT damper reads 102 to 122 ohm over the corners.
   * - 4
     - No bench could see a common-mode oscillation while the PA delivers power.
     - Already handled, and sharpened. The sweep takes the drain common mode over the last ten carrier periods of every level after the first, and the cm_residue row holds its second difference over successive periods under 2 mV. The first difference read 3.4 mV at tt from the bias still settling after each level step, with no spectral line off the carrier harmonics, so the second difference, which cancels a linear drift, is used, and the levels were lengthened from 8 to 12 ns (doc/failures.rst). The row caught tunings that oscillated differentially near 2.3 GHz at ff_cold while the retune for ss_hot was searched. Worst 1.89 mV at ff_cold.

Review of the first transistor circuit
--------------------------------------

The first circuit was measured with runs of its own (S-parameters of the whole divotpa, a differential kick into the drains, a common-mode kick into GCT, AC runs with wiring added), and the plan's second revision was reviewed against them. Figures below are from the whole sign-off runs of 2026-12-22 on commit fbbb89c, on the extracted core, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R11
     - The differential mode rang at 2.24 GHz with a damping ratio of 0.016 at ff_cold and oscillated into a 100 ohm load; |S22| exceeded 1 at the carrier.
     - critical
     - The pair is neutralised by 21 off sg13_hv_nmos devices of its own finger a side, gate on one side and source and drain on the other side's drain.
     - The sparam rows mu_min (1.0039 or more from 0.1 to 30 GHz) and s12 (-42.4 dB or less), and the dmkick row (0.118 or more), at every corner. The VSWR-2 kicks at eight phases (make vswr, doc/crossings.rst) read 0.101 or more on the extracted core with the snubber in pa_match.
   * - R12
     - Gain at ss_hot was read on the skirt of a regenerative mode, and S11 at ff_cold was -1.4 dB.
     - high
     - Neutralisation and a retune of the balun, the drain tuning and pa_match (doc/failures.rst, attempts 6 to 11).
     - The gain_band row (11.84 dB worst, ss_hot) and the s11 row (-13.55 dB worst, ff_cold) at every corner. The balun was retuned to 0.75 and 2.95 nH for the extracted core's gate capacitance (doc/failures.rst).
   * - R13
     - Extracted wiring costs more than the schematic's margin.
     - high
     - 1.19 dB of gain margin at ss_hot on the schematic, and a gate bus fed from its centre on TopMetal1 in the drawn core.
     - Every row on the extracted core, which holds 398 fF on each gate and 331 fF on each drain (doc/layout.rst). Gain at ss_hot is 12.13 dB and P1dB 9.02 dBm. The extraction's wiring on GCT first took the least damping to 0.047, which the isolation of the bias side mended (doc/failures.rst).
   * - R14
     - Bias headroom under mismatch at ss_cold fell to 0.193 V.
     - medium
     - IBIAS flows straight into the replica's drain, which a servo (a sense device, a PMOS mirror and a diode-connected unit finger on VB) holds below VB, so the PMOS switch and the replica's own VGS no longer stand in the headroom. Its loop crosses over at 20 to 59 MHz with 69 to 84 degrees of phase margin (AC runs while designing, not committed).
     - The ibias_headroom_mismatch row, ten samples at ss_cold (0.284 V worst, 0.286 V nominal), and the bias_loop_overshoot row at every corner (4.45% worst, ff_cold).
   * - R15
     - The common-mode residue cannot see a differential oscillation.
     - medium
     - As R11.
     - The dmkick row and mu_min.
   * - R16
     - P1dB was resolved more coarsely than its margin.
     - medium
     - 0.5 dB level steps from -2 to +4 dBm.
     - Partly covered. A run at twice the density moved P1dB at ss_hot by 0.2 dB, because each level is measured before the gate bias has settled from the previous step (doc/failures.rst). The sweep reads P1dB low, on the safe side of the row. Listed in signoff/pending (p1db_resolution).
   * - R17
     - The pair's length of 0.45 um against the kit's rating condition for 0.6 um.
     - medium
     - One attempt at 0.6 um gave 8.18 dB of gain at ss_hot, so the pair stays at 0.45 um. The datasheet states the rating condition and the peaks that the rows hold.
     - The vds_peak, vgd_peak and vgs_peak rows, and doc/datasheet.rst, Absolute limits.
   * - R18
     - Neutralisation sized against the schematic's Cgd would be wrong on the extracted core.
     - high
     - The neutralising devices are the pair's own finger, so their overlap moves with the pair's over corners and with pre_layout=0. Their overlap capacitance per device is 2.15 times the pair's Cgd on the schematic and 2.19 times with pre_layout=0 (an AC run of one device of each kind at tt).
     - The s12 row at every corner on the extracted core (-42.37 dB worst, ff_cold).
   * - R19
     - Over- and under-neutralisation fail at opposite corners, and mu alone cannot see an unstable terminated circuit.
     - high
     - A time-domain kick beside mu.
     - The dmkick row at every corner on the extracted core (0.118 worst, ss_cold).
   * - R20
     - Capacitance-only extraction cannot see the damper loops' inductance.
     - high
     - Each damper is drawn at its centre-tap entry with a local VSS return. The loop estimates from the drawn bars are 3.0 pH (decoupler) and 9.4 pH (GCT damper) closed at the entry, and 65.4 and 40.1 pH with the return through the VSS frame to the pair's strap, with Ruehli's partial-inductance sum of straight bars (doc/layout.rst).
     - cmstab puts each estimate in series with its damper branch, so the damping row includes them (0.111 worst, ss_hot).
   * - R21
     - A Rapp curve cannot follow a gain that expands before it compresses, and a smoothness fitted near the knee uses the figure that it is compared with.
     - high
     - The model's smoothness comes from two levels at 6 dB and 0 dB below its saturated output, each parameter from its own block run (doc/model.rst), and the bench prints the gain difference at 8 dBm output and the transistor gain's rise above small signal. The neutralised, extracted core does not expand at any corner (gain_expansion_db 0), so the model has no expansion term.
     - The model_p1db row at every corner (0.25 dB worst, ss_cold; gain difference at 8 dBm 0.12 dB or less). The circuit fault replica_length in signoff/pa_core.toml moves the model's supply current from 11.65 to 15.31 mA and its gain from 14.30 to 15.22 dB at tt, and the pair_ratio row catches it.
   * - R22
     - A layout fault of a few tens of fF cannot move mu.
     - medium
     - The layout fault is a Metal4 VSS shield under the GCT damper's capacitor, which LVS does not see and which bypasses the damper's rppd. A damper's rppd drawn at a third of its length could not serve, because the sign-off's extraction compares resistor sizes and refuses the layout.
     - The [[fault]] entry gct_damper_shield, caught by the damping row (0.039 at ss_hot on the patched layout).
   * - R23
     - The device peaks were held to 3.3 V while the kit's model cards declare 3.0 V.
     - medium
     - The peak rows are at 3.0 V, judged up to a rated input of 3 dBm, and with PD high at the rated input.
     - The vds_peak, vgd_peak, vgs_peak and pd_*_peak rows at every corner (2.77 V worst, vds at ff_cold). The datasheet states that every drain passes the cards' 1.6 V VDB limit on every cycle, which disagrees with the process specification's 12 V junction breakdown.
