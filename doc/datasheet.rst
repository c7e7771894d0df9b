divotpa datasheet
=================

divotpa is a 2.45 GHz transformer-coupled push-pull PA driver, a hard macro on IHP SG13G2 for a duty-cycled radio SoC. It delivers at least 8 dBm of output P1dB into 50 ohm from 1.08 to 1.32 V over -40 to 105 C, powers down to under 1 uA, and wakes within 80 ns of PD falling. A single-ended 50 ohm input drives a lumped balun into the gates of a neutralised pair of thick-oxide nMOS, whose drains drive a lumped output transformer and pa_match into the 50 ohm load. The pair is biased from a replica of its own finger, drawn as the two inner fingers of a diffusion in the middle of the pair's array, and both centre taps carry a common-mode damper sized with a root solver on the common-mode half-circuit.

Every figure below names where it comes from. "Extracted" means the extracted layout of pa_core with pa_match and the transformers as schematics. The other sources are the schematic and the behavioural model. Unless another run is named, the figures are from the whole sign-off runs of 2026-12-23 on commit 2ea39a8 (``signoff run signoff/divotpa.toml`` and ``signoff run signoff/pa_core.toml``), which is the design as it ships. The first ended SIGNOFF OPEN, with its 35 rows met and the stretch row damping_2cw missed, because three of the design's own budgets are missed (see Not run), and the second SIGNOFF PASS. The sign-off prints "met on the schematic" beside rows of the extracted core, because pa_match has no layout.

The balun is 0.7 nH primary and 2.85 nH secondary. It was retuned from 0.75 and 2.95 nH for the gate capacitance that the widened supply straps of the pair added, which had taken S11 at ff_cold to -10.97 dB in the whole sign-off run of commit 4d2c599 (Design failures, section Input match on the extracted core). With the retuned balun the sweep reads P1dB at ss_hot 0.26 dB lower than in that run (9.31 against 9.57 dBm), and the small-signal gain there 0.13 dB higher (11.97 against 11.85 dB).

Block diagram
-------------

.. code-block:: text

    RFIN ──┐  balun_in          pa_core (drawn)                      xfmr_out        ┌── RFOUT
   50 ohm  │  P1:S, CT ── GP ── pa_pair (225 + 225 fingers, ── DP ──  CT, P:S ──────┤ pa_match
           │           ── GN ──  neutralisers, replica)     ── DN ──               └ (tuning, snubber)
           └─ VSS      CT                                           CT = DCT ── VDD
                       │ bias line, 0 to 2 nH                        │
                       GCT ── GCT damper ── XRI ── GB: pa_bias        pa_decap (damper)
                       │                          (servo, fast charge)
                       pa_clamp (PD buffer, gate clamp, fast-charge pulse) ── PD, IBIAS

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - RFIN
     - RF input
     - Single-ended, 50 ohm, ground-referenced through the balun's primary
   * - RFOUT
     - RF output
     - Single-ended into 50 ohm, DC at VSS through the output transformer's secondary
   * - PD
     - digital input
     - High powers the macro down, and low starts the fast-charge phase and then normal operation
   * - IBIAS
     - bias input
     - 50 uA sourced by the SoC's PMOS mirror from VDD. The macro keeps at least 0.2 V of headroom for it
   * - VDD
     - supply
     - 1.08 to 1.32 V, for the output transformer's centre tap and the core's logic
   * - VSS
     - ground
     - Substrate and every return

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.08 to 1.32 V
     - Checked at the five corners: tt 1.2 V 27 C, ss_hot 1.08 V 105 C, ss_cold 1.08 V -40 C, ff_hot 1.32 V 105 C, ff_cold 1.32 V -40 C
   * - Temperature
     - -40 to 105 C
     -
   * - IBIAS
     - 50 uA
     - The pair carries 126.5 times IBIAS a side as stated, within 10% at every corner and at both supply ends (see Electrical characteristics)
   * - PD high, low
     - 0.7 VDD or more, 0.3 VDD or less
     - The input switches at 0.515 to 0.553 VDD rising and 0.456 to 0.495 VDD falling, which the pd_high_level and pd_low_level rows hold inside these levels. The benches drive PD through about 100 ohm with 100 ps edges
   * - Carrier
     - 2.40 to 2.4835 GHz
     - Tuned for 2.45 GHz
   * - Bias line, balun centre tap to GCT
     - 0 to 2 nH
     - The range over which the common-mode damping is shown
   * - Load
     - 50 ohm, or any load of VSWR 2
     - Outside CI, the differential kick into VSWR 2 at eight phases (Crossings, load mismatch and mismatch, section Load mismatch)

