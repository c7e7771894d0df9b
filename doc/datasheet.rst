divotpa datasheet
=================

divotpa is a 2.45 GHz transformer-coupled push-pull PA driver, a hard macro on IHP SG13G2 for a duty-cycled radio SoC. It delivers at least 8 dBm of output P1dB into 50 ohm from 1.08 to 1.32 V over -40 to 105 C, powers down to under 1 uA, and wakes within 150 ns of PD falling. A single-ended 50 ohm input drives a lumped balun into the gates of a neutralised pair of thick-oxide nMOS, whose drains drive a lumped output transformer and pa_match into the 50 ohm load. The pair is biased from a replica of its own finger, drawn in the pair's array, and both centre taps carry a common-mode damper sized with a root solver on the common-mode half-circuit.

Every figure below names where it comes from: the extracted layout of pa_core with pa_match and the transformers as schematics ("extracted"), the schematic, or the behavioural model. Unless another run is named, the figures are from the whole sign-off run (``signoff run signoff/divotpa.toml`` and ``signoff run signoff/pa_core.toml``) of 2026-12-22 on commit fbbb89c.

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
     - Single-ended into 50 ohm; DC at VSS through the output transformer's secondary
   * - PD
     - digital input
     - High powers the macro down; low starts the fast-charge phase and then normal operation
   * - IBIAS
     - bias input
     - 50 uA sourced by the SoC's PMOS mirror from VDD; the macro keeps at least 0.2 V of headroom for it
   * - VDD
     - supply
     - 1.08 to 1.32 V; the output transformer's centre tap and the core's logic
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
     - The pair carries 121.9 to 132.4 times IBIAS a side
   * - PD high, low
     - above 0.7 VDD, below 0.3 VDD
     - Driven through about 100 ohm with 100 ps edges in every bench
   * - Carrier
     - 2.40 to 2.4835 GHz
     - Tuned for 2.45 GHz
   * - Bias line, balun centre tap to GCT
     - 0 to 2 nH
     - The range over which the common-mode damping is shown
   * - Load
     - 50 ohm, or any load of VSWR 2
     - Outside CI: the differential kick into VSWR 2 at eight phases (doc/crossings.rst)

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
     - Up to it the pair's VDS, VGD and VGS stay within the 3.0 V safe-operating-area limits of the kit's sg13_hv_nmos model cards at every corner, PD low or high (worst 2.77 V, vds at ff_cold)
   * - Load VSWR
     - 2, any phase
     - No differential mode grows; the least damping ratio is 0.101 (90 degrees, 40 + j30 ohm, at ff_cold; make vswr on commit c89b3d9)
   * - Supply
     - 1.32 V
     - The highest supply simulated

The pair's length of 0.45 um is the thick-oxide device's minimum. The process specification (section HV-NMOS) states the 3.3 V maximum for lengths of 0.6 um and more and characterises the 0.45 um device at 3.3 V, as the design's plan records it; the specification itself was not read here. One attempt at 0.6 um gave 8.18 dB of gain at ss_hot on the schematic, so the pair stays at 0.45 um, and the peak rows above hold its voltages to the model cards' 3.0 V.

Every drain swings past the model cards' 1.6 V limit on drain-to-bulk voltage (VDB_MAX) on every cycle, even at small signal, because the drains sit at VDD. That limit disagrees with the 12 V junction breakdown that the process specification gives, as the design review records it, and the design is not held to it.

Electrical characteristics
--------------------------

The limits are the specification's and the project's rows. Worst is the worst value over the five corners (and the mismatch samples where a row has them), with its corner; Typical is the value at tt.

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
     - 12.13 dB
     - ss_hot
     - 14.13 dB
     - extracted
   * - Gain from 2.40 to 2.4835 GHz
     - 10 dB min
     - 11.84 dB
     - ss_hot
     - 
     - extracted
   * - Output P1dB, 2.45 GHz
     - 8 dBm min
     - 9.02 dBm
     - ss_hot
     - 10.75 dBm
     - extracted
   * - Saturated output power (stretch)
     - 12 dBm
     - 12.50 dBm
     - ss_hot
     - 13.79 dBm
     - extracted
   * - PAE at 8 dBm output
     - 18% min
     - 23.3%
     - ff_hot
     - 26.0%
     - extracted
   * - Input reflection S11, 2.45 GHz
     - -10 dB max
     - -13.55 dB
     - ff_cold
     - -19.71 dB
     - extracted
   * - Reverse transmission S12, 2.45 GHz
     - -20 dB max
     - -42.37 dB
     - ff_cold
     - 
     - extracted
   * - Stability factor mu, 0.1 to 30 GHz
     - 1 min
     - 1.0039
     - ss_cold
     - 
     - extracted
   * - Differential damping after a drain kick, 50 ohm
     - 0.1 min
     - 0.118
     - ss_cold
     - 
     - extracted
   * - Common-mode damping, solver, bias line 0 to 2 nH
     - 0.1 min
     - 0.111
     - ss_hot
     - 0.122
     - extracted
   * - Common-mode damping, twice the balun's winding capacitance (stretch)
     - 0.1
     - 0.089 (missed)
     - ss_hot
     - 
     - extracted
   * - Common-mode damping after a kick into GCT, 2 nH
     - 0.1 min
     - 0.136
     - ff_cold
     - 0.148
     - extracted
   * - Common-mode ripple under drive, every sweep level
     - 2 mV max
     - 1.09 mV
     - ff_cold
     - 
     - extracted
   * - Wake-up, PD release to within 1 dB, -10 dBm tone
     - 150 ns max
     - 126.9 ns
     - ss_cold
     - 99.1 ns
     - extracted
   * - Fast-charge phase end after PD release
     - 25 ns max
     - 20.7 ns
     - ss_cold
     - 
     - extracted
   * - Drain common-mode settling after PD release
     - 30 ns max
     - 28 ns
     - tt
     - 28 ns
     - extracted
   * - Drain common-mode settling after a 5% supply step
     - 30 ns max
     - 2 ns
     - every corner
     - 2 ns
     - extracted
   * - Transient gain after PD release, -10 dBm
     - 10 dB min
     - 11.84 dB
     - ss_hot
     - 13.44 dB (worst of 6 samples)
     - extracted
   * - Quiescent power, VDD and IBIAS, PD low
     - 20 mW max at tt
     - 14.37 mW
     - tt, worst of 10 samples
     - 14.04 mW
     - extracted
   * - Power-down current, VDD and IBIAS
     - 10 uA max at ff_hot
     - 0.49 uA
     - ff_hot
     - 
     - extracted
   * - Bias headroom VDD - V(IBIAS)
     - 0.2 V min
     - 0.284 V
     - ss_cold, worst of 10 samples
     - 
     - extracted
   * - Overshoot of VB after a 5% IBIAS step
     - 10% max
     - 4.45%
     - ff_cold
     - 
     - extracted
   * - Pair current over IBIAS, each side
     - 90 to 140
     - 121.9 to 132.4
     - ss_hot to ff_cold
     - 126.8
     - extracted, pa_core alone
   * - Peak VDS, VGD, VGS up to the rated input
     - 3.0 V max
     - 2.77, 2.71, 1.40 V
     - ff_cold, ff_cold, ss_cold
     - 
     - extracted
   * - Peak VDS, VGD, VGS with PD high at the rated input
     - 3.0 V max
     - 1.40, 1.95, 0.62 V
     - ff_hot, ff_hot, ss_hot
     - 
     - extracted
   * - Output network loss, xfmr_out with pa_match
     - 1.3 dB max
     - 1.26 dB
     - ss_cold
     - 
     - schematic (passive)
   * - Model P1dB against the transistors
     - 1 dB max
     - 0.25 dB
     - ss_cold
     - 0.18 dB
     - model against extracted

