Behavioural model
=================

models/divotpa.va is a Verilog-A model of divotpa for system simulations in which the transistor circuit would be too slow. It has the ports of the macro, a 50 ohm input, a Rapp compression of the output, a 50 ohm output, the supply current, and a bias state that follows PD. Each corner is a model card, whose values the model bench takes from short runs of the transistor circuit at that corner. The model has no law in supply or temperature of its own.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function in the model
   * - RFIN
     - 50 ohm to VSS. Its voltage drives the output.
   * - RFOUT
     - The output behind 50 ohm, rated into a 50 ohm load.
   * - PD
     - High powers the model down. The threshold is half of V(VDD), with a width of 20 mV. PD draws no current.
   * - IBIAS
     - A resistor to VSS, whose conductance is scaled by the bias state, so that the bias current stops when PD is high.
   * - VDD
     - Draws the quiescent current with PD low and the power-down current with PD high.
   * - VSS
     - Reference of every port.

How it works
------------

The compression acts on the envelope of the input. The model forms the quadrature of the input, v_q = (dv_in/dt) / omega at the carrier of 2.45 GHz, so that v_in^2 + v_q^2 is the squared amplitude of a tone at every instant, with no ripple. A first-order filter of 1 ns (tau_env) gives the envelope state s. With x^2 = g^2 s / A_sat^2, where g is the small-signal voltage gain and A_sat the peak output at saturation into 50 ohm, the output into a matched load is

.. math::

   v_{out} = b \, \frac{g}{\left(1 + x^{2p}\right)^{1/(2p)}}
             \left(\cos\varphi \; v_{in} + \sin\varphi \; v_q\right)

for a tone, which is the Rapp curve with smoothness p, turned by the small-signal phase phi. The output is a Norton source behind r_out, so it is twice this value open-circuit. The bias state b follows PD through a first-order time constant tau_bias, from 0 with PD high to 1 with PD low, and it scales the output, the supply current between its two values and the IBIAS conductance. Nothing in the model switches on events, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but simulates them wrongly.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 36

   * - Parameter
     - Unit
     - Meaning
     - Source in the model bench
   * - gain_db
     - dB
     - Small-signal V(RFOUT)/V(RFIN) into 50 ohm, which is the transducer gain with the 50 ohm input
     - AC run at 2.45 GHz
   * - phase_deg
     - degree
     - Phase of V(RFOUT) on V(RFIN) at the carrier
     - AC run at 2.45 GHz
   * - psat_dbm
     - dBm
     - Saturated output into 50 ohm
     - 12 ns transient at +7 dBm available input, the top level of the power sweep
   * - smooth
     - none
     - Rapp smoothness p
     - Least-squares fit to two 12 ns levels whose linear output would lie 6 dB and 0 dB below psat_dbm. A level that reads at or up to 0.05 dB above its linear output is left out, and a larger excess stops the bench
   * - tau_bias
     - s
     - Bias time constant after a PD edge
     - A 250 ns wake transient of the transistors (benches/model_wake.sp), read as the wake bench reads its 1 dB wake time, over 2.22
   * - idd_on, idd_off
     - A
     - VDD current with PD low and with PD high
     - Idle transient of the idle bench
   * - r_ibias
     - ohm
     - V(IBIAS) / I(IBIAS) with PD low
     - Idle transient of the idle bench
   * - tau_env
     - s
     - Envelope filter, 1 ns
     - Fixed, far shorter than a sweep level and longer than a carrier period
   * - r_in, r_out
     - ohm
     - Input and output resistance, 50 ohm
     - Fixed
   * - freq
     - Hz
     - Carrier of the quadrature, 2.45 GHz
     - Fixed

None of the parameters is taken at the P1dB knee, and none is fitted to the P1dB that the model is compared with. The 6 dB level is run first, from the idle bias. The 0 dB level follows a repeat of the +7 dBm level, because a rising drive step pulls GCT down and it recovers over several time constants of the gate bias. That time constant was about 75 ns when the order was chosen, and with the present bias path it is 15.1 to 26.3 ns after a drive step (the biastau bench in the run named below). At tt the 0 dB level read 0.23 dB below the power sweep at the same input when it was entered by the 6 dB rising step, and 0.01 dB below when it was entered from the overdrive.