Absolute limits
---------------

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Limit
     - Value
     - Note
   * - Rated input
     - 3 dBm available
     - Up to it the pair's VDS, VGD and VGS stay within the 3.0 V safe-operating-area limits of the kit's sg13_hv_nmos model cards at every corner, PD low or high (worst 2.76 V, vds at ff_cold)
   * - Load VSWR
     - 2, any phase
     - No differential mode grows. The least damping ratio is 0.102 at 90 degrees (40 + j30 ohm) at ff_cold, from make vswr on commit 84ba9c6, whose circuits, benches and layout are those of 2ea39a8
   * - Supply
     - 1.32 V
     - The highest supply simulated

The pair's length of 0.45 um is the thick-oxide device's minimum. The process specification (section HV-NMOS) states the 3.3 V maximum for lengths of 0.6 um and more and characterises the 0.45 um device at 3.3 V, as the design's plan records it. The specification itself was not read for this datasheet. One attempt at 0.6 um gave 8.18 dB of gain at ss_hot on the schematic, so the pair stays at 0.45 um, and the peak rows above hold its voltages to the model cards' 3.0 V.

Every drain swings past the model cards' 1.6 V limit on drain-to-bulk voltage (VDB_MAX) on every cycle, even at small signal, because the drains sit at VDD. That limit disagrees with the 12 V junction breakdown that the process specification gives (Design review, R23). No row judges it, and the sign-off's pending list carries it as not met (vdb_max).

Electrical characteristics
--------------------------

