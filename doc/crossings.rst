Crossings, load mismatch and mismatch
=====================================

The five locked corners move the passives with the transistors, slow with ss and fast with ff. The specification's ranges allow other combinations, the load seen by the output transformer is never exactly 50 ohm, and device mismatch moves the pair and the bias away from their nominal points. The runs on this page cover those cases outside CI. Each is a make target that runs the project's own benches and cells through ``signoff sim`` with crossings/divotpa-crossings.toml. That configuration includes the sign-off configuration, so every bench, cell and row is the one that CI judges, and adds the crossing corners and one bench of its own. CI does not read it.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Target
     - Runs
     - Wall-clock time
   * - ``make crossings``
     - 8 benches at 5 crossings, 40 runs
     - see the run note below
   * - ``make vswr``
     - dmkick into VSWR 2 at 8 phases at ss_hot and ff_cold, 16 runs, and into 50 ohm at both corners, 2 runs
     - see the run note below
   * - ``make mismatch``
     - sparam at ff_cold and cmstab at ss_hot, 30 mismatch samples and the nominal run each, 62 runs
     - see the run note below

Each target runs three simulations at a time and leaves its decks and logs in build/crossings, build/vswr or build/mismatch. It then rewrites its own table on this page, between comment markers, with a note that names the commit it ran on. The table is written when a run or a row fails too, and the target then exits with an error, so a failure is recorded rather than lost. When a block changes (the bias headroom of pa_bias or the GCT damper, for example), you re-run the three targets and commit this page with the change.

Crossings
---------

Each block's shortest bench is run once at the crossings below. The supply is 1.08 V at all five.

.. list-table::
   :header-rows: 1
   :widths: 20 14 30 12 12 12

   * - Corner
     - Transistors
     - Passives (res, cap, hbt)
     - Supply (V)
     - Temperature (C)
     - Crossing
   * - ff_1v08_hot
     - ff
     - bcs
     - 1.08
     - 105
     - fast and hot at the low supply
   * - ss_bcs_1v08_hot
     - ss
     - bcs
     - 1.08
     - 105
     - slow transistors, fast passives
   * - ss_bcs_1v08_cold
     - ss
     - bcs
     - 1.08
     - -40
     - slow transistors, fast passives
   * - ff_wcs_1v08_hot
     - ff
     - wcs
     - 1.08
     - 105
     - fast transistors, slow passives
   * - ff_wcs_1v08_cold
     - ff
     - wcs
     - 1.08
     - -40
     - fast transistors, slow passives

Slow transistors and passives at 1.08 V and -40 C is the locked ss_cold corner. CI runs every row there, so it is not repeated.

The passive crossings are run at 1.08 V at both temperatures because that supply leaves less margin on every row that is close to its limit. A screening of the eight benches at both supplies, on the circuit of commit 860144ef09, showed it, with the 1.32 V corners that the configuration keeps for that purpose (``signoff sim crossings/divotpa-crossings.toml gain sparam dmkick idle wake clamp cmstab outloss --samples 0 -j 3`` with ``--corner`` listing the four passive crossings at each supply). The rows nearest their limits, at the crossing where each is least:

.. list-table::
   :header-rows: 1
   :widths: 22 20 22 12 12

   * - Row
     - Limit
     - Crossing
     - 1.08 V
     - 1.32 V
   * - gain
     - at least 10 dB
     - ss_bcs hot
     - 11.13
     - 11.63
   * - gain_band
     - at least 10 dB
     - ss_bcs hot
     - 10.82
     - 11.30
   * - damping
     - at least 0.1
     - ss_bcs hot
     - 0.1060
     - 0.1077
   * - damping_2cw (stretch)
     - at least 0.1
     - ff_wcs hot
     - 0.1027
     - 0.1032
   * - ibias_headroom
     - at least 0.2 V
     - ss_bcs cold
     - 0.2014
     - 0.4319
   * - wake
     - at most 150 ns
     - ss_bcs cold
     - 70.56
     - 24.44
   * - fast_charge_end
     - at most 25 ns
     - ff_wcs cold
     - 16.57
     - 14.96

Three figures were worse at 1.32 V, each by little against its limit: s11 at ss_bcs hot (-18.71 against -19.20 dB, limit -10 dB), dmkick at ff_wcs hot (0.1463 against 0.1467) and pd_current at ff_wcs hot (1.29 against 1.08 uA, limit 10 uA). The specification sets pd_current at ff_hot, 1.32 V, where CI runs it.

The benches that stand for each block are these:

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Block
     - Benches
     - Rows that they print
   * - pa_pair
     - gain, sparam, dmkick
     - gain, mu_min, s11, s12, gain_band, dmkick
   * - pa_bias
     - idle, wake
     - ibias_headroom, quiescent, pd_current, wake, function
   * - pa_clamp
     - clamp
     - fast_charge_end, fast_charge_end_short_pd
   * - pa_decap
     - cmstab
     - damping, damping_2cw
   * - pa_match
     - outloss
     - output_loss

