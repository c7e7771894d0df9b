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

The passive crossings are run at 1.08 V at both temperatures because that supply leaves less margin on every row that is close to its limit. A screening of the eight benches at both supplies on commit 860144ef09 showed it, with the 1.32 V corners that the configuration keeps for that purpose (``signoff sim crossings/divotpa-crossings.toml gain sparam dmkick idle wake clamp cmstab outloss --samples 0 -j 3`` with ``--corner`` listing the four passive crossings at each supply). The rows nearest their limits, at the crossing where each is least:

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

No run yet.

.. end crossings

Load mismatch
-------------

The differential kick of the dmkick bench (2 mA for 50 ps across the drains, PD low, no RF) is repeated with the fixture's 50 ohm load at RFOUT replaced by loads of VSWR 2, a reflection of magnitude 1/3 at eight phases. benches/dmkick_vswr.sp takes the phase in degrees from ``--at phase=...`` and realises the load at 2.45 GHz as a resistor in series with an inductor or a capacitor. The deck prints the resistance and reactance that it built, and the table generator checks them against the load of that phase to 0.1%. The least-damped significant mode of the drain difference is fitted as in dmkick, and its damping ratio is compared with the dmkick row (0.1 or more), which the specification sets for the 50 ohm load. The last line of the table is the dmkick bench itself, into 50 ohm.

.. begin vswr (written by make vswr, edits here are lost)

No run yet.

.. end vswr

Mismatch
--------

``signoff sim`` takes any sample count, so each case is run with ``--samples 30``, with the sign-off's fixed seeds, beside the nominal run. sparam is sampled at ff_cold, where the pair has the most gain, and cmstab at ss_hot, where the common-mode damping is least. The worst sample is the one closest to failing its row. zeta_freq_ghz, the frequency of the least-damped common-mode root, has no row.

.. begin mismatch (written by make mismatch, edits here are lost)

No run yet.

.. end mismatch