The limits are the specification's rows and the project's own. Worst is the worst value over the five corners, and over the mismatch samples where a row has them, with its corner. Typical is the value at tt. The pair's ratio is judged by the core bench of signoff/pa_core.toml at nine points, the five corners and the slow process at 1.32 V and the fast process at 1.08 V, each hot and cold. Its IBIAS comes from the bench's PMOS mirror and reads 47.4 to 50.2 uA, so the pair's current spreads a little more than its ratio.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 16

   * - Characteristic
     - Limit
     - Worst
     - Corner
     - Typical
     - From
   * - Small-signal gain, 50 ohm to 50 ohm, 2.45 GHz
     - 10 dB min
     - 11.97 dB
     - ss_hot
     - 14.07 dB
     - extracted
   * - Gain from 2.40 to 2.4835 GHz
     - 10 dB min
     - 11.72 dB
     - ss_hot
     - 13.77 dB
     - extracted
   * - Output P1dB, 2.45 GHz
     - 8 dBm min
     - 9.31 dBm
     - ss_hot
     - 10.99 dBm
     - extracted
   * - Saturated output power (stretch), the sweep's highest output, read at 7 dBm input, 4 dB over the rated input. At the rated 3 dBm input the output at ss_hot is 11.47 dBm, under 12 dBm, so the stretch row is missed within the rating (``signoff sim signoff/divotpa.toml sweep --corner ss_hot`` on commit 03d8ba7, whose circuits, benches and layout are those of 2ea39a8)
     - 12 dBm min
     - 12.51 dBm at 7 dBm input
     - ss_hot
     - 13.81 dBm at 7 dBm input
     - extracted
   * - PAE at 8 dBm output
     - 18% min
     - 23.2%
     - ff_hot
     - 25.8%
     - extracted
   * - Input reflection S11, 2.45 GHz
     - -10 dB max
     - -15.01 dB
     - ff_cold
     - -24.33 dB
     - extracted
   * - Reverse transmission S12, 2.45 GHz
     - -20 dB max
     - -42.32 dB
     - ff_cold
     - -44.04 dB
     - extracted
   * - Stability factor mu, 0.1 to 30 GHz
     - 1 min
     - 1.0039
     - ss_cold
     - 1.0045
     - extracted
   * - Differential damping after a drain kick, 50 ohm
     - 0.1 min
     - 0.114
     - ss_cold
     - 0.116
     - extracted
   * - Common-mode damping, solver, bias line 0 to 2 nH
     - 0.1 min
     - 0.1075
     - ff_hot
     - 0.1182
     - extracted
   * - Common-mode damping, twice the balun's winding capacitance (stretch)
     - 0.1
     - 0.088 (missed)
     - ss_hot
     - 0.097
     - extracted
   * - Common-mode damping after a kick into GCT, 2 nH
     - 0.1 min
     - 0.124
     - ff_hot
     - 0.132
     - extracted
   * - Common-mode ripple under drive, every sweep level
     - 2 mV max
     - 1.52 mV
     - ff_cold
     - 0.51 mV
     - extracted
   * - Wake-up, PD release to within 1 dB of the settled output, -10 dBm tone
     - 150 ns max
     - 77.1 ns
     - ss_cold
     - 56.7 ns
     - extracted
   * - Gate-bias time constant at GCT after a drive step from -25 to 3 dBm
     - 40 ns max
     - 26.3 ns
     - ss_cold
     - 19.9 ns
     - extracted
   * - Gate-bias time constant at GCT after the fast-charge phase
     - 40 ns max
     - 26.4 ns
     - ss_cold
     - 19.4 ns
     - extracted
   * - Fast-charge phase end after PD release, first wake and after a 20 ns power-down
     - 25 ns max
     - 21.5 ns
     - ss_cold
     - 14.8 ns
     - schematic, pa_clamp alone
   * - PD level that powers the macro down, slow rising PD
     - 0.7 VDD max
     - 0.553 VDD
     - ss_cold
     - 0.523 VDD
     - schematic, pa_clamp alone
   * - PD level that wakes the macro, slow falling PD
     - 0.3 VDD min
     - 0.456 VDD
     - ss_cold
     - 0.490 VDD
     - schematic, pa_clamp alone
   * - Drain common-mode ripple after PD release, no RF input: time until the ripple stays under 2 mV peak-to-peak about a straight line over 2 ns windows. The figure is a whole number of windows
     - 30 ns max
     - 28 ns
     - tt
     - 28 ns
     - extracted
   * - Drain common-mode ripple after a 5% supply step, no RF input, read as after PD release: only the first 2 ns window is over 2 mV
     - 30 ns max
     - 2 ns
     - every corner
     - 2 ns
     - extracted
   * - Settled transient gain after PD release, -10 dBm
     - 10 dB min
     - 11.86 dB
     - ss_hot
     - 13.97 dB (13.73 dB, worst of 6 samples)
     - extracted
   * - Quiescent power, VDD and IBIAS, PD low
     - 20 mW max at tt
     - 16.47 mW
     - tt, worst of 10 samples
     - 15.05 mW
     - extracted
   * - Power-down current, VDD and IBIAS
     - 10 uA max at ff_hot
     - 0.51 uA
     - ff_hot
     -
     - extracted
   * - Bias headroom VDD - V(IBIAS)
     - 0.2 V min
     - 0.252 V
     - ss_cold, worst of 10 samples
     - 0.464 V
     - extracted
   * - Overshoot of VB after a 5% IBIAS step
     - 10% max
     - 7.74%
     - ff_hot
     - 4.89%
     - extracted
   * - Pair current over IBIAS, each side, stated as 126.5
     - 113.9 to 139.2
     - 121.1 to 131.9
     - ss_hot to ff_cold, of 9 points
     - 126.2
     - extracted, pa_core alone
   * - Distance of the pair's ratio from 126.5
     - 10% max
     - 4.29%
     - ff_cold
     - 0.25%
     - extracted, pa_core alone
   * - Pair current, each side, PD low
     - none
     - 5.75 to 6.59 mA
     - ss_cold to ff_cold, of 9 points
     - 6.23 mA
     - extracted, pa_core alone
   * - Peak VDS, VGD, VGS up to the rated input
     - 3.0 V max
     - 2.76, 2.68, 1.40 V
     - ff_cold, ff_cold, ss_cold
     - 2.35, 2.25, 1.32 V
     - extracted
   * - Peak VDS, VGD, VGS with PD high at the rated input
     - 3.0 V max
     - 1.39, 1.93, 0.61 V
     - ff_hot, ff_hot, ff_hot
     - 1.23, 1.71, 0.57 V
     - extracted
   * - Output network loss, xfmr_out with pa_match
     - 1.3 dB max
     - 1.256 dB
     - ss_cold
     - 1.245 dB
     - schematic (passive)
   * - Model P1dB against the transistors
     - 1 dB max
     - 0.11 dB
     - ss_cold
     - 0.09 dB
     - model against extracted