Every figure is judged against the row of the sign-off configuration or the locked limits file that names it. The rows that the specification sets at one corner alone (pd_current at ff_hot, quiescent at tt with 10 samples) are shown for information and do not fail the target. function_tt repeats the function row at tt and is left out. The mismatch samples that idle and wake run for those rows are not run at the crossings (``--samples 0``).

The long benches are not run at the crossings: sweep (p1db, pae, psat, the device peaks and cm_residue), cmstep, cmring and overstress. p1db is set at ss_hot alone, and the others stay with the locked corners.

.. begin crossings (written by make crossings, edits here are lost)

These figures are from ``make crossings`` on commit 84ba9c6577, run on 2026-12-23. It took 3.9 minutes of wall-clock time with three simulations at a time.

.. list-table::
   :header-rows: 1
   :widths: 9 16 10 9 9 9 9 9 14

   * - Block
     - Row (figure)
     - Limit
     - ff_1v08_hot
     - ss_bcs_1v08_hot
     - ss_bcs_1v08_cold
     - ff_wcs_1v08_hot
     - ff_wcs_1v08_cold
     - Status
   * - pa_pair
     - gain (gain.gain_db)
     - at least 10 dB
     - 12.714
     - 12.641
     - 14.912
     - 12.153
     - 14.521
     - met
   * - pa_pair
     - mu_min (sparam.mu_min)
     - at least 1
     - 1.0052
     - 1.0052
     - 1.0052
     - 1.004
     - 1.0039
     - met
   * - pa_pair
     - s11 (sparam.s11_db)
     - at most -10 dB
     - -18.728
     - -19.658
     - -26.543
     - -18.655
     - -13.879
     - met
   * - pa_pair
     - s12 (sparam.s12_db)
     - at most -20 dB
     - -45.266
     - -45.306
     - -43.679
     - -45.802
     - -44.156
     - met
   * - pa_pair
     - gain_band (sparam.gain_band_db)
     - at least 10 dB
     - 12.437
     - 12.514
     - 14.712
     - 11.722
     - 14.024
     - met
   * - pa_pair
     - dmkick (dmkick.dm_zeta)
     - at least 0.1
     - 0.11697
     - 0.11758
     - 0.11703
     - 0.11602
     - 0.11464
     - met
   * - pa_bias
     - pd_current (idle.pd_current_ua)
     - at most 10 uA
     - 0.46198
     - 0.034928
     - 7.7e-05
     - 0.46198
     - 0.001359
     - met (for information, the row is set at ff_hot)
   * - pa_bias
     - quiescent (idle.quiescent_mw)
     - at most 20 mW
     - 13.369
     - 12.835
     - 12.567
     - 13.308
     - 13.451
     - met (for information, the row is set at tt)
   * - pa_bias
     - ibias_headroom (idle.ibias_headroom_v)
     - at least 0.2 V
     - 0.4416
     - 0.35528
     - 0.27271
     - 0.42895
     - 0.39244
     - met
   * - pa_bias
     - wake (wake.wake_ns)
     - at most 150 ns
     - 45.664
     - 54.235
     - 58.317
     - 58.317
     - 67.705
     - met
   * - pa_bias
     - function (wake.gain_tran_db)
     - at least 10 dB
     - 12.61
     - 12.546
     - 14.813
     - 12.026
     - 14.421
     - met
   * - pa_clamp
     - fast_charge_end (clamp.fc_end_ns)
     - at most 25 ns
     - 12.419
     - 14.733
     - 15.839
     - 16.934
     - 17.342
     - met
   * - pa_clamp
     - fast_charge_end_short_pd (clamp.fc_end3_ns)
     - at most 25 ns
     - 12.419
     - 14.73
     - 15.876
     - 16.933
     - 17.339
     - met
   * - pa_clamp
     - pd_high_level (clamp.pd_high_frac)
     - at most 0.7
     - 0.52573
     - 0.53653
     - 0.55328
     - 0.52574
     - 0.52722
     - met
   * - pa_clamp
     - pd_low_level (clamp.pd_low_frac)
     - at least 0.3
     - 0.49731
     - 0.48345
     - 0.45651
     - 0.4973
     - 0.49107
     - met
   * - pa_decap
     - damping (cmstab.zeta_min)
     - at least 0.1
     - 0.10742
     - 0.10676
     - 0.1069
     - 0.11405
     - 0.11662
     - met
   * - pa_decap
     - damping_2cw (cmstab.zeta_min_2cw)
     - at least 0.1
     - 0.10193
     - 0.10059
     - 0.10424
     - 0.08896
     - 0.09309
     - stretch row, missed at ff_wcs_1v08_hot, ff_wcs_1v08_cold
   * - pa_match
     - output_loss (outloss.outnet_loss_db)
     - at most 1.3 dB
     - 1.2512
     - 1.2512
     - 1.2526
     - 1.2549
     - 1.2564
     - met