A level that shows no compression carries nothing of the knee. Where a level reads at or above its linear output, which the AC run sets, by no more than 0.05 dB, the fit leaves it out and prints so, and the smoothness comes from the other level alone. In the run named below no level shows it, and both levels enter the fit at every corner. With the earlier balun of 0.75 and 2.95 nH, in the whole sign-off run of commit 4d2c599, the 6 dB level at ff_cold read 0.011 dB above its linear output and was left out (Design failures, section The model's smoothness fit at ff_cold).

tau_bias is a fit to the 1 dB wake time, so it holds the delay of the fast-charge phase as well as the bias's own approach. It is 19.7 to 34.7 ns, longer than the gate-bias time constant of 14.2 to 26.4 ns that the biastau bench reads after the fast-charge phase. The transient's 250 ns record gives the same wake time as the wake bench's 600 ns record to within 0.01 ns at four corners. At tt it reads 56.28 ns against the wake bench's 56.68 ns, so the card's tau_bias at tt is fitted to a wake time 0.40 ns short of the wake row's figure. The cause of that difference has not been looked into.

The values below are from the model bench at the five corners in the whole sign-off runs of 2026-12-23 on commit 2ea39a8, with pa_core extracted (``signoff run signoff/divotpa.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - phase_deg
     - psat_dbm
     - smooth
     - tau_bias (ns)
     - idd_on (mA)
     - idd_off (uA)
     - r_ibias (kohm)
   * - tt
     - 14.066
     - 140.44
     - 13.663
     - 1.802
     - 25.36
     - 12.49
     - 0.0034
     - 14.87
   * - ss_hot
     - 11.975
     - 136.96
     - 12.359
     - 1.622
     - 30.70
     - 11.78
     - 0.0349
     - 15.13
   * - ss_cold
     - 14.299
     - 133.30
     - 13.088
     - 1.690
     - 34.75
     - 11.48
     - 0.0001
     - 17.22
   * - ff_hot
     - 13.015
     - 147.42
     - 14.017
     - 2.040
     - 19.66
     - 12.85
     - 0.5103
     - 14.47
   * - ff_cold
     - 15.422
     - 143.61
     - 14.742
     - 2.095
     - 22.42
     - 13.21
     - 0.0029
     - 15.15

Compiling and using the model
-----------------------------

``make model`` compiles the model with OpenVAF into build/models/divotpa.osdi, for a generic CPU because OpenVAF builds for the host's own by default. The sign-off configuration loads it in every run (``osdi`` under ``[spice]``), so ``make check`` and the other targets that simulate build it first. In your own ngspice run, load it with ``osdi build/models/divotpa.osdi`` in .spiceinit or ``pre_osdi`` in the control section, and give it a card from the table above. For tt:

::

   NPA rfin rfout pd ibias vdd 0 divotpa_tt
   .model divotpa_tt divotpa gain_db=14.066 phase_deg=140.44 psat_dbm=13.663
   + smooth=1.802 tau_bias=25.36n idd_on=12.49m idd_off=3.39n r_ibias=14.87k

Each run of the model bench writes the card of its corner to divotpa_model.spice in its run folder.

The model bench
---------------

The model bench (``python3 -m divotpa.model``, a command bench) runs the block simulations above through the sign-off's header and netlist, writes the card, and then runs the power sweep on the model and on the transistors with the sweep bench's own levels, read from benches/sweep.sp. Both sweeps are read by the same level measurement and P1dB code as the sweep bench. It prints:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - p1db_error_db
     - Magnitude of the difference between the two P1dB figures, held by the model_p1db row
   * - p1db_model_dbm, p1db_transistor_dbm
     - Output P1dB of each sweep
   * - gain_error_8dbm_db
     - Gain of the model less that of the transistors at 8 dBm output
   * - gain_expansion_db
     - Largest gain of the transistor sweep above its lowest level, which a model without an expansion term cannot follow

The decks are benches/model_ac.sp, model_levels.sp, model_wake.sp and model_idle.sp, with the model's subcircuit in benches/model_dut.spice. The bench fails when any run fails or any figure cannot be read. In the whole sign-off run of commit 4d2c599, with the other benches running beside it, it took 108 to 126 s a corner, of which the transistor sweep took 54 to 69 s and the wake transient about 35 s. The run named above kept no timings of its own.

In the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB transistors (dBm)
     - P1dB model (dBm)
     - p1db_error_db
     - gain_error_8dbm_db
   * - tt
     - 10.989
     - 11.075
     - 0.085
     - -0.035
   * - ss_hot
     - 9.306
     - 9.246
     - 0.060
     - -0.001
   * - ss_cold
     - 10.056
     - 10.165
     - 0.109
     - -0.047
   * - ff_hot
     - 11.918
     - 11.937
     - 0.019
     - -0.040
   * - ff_cold
     - 12.678
     - 12.757
     - 0.079
     - -0.028

gain_expansion_db reads 0 at every corner. With the earlier balun, in the run of commit 4d2c599, the transistors' gain rose by 0.115 dB above its lowest level at ff_cold and by 0.016 dB at ff_hot before it compressed, and with the slower bias path before that it drooped under each level and no corner expanded. The model carries no expansion term.

Records
-------

``make model-records`` runs the model bench at the five corners into build/model and then writes build/model/records.md. It holds each corner's card, the model's output and phase over 40 input levels from -25 to +14 dBm, the model's and the transistors' wake-up envelopes after PD release, and, at tt, the phase of both sweeps from the bench's records. It runs outside CI.

``python3 -m divotpa.model records build/signoff/divotpa`` writes the same records from a sign-off run's model bench. The figures below are from records written that way from a copy of the model bench's folders of the run named above (on the extracted core). The model's wake time is within 0.41 ns of that of the bench's 250 ns transistor record at every corner (56.28 against 56.28 ns at tt, 76.68 against 77.09 ns at ss_cold), because tau_bias is taken from the same 1 dB time. The envelopes differ on the way. The transistors' output stays low through most of the fast-charge phase (5 to 15 ns after release, depending on the corner) and then rises faster than the model's, whose first-order bias state starts rising at release. From 80 ns after release the two differ by 0.17 dB or less at every corner. At tt the transistors' phase rises by 11.84 degrees from the lowest level to -3 dBm input and falls to -1.78 degrees at +7 dBm, while the model's phase stays at its small-signal value, so the model's AM-PM error is 11.84 degrees at its largest. With the earlier balun (run of commit 4d2c599) the same comparison gave 11.08 degrees, on the earlier bias path 12.79 degrees, and on the schematic, in the first five-corner run, 12.2 degrees.

The order of the smoothness levels (the 0 dB level entered from the +7 dBm overdrive) was chosen once, at tt on the schematic, after the rising order had read the model's P1dB 0.73 dB off there (Design failures, section Block levels entered by a rising step). No parameter is fitted to P1dB.

What the model leaves out
-------------------------

- AM-PM. The transistors' phase first rises and then falls with drive, which a single term with the Rapp curve's knee cannot follow, so the model has none.
- Supply and temperature. The card holds one corner, and the model does not move between corners.
- Drive-dependent supply current. The VDD current is the idle one at every drive, so the model gives no PAE.
- Gain expansion. A Rapp gain never rises above its small-signal value. The transistors do not expand at any corner in the run named above, but with the earlier balun they expanded by up to 0.115 dB (ff_cold) before they compressed.
- Memory of the gate bias under drive. In the transistors a drive step moves GCT, which recovers with a time constant of 15.1 to 26.3 ns (biastau bench). The model's compression follows the envelope within 1 ns.
- Frequency response. The model's gain is that of the carrier at every frequency. Its quadrature is scaled for 2.45 GHz, and at the band edges (2.40 and 2.4835 GHz) this moves the small-signal gain by under 0.1 dB and the envelope that sets the compression by up to 0.2 dB. Far from the band the model is not the circuit.
- Load. The output is 50 ohm behind a Norton source, with no load pull, reverse transmission, harmonics or noise.
- Wake-up shape. The bias state is first order, so only the 1 dB wake time matches the transistors.