The wake-up and quiescent figures are read from settled records. The wake record runs 600 ns past PD release and the idle record 900 ns, each is fitted with one exponential, and the bench fails when the last windows still drift from the fitted final value. At ss_cold the wake record is 22 of the envelope's time constants long.

Mismatch
--------

The samples have fixed seeds and run on the extracted core. The sign-off runs ten at tt for the quiescent power (14.25 to 16.47 mW, mean 14.99 mW, 4.9% one sigma), ten at ss_cold for the bias headroom (0.252 to 0.274 V) and six at tt for the transient gain (13.73 to 13.93 dB). The spread of the quiescent power is wider than the 3.3% one sigma of the earlier bias path, and two of the ten samples lie above 16 mW.

Outside CI, 30 more samples of each case below were run on the design of 2ea39a8. Each target ran on a later commit whose circuits, benches and layout are those of 2ea39a8, and its table names that commit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 26 14

   * - Figure
     - Corner
     - Nominal
     - 30 samples
     - Result
   * - Pair current over IBIAS (make ratio-mismatch, commit 004fbc8)
     - tt
     - 126.19
     - 114.9 to 133.7, mean 124.86
     - 4.21% one sigma, within the 6% bound
   * - S11 (make mismatch, commit 77982c5)
     - ff_cold
     - -15.01 dB
     - -16.07 to -13.81 dB
     - 30 of 30 meet the row
   * - Common-mode damping, solver (make mismatch, commit 77982c5)
     - ss_hot
     - 0.11335
     - 0.11129 to 0.11429
     - 30 of 30 meet the row
   * - Common-mode damping, twice the winding capacitance (stretch)
     - ss_hot
     - 0.08781
     - 0.08664 to 0.08832
     - 0 of 30 meet the stretch row, as nominally

The pair's ratio is in Layout, section The replica, and the others in Crossings, load mismatch and mismatch, section Mismatch. The damping row's worst corner is ff_hot, where it was not sampled. The extracted core's parallel fingers are merged, so each group of them draws one offset for its mean (Layout, section Simulating the extracted core).

Behavioural model
-----------------

models/divotpa.va is a Verilog-A model of the macro, compiled by OpenVAF, for system simulations, described in the Behavioural model guide. Its parameters come from short runs of the transistor circuit at the same corner, and it has no events. Against the transistors' power sweep at the same corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB transistors
     - P1dB model
     - Difference
     - Gain difference at 8 dBm
   * - tt
     - 10.99 dBm
     - 11.07 dBm
     - 0.09 dB
     - -0.04 dB
   * - ss_hot
     - 9.31 dBm
     - 9.25 dBm
     - 0.06 dB
     - 0.00 dB
   * - ss_cold
     - 10.06 dBm
     - 10.17 dBm
     - 0.11 dB
     - -0.05 dB
   * - ff_hot
     - 11.92 dBm
     - 11.94 dBm
     - 0.02 dB
     - -0.04 dB
   * - ff_cold
     - 12.68 dBm
     - 12.76 dBm
     - 0.08 dB
     - -0.03 dB

The model carries no AM-PM and no gain expansion. At tt the transistors' phase rises by 11.8 degrees from small signal to -3 dBm input and falls back to -1.8 degrees at +7 dBm, so the model's phase error reaches 11.8 degrees near compression. In the run above the transistors' gain does not rise above its small-signal value at any corner. The phase figures are from the model records written from the model bench of the run above (Behavioural model guide, section Records).

Band of the models
------------------

The balun and the output transformer are lumped models. Each winding has a series resistance fixed to give Q of 10 at 2.45 GHz, a coupling of 0.75, and its inter-winding and end capacitance at a few nodes, so its loss does not grow with frequency as a drawn winding's does and it has no distributed resonance of its own. The extraction of pa_core is capacitance only, so the wiring's resistance and inductance are missing, apart from the two damper loops that are estimated from the drawn geometry (66.6 pH for the decoupler and 40.1 pH for the GCT damper). At the carrier and through the band these models are what the design was tuned on, and the figures there hold as far as the lumped windings hold.