.. end crossings

In the run on commit 84ba9c6, on the extracted core with the fast bias path and the 0.7 and 2.85 nH balun, every row was met at all five crossings. Commits 004fbc8, 77982c5 and 84ba9c6 hold the circuit, benches and models of commit 2ea39a8, which the whole sign-off runs of 2026-12-23 judged; they differ from it in documents only. The least margins were the damping row at ss_bcs_1v08_hot (0.107), gain_band at ff_wcs_1v08_hot (11.72 dB), s11 at ff_wcs_1v08_cold (-13.9 dB) and the fast-charge end at ff_wcs_1v08_cold (17.3 ns). The wake-up is 67.7 ns or less, against 116.7 ns at ff_wcs_1v08_cold with the earlier 75 ns bias on commit c89b3d9, and the PD levels lie between 0.456 and 0.553 VDD. Bias headroom is least at ss_bcs_1v08_cold (0.273 V). The stretch row damping_2cw was under 0.1 at ff_wcs_1v08_hot (0.0890) and ff_wcs_1v08_cold (0.0931), as at the locked ss corners. The screening of the supplies above was run on the schematic before the servo.

Load mismatch
-------------

The differential kick of the dmkick bench (2 mA for 50 ps across the drains, PD low, no RF) is repeated with the fixture's 50 ohm load at RFOUT replaced by loads of VSWR 2, a reflection of magnitude 1/3 at eight phases. benches/dmkick_vswr.sp takes the phase in degrees from ``--at phase=...`` and realises the load at 2.45 GHz as a resistor in series with an inductor or a capacitor. The deck prints the resistance and reactance that it built, and the table generator checks them against the load of that phase to 0.1%. The least-damped significant mode of the drain difference is fitted as in dmkick, and its damping ratio is compared with the dmkick row (0.1 or more), which the specification sets for the 50 ohm load. The last line of the table is the dmkick bench itself, into 50 ohm.

.. begin vswr (written by make vswr, edits here are lost)

These figures are from ``make vswr`` on commit 84ba9c6577, run on 2026-12-23. It took 1.1 minutes of wall-clock time with three simulations at a time.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 9 8 9 8

   * - Phase (deg)
     - Load (ohm)
     - Series element
     - dm_zeta ss_hot
     - GHz ss_hot
     - dm_zeta ff_cold
     - GHz ff_cold
   * - 0
     - 100.00 + j0.00
     - none
     - 0.11272
     - 2.426
     - 0.10834
     - 2.429
   * - 45
     - 69.48 + j36.85
     - 2.394 nH
     - 0.10926
     - 6.030
     - 0.10438
     - 6.502
   * - 90
     - 40.00 + j30.00
     - 1.949 nH
     - 0.10712
     - 6.106
     - 0.10161
     - 6.588
   * - 135
     - 28.08 + j14.89
     - 0.968 nH
     - 0.12953
     - 6.274
     - 0.12476
     - 6.800
   * - 180
     - 25.00 + j0.00
     - none
     - 0.21639
     - 5.700
     - 0.23168
     - 6.068
   * - 225
     - 28.08 - j14.89
     - 4.362 pF
     - 0.19524
     - 5.619
     - 0.20716
     - 5.981
   * - 270
     - 40.00 - j30.00
     - 2.165 pF
     - 0.15908
     - 2.007
     - 0.11067
     - 2.352
   * - 315
     - 69.48 - j36.85
     - 1.763 pF
     - 0.13085
     - 2.123
     - 0.10744
     - 2.371
   * - matched
     - 50
     - none
     - 0.15633
     - 5.849
     - 0.11843
     - 2.346

Every case meets the dmkick row (at least 0.1).

.. end vswr

In the run on commit 84ba9c6, with the snubber in pa_match, no case grew and every case met the dmkick row. The inductive load of 90 degrees lowers the 6 to 7 GHz mode, the upper resonance of the output transformer with its tuning, to 0.102 at ff_cold, the least of the 16 cases, as on commit c89b3d9 (0.101). Before the snubber the same cases on the extracted core read 0.0987 and 0.0956 (make vswr on commit 7343c48, doc/failures.rst).

Mismatch
--------

``signoff sim`` takes any sample count, so each case is run with ``--samples 30``, with the sign-off's fixed seeds, beside the nominal run. sparam is sampled at ff_cold, where the pair has the most gain, and cmstab at ss_hot, where the common-mode damping is least. The worst sample is the one closest to failing its row. zeta_freq_ghz, the frequency of the least-damped common-mode root, has no row.