Mismatch
--------

Fixed-seed mismatch samples, on the extracted core. The sign-off runs ten at tt for the quiescent power (13.70 mW mean, 3.3% one sigma, from 12.64 to 14.37 mW) and ten at ss_cold for the bias headroom (0.284 to 0.297 V); six at tt for the transient gain (13.44 to 13.88 dB). Outside CI, ``make mismatch`` ran 30 samples of sparam at ff_cold (S11 -14.25 to -12.50 dB, mu_min 1.0051 to 1.0052, gain over the band 14.55 to 15.49 dB) and of cmstab at ss_hot (least damping 0.1097 to 0.1112), on commit c89b3d9 (doc/crossings.rst). The extracted core's parallel fingers are merged, so each group of them draws one offset for its mean (doc/layout.rst).

Behavioural model
-----------------

models/divotpa.va is a Verilog-A model of the macro, compiled by OpenVAF, for system simulations (doc/model.rst). Its parameters come from short runs of the transistor circuit at the same corner, and it has no events. Against the transistors' power sweep at the same corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB transistors
     - P1dB model
     - Difference
     - Gain difference at 8 dBm
   * - tt
     - 10.75 dBm
     - 10.57 dBm
     - 0.18 dB
     - -0.08 dB
   * - ss_hot
     - 9.02 dBm
     - 8.82 dBm
     - 0.20 dB
     - -0.06 dB
   * - ss_cold
     - 9.82 dBm
     - 9.57 dBm
     - 0.25 dB
     - -0.12 dB
   * - ff_hot
     - 11.80 dBm
     - 11.56 dBm
     - 0.25 dB
     - -0.04 dB
   * - ff_cold
     - 12.49 dBm
     - 12.35 dBm
     - 0.14 dB
     - -0.03 dB

The model carries no AM-PM. At tt the transistors' phase rises by 12.8 degrees from small signal to -3 dBm input and falls back to -1.0 degrees at +7 dBm, so the model's phase error reaches 12.8 degrees near compression (the model records of the sign-off run above, doc/model.rst).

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

The plots are made by ``make plots`` (doc/plots.py) from the sign-off run named above, and the layout by ``make layout-plot``.

Not run
-------

- The sweep's 12 ns levels read P1dB low, by about 0.5 dB at ss_hot on the schematic against 40 ns levels. P1dB is not yet resolved to 0.1 dB (signoff/pending).
- Wiring resistance: the extraction is capacitance only. The pair's gate resistance is the kit's per-instance figure, 0.19 ohm a side on the extracted core against 0.93 ohm on the schematic (make gate-resistance), and the wiring's own estimate is in doc/layout.rst. The dampers' loop inductances, closed through the VSS frame at the pair's strap, are estimated from the drawn geometry (66.6 pH for the decoupler and 40.1 pH for the GCT damper) and entered in the solver, not extracted.
- The balun, the output transformer and the bias line are lumped models, and pa_match is simulated as a schematic.
- No noise, no harmonics into the load and no temperature or supply law of the behavioural model between the corners (doc/model.rst).
- The power-down current is judged at ff_hot alone and the quiescent power at tt alone, as the specification sets them; the crossings of doc/crossings.rst show both at five more combinations.
- The drain-to-bulk voltage is not held to the model cards' 1.6 V, as stated under absolute limits.
- The design's own budgets that are not met (quiescent power 14.04 mW against 14 mW, wake-up 126.9 ns against 100 ns, common-mode damping 0.111 against 0.12) are listed in signoff/pending with their attempts in doc/failures.rst.