The stability figures reach far higher. The sparam bench judges mu up to 30 GHz, and the root solver judges common-mode roots below 200 GHz. In the run above the least-damped common-mode root is the gate loop at 10.9 GHz with 2 nH of bias line (tt, ff_hot and ff_cold) or a gate mode at 9.44 GHz with no bias line (ss_hot and ss_cold). The element values that the run's cmstab logs print, solved again for every root over the same sweep of the bias line, also hold roots near 58 and 70 GHz, damped at 0.130 or more (0.130 at 58 GHz at ss_hot). Every figure above a few times the carrier (mu_min, the damping rows, cmring and the stretch row) therefore rests on lumped windings and a capacitance-only extraction. It tells you what these models do, not what the silicon will do. Confirming those figures needs electromagnetic models of the drawn balun and output transformer that hold to about 100 GHz, with their frequency-dependent loss and distributed capacitance, an extraction of the core's wiring resistance and inductance in place of the loop estimates, and the solver and the kick benches run again on them.

Plots
-----

.. figure:: sweep.png

   Output power against input power, and gain against output power, at the five corners (extracted).

.. figure:: pae.png

   Power-added efficiency against output power (extracted).

.. figure:: sparam.png

   S-parameters and the stability factor mu from 0.1 to 30 GHz (extracted).

.. figure:: wake.png

   Output envelope after PD release at ss_cold and tt (extracted).

.. figure:: cmroots.png

   The solver's least common-mode damping against bias-line inductance, with the transistor kick at 2 nH (extracted).

.. figure:: model.png

   The behavioural model against the transistors at the five corners, and AM-PM at tt.

.. figure:: layout.png

   pa_core as drawn.

The plots other than the layout are drawn by ``make plots`` (doc/plots.py) from the run named at the top, and ``make layout-plot`` draws the layout.

Not run
-------

- The sweep's 12 ns levels end before the gate bias has recovered from each drive step (time constant 22.8 ns at ss_hot), so P1dB is not yet resolved to 0.1 dB. With the old 75 ns bias path, 40 ns levels read 9.49 to 9.60 dBm at ss_hot where the sweep read 9.02 dBm (Design failures, section P1dB and the sweep's level steps). Settled levels have not been run on the design of the run above, and the item stays in the pending list (p1db_resolution).
- Wiring resistance and inductance, as described under Band of the models. The pair's gate resistance is the kit's per-instance figure, 0.19 ohm a side on the extracted core against 0.93 ohm on the schematic (make gate-resistance, 2026-12-22, before the straps were widened). The wiring's own estimate is in Layout, section Extracted pair.
- The junctions of the neutralising devices. The sign-off's extraction gives each drain about 190 fF more junction than is drawn. ``make junctions`` runs gain and sparam with the drawn values outside the sign-off (Crossings, load mismatch and mismatch, section Neutraliser junctions as drawn). On commit 004fbc8, whose circuits are those of 2ea39a8, both netlists meet gain, gain_band and s11 at every corner. With the drawn junctions the gain at ss_hot is 0.32 dB higher (12.30 dB) and S11 at ff_cold reads -14.84 dB.
- No noise, no harmonics into the load, and no temperature or supply law of the behavioural model between the corners (Behavioural model guide, section What the model leaves out).
- The power-down current is judged at ff_hot alone and the quiescent power at tt alone, as the specification sets them. ``make crossings`` on commit 84ba9c6, whose circuits are those of 2ea39a8, reads them at five more combinations at 1.08 V (Crossings, load mismatch and mismatch, section Crossings): at most 0.46 uA and 13.45 mW. The same run reads the damping row at 0.1068 at ss_bcs_1v08_hot, a little under its least at the five corners, and misses the stretch row damping_2cw at both ff_wcs crossings.
- The drain-to-bulk voltage is not held to the model cards' 1.6 V, as stated under Absolute limits.

The design's own budgets are goals of the two sign-off configurations. In the run above the goals for wake-up (77.1 ns against 100 ns), both gate-bias time constants (26.3 and 26.4 ns against 30 ns), power-down current (0.51 uA against 1 uA) and the pair's ratio (4.29% from 126.5 against 6%) are met. Three are missed: quiescent power (16.47 mW in the worst of ten samples at tt and 15.05 mW nominal, against 14 mW), common-mode damping (0.1075 at ff_hot against 0.12) and output network loss (1.256 dB at ss_cold against 1.2 dB). These, the drain load, the damper loop of the decoupler, the extracted transistor count, the sweep's P1dB resolution, the stretch rows damping_2cw and psat at the rated input, the extractor's junctions and VDB_MAX are listed in the sign-off's pending list, and the attempts at each are in Design failures.