.. begin mismatch (written by make mismatch, edits here are lost)

These figures are from ``make mismatch`` on commit 77982c55ff, run on 2026-12-23. It took 1.0 minutes of wall-clock time with three simulations at a time.

.. list-table::
   :header-rows: 1
   :widths: 14 8 16 9 9 9 9 12 9

   * - Figure
     - Corner
     - Row
     - Nominal
     - Least
     - Mean
     - Greatest
     - Worst
     - Samples meeting
   * - sparam.mu_min
     - ff_cold
     - mu_min, at least 1
     - 1.0052
     - 1.0051
     - 1.0052
     - 1.0052
     - 1.0051 (sample 7)
     - 30 of 30
   * - sparam.s11_db
     - ff_cold
     - s11, at most -10 dB
     - -15.014
     - -16.071
     - -14.971
     - -13.806
     - -13.806 (sample 16)
     - 30 of 30
   * - sparam.s12_db
     - ff_cold
     - s12, at most -20 dB
     - -42.32
     - -42.739
     - -42.379
     - -41.828
     - -41.828 (sample 8)
     - 30 of 30
   * - sparam.gain_band_db
     - ff_cold
     - gain_band, at least 10 dB
     - 15.117
     - 14.633
     - 15.034
     - 15.593
     - 14.633 (sample 11)
     - 30 of 30
   * - cmstab.zeta_min
     - ss_hot
     - damping, at least 0.1
     - 0.11335
     - 0.11129
     - 0.1128
     - 0.11429
     - 0.11129 (sample 9)
     - 30 of 30
   * - cmstab.zeta_min_2cw
     - ss_hot
     - damping_2cw, at least 0.1 (stretch)
     - 0.08781
     - 0.08664
     - 0.08745
     - 0.08832
     - 0.08664 (sample 9)
     - 0 of 30
   * - cmstab.zeta_freq_ghz
     - ss_hot
     - none
     - 9.4445
     - 9.4423
     - 9.4447
     - 9.4484
     - none
     - no row

Every sample gave its figures.

.. end mismatch

In the run on commit 77982c5, on the extracted core, every sample gave its figures and met every row. The least damping was 0.1113 (sample 9) against 0.1134 nominal at ss_hot, and S11 at ff_cold spread from -16.07 to -13.81 dB against -15.01 nominal. The stretch row damping_2cw was under 0.1 in every sample (0.0866 to 0.0883), as it is nominally. The extracted core's merged fingers draw one mismatch offset for each group of parallel fingers (doc/layout.rst). An earlier run, on commit 51b227dbc7, stopped on two cmstab samples at the solver's own cross-check, which counted a real root twice (doc/failures.rst, "A cancelled factor counted as a second root").

Neutraliser junctions as drawn
------------------------------

The netlist that ``signoff extract`` writes gives each neutralising device, whose source and drain share one drain net, 728 um2 and 5805 um of junction on each drain where 574 um2 and 3323 um are drawn (the tool row in signoff/pending). The sign-off simulates the tool's netlist. ``make junctions`` runs gain and sparam at the five corners on it and on a copy whose neutralisers carry the junction of the pair's active fingers of the same size (layout/drawn_junctions.py), because they are drawn as the pair's own units. Both netlists must meet the rows.

.. begin junctions (written by make junctions, edits here are lost)

These figures are from ``make junctions`` on commit 004fbc814f, run on 2026-12-23. It took 0.4 minutes of wall-clock time with three simulations at a time.

.. list-table::
   :header-rows: 1
   :widths: 14 9 12 9 9 9 9 9 12

   * - Row (figure)
     - Limit
     - Neutraliser junctions
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Status
   * - gain (gain.gain_db)
     - at least 10 dB
     - as signoff extract gives them
     - 14.066
     - 11.975
     - 14.299
     - 13.015
     - 15.422
     - met
   * - gain (gain.gain_db)
     - at least 10 dB
     - at their drawn values
     - 14.204
     - 12.295
     - 14.594
     - 12.978
     - 15.383
     - met
   * - gain_band (sparam.gain_band_db)
     - at least 10 dB
     - as signoff extract gives them
     - 13.769
     - 11.716
     - 13.955
     - 12.777
     - 15.117
     - met
   * - gain_band (sparam.gain_band_db)
     - at least 10 dB
     - at their drawn values
     - 13.968
     - 12.089
     - 14.3
     - 12.8
     - 15.133
     - met
   * - s11 (sparam.s11_db)
     - at most -10 dB
     - as signoff extract gives them
     - -24.328
     - -19.355
     - -25.376
     - -20.413
     - -15.014
     - met
   * - s11 (sparam.s11_db)
     - at most -10 dB
     - at their drawn values
     - -23.612
     - -19.332
     - -24.663
     - -20.06
     - -14.842
     - met

.. end junctions
