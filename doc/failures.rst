Design failures
===============

Each note gives what failed, its cause and its fix. Attempts at a row that is still missed are kept under that row. Figures name the run that gave them.

Gain, P1dB and function at ss_hot
---------------------------------

At 1.08 V and 105 C the first cut read 9.84 dB of gain against 10 dB, 9.53 dB of transient gain in the function row, and 6.54 dBm output P1dB against 8 dBm (whole sign-off run of 2026-12-22, before the retune below). The other corners met all three. The pair carries about 4.9 mA a side at ss_hot, and its gm there is 43 mS a side against 56 mS at tt (cmstab's two-port), so this corner sets both rows.

The first three attempts were run in an earlier session. Their logs did not survive a restart of the machine, so only their outcome is kept.

1. The drain winding of the output transformer was lowered to 1.6 to 2.0 nH. Gain at ss_hot did not rise.
2. The drains were tuned harder. P1dB rose and gain fell by about as much, so neither row closed.
3. The bias was raised to 13 mA a side. P1dB at ss_hot reached about 11 dBm, but quiescent power rose to about 28 mW, over the 20 mW row.

The change of both dampers from rsil to rppd moved P1dB at ss_hot from 7.00 to 6.54 dBm, with the GCT damper going from 146 to 119 ohm at that corner. The damper carries the gates' second-harmonic common-mode current, so its value bears on the bias point under drive.

4. The pair was widened to 240 fingers a side (6.5 mA a side at the same current density) and the balun secondary swept from 2.1 to 3.5 nH to tune out the larger Cgs. Gain at ss_hot was at best 9.85 dB (3.4 nH gave 6.7 dB, 2.7 nH 9.85 dB) and P1dB 6.45 dBm, because a smaller secondary steps the gate voltage up less. Scratch runs with signoff sim at ss_hot.
5. The output load winding, its tuning at RFOUT, the drain tuning capacitor and the balun secondary were swept together (load winding 0.6 to 3.0 nH, drain capacitor 0.15 to 0.35 pF, balun secondary 3.0 to 3.6 nH, about 40 tunings, gain and sweep benches at ss_hot, the sweep also at ff_cold). A smaller load winding raises P1dB at ss_hot and costs little gain, so both rows close below about 1.2 nH. Every tuning with a load winding of 0.8 nH or less oscillated differentially near 2.3 GHz at ff_cold, with common-mode residues of 25 to 380 mV under drive, and 1.0 nH rang with up to 5 mV. The tuning chosen is a load winding of 1.2 nH with 2.25 pF at RFOUT, 0.25 pF across the drains and a 3.5 nH balun secondary. It gives 10.10 dB of gain and 8.06 dBm P1dB at ss_hot and a worst residue of 1.89 mV at ff_cold (whole sign-off run of 2026-12-22, after the retune).

After that retune the function row was still missed at ss_hot with 9.79 dB, because the -10 dBm tone already compresses there by 0.3 dB. More gain at ss_hot from the tuning alone costs either P1dB or differential stability at ff_cold. The replica servo of "Bias headroom at ss_cold" below raised the pair current at ss_hot by 7.3%, and the row is now met with 10.007 dB (10.28 dB of small-signal gain and 8.46 dBm P1dB there), which leaves no margin. Mismatch samples of the wake bench at ss_hot reach 9.93 dB.

Bias headroom at ss_cold
------------------------

The first replica was a diode at VB, fed by IBIAS through a PMOS switch, so the SoC's source was left VDD - VB less the switch drop. At ss_cold the headroom was 0.2016 V, and ten mismatch samples spread from 0.193 to 0.206 V (`signoff sim signoff/divotpa.toml idle --corner ss_cold --samples 10`). The source sat at the edge of triode there, at 0.205 V against a saturation voltage of 0.199 V, and delivered 46.0 uA instead of 50 uA (scratch runs at ss_cold with the fixture's source).

A fold of IBIAS through a low-voltage nMOS diode and a PMOS mirror into the diode replica was tried first, in scratch operating points of the fold alone at the five corners. Its output PMOS has only VDD - VB (0.22 V) at ss_cold, and the low-voltage nMOS mirror has a high drain conductance, so the current into the replica ranged from -10% at ss_cold to +5% at ff with simple mirrors, and from -6% to +1% with a self-cascoded nMOS mirror. The gain at ss_hot cannot afford either.

The replica drain is now held by a loop. IBIAS flows straight into the replica drain, and four unit fingers gated by that drain (XMS) drive VB through a PMOS mirror into one diode-connected unit finger (XRL). The drain settles below VB by the density difference between the two. The replica's drain conductance is high (about 27% a volt at tt), so a first version, which held the drain 0.07 to 0.12 V below VB at every corner, raised the pair current by 3.3% at ff_cold, and the cm_residue row there rose from 1.89 to 2.16 mV (`signoff run`). The same rise with IBIAS lowered to 48.4 uA read 1.90 mV, so the current caused it. A low-voltage PMOS gated by the drain (XPH) now senses spare headroom and lifts the drain through a 3.5 kohm resistor in the sense source. It is off at 1.08 V and lifts the drain to about 0.03 V above VB at 1.32 V.

The figures below are from `signoff sim` of the idle and cmstab benches on the diode replica, and from `signoff run` on the servo. The pair current is cmstab's op_pair_a, both sides together.

=========  ================  ================  =================  =================
Corner     Headroom before   Headroom after    Pair mA before     Pair mA after
=========  ================  ================  =================  =================
tt         0.400 V           0.484 V           10.89              11.15 (+2.4%)
ss_hot     0.242 V           0.374 V           9.85               10.57 (+7.3%)
ss_cold    0.202 V           0.290 V           9.81               10.39 (+5.9%)
ff_hot     0.612 V           0.610 V           11.50              11.42 (-0.7%)
ff_cold    0.571 V           0.575 V           11.85              11.77 (-0.6%)
=========  ================  ================  =================  =================

The ten mismatch samples at ss_cold read 0.282 to 0.305 V, which the ibias_headroom_mismatch row holds. Part of the rise at ss is the 4 to 5% more current that the SoC's source delivers once it leaves triode. Over ten mismatch samples at tt (`signoff sim ... cmstab --corner tt --samples 10`), the pair current spreads with a sigma of 5.7%, against 6.0% with the diode replica. A 2 pF cap_cmim on the drain is the loop's dominant pole. The biasstep bench steps IBIAS by 5% and reads at most 2.8% overshoot of VB (ff_hot) and a rise to 98% within 20 ns (ss_hot), which the bias_loop_overshoot row holds. The worst cm_residue is now 1.84 mV at ff_cold, cm_pd_step 26 ns at tt, wake 45.7 ns at ss_hot and 27.7 ns at ss_cold, and the damping row 0.1017 at ss_hot (`signoff run`).

Drain centre-tap mode at 15 GHz
-------------------------------

With about 5 ohm in series with the drain decoupler, the solver found a mode near 15 GHz with a damping ratio of 0.089 at tt. It is the drain winding half with half the output inter-winding capacitance and the load winding half, damped only by the winding loss and the decoupler's resistor. That resistor was raised to about 16 ohm, which moves the least-damped root to the gate loop at 11 GHz.

GCT damper spread over the corners
----------------------------------

The GCT damper was first drawn in rsil. Its fitted value was 71.7 ohm at ff_cold and 146 ohm at ss_hot, against 104 ohm at tt, because salicided poly moves by about 0.3% per kelvin on top of its process corner. The damping row read 0.077 at ff_cold. Both dampers were redrawn in rppd, whose value is flat with temperature, and the GCT damper was sized to about 113 ohm. The row now reads 0.102 to 0.114 over the corners.

Determinant roots lost in the polynomial arithmetic
---------------------------------------------------

The first solver kept every branch as a ratio of factored polynomials and cancelled factors as it went. On the PA's half-circuit (degree 13, roots from 4 MHz to 1.3 THz) its value at low frequency differed from the directly evaluated determinant by orders of magnitude, and its roots disagreed with the nodal eigenvalues, so cmstab stopped with an error. The branches are now multiplied out without division, each numerator root is polished by Newton steps on the determinant evaluated from the element values, and a root is kept only where the determinant vanishes against the size of its terms. A first tolerance of 1e-9 of the terms dropped a true real root at -192 GHz (residue 1.3e-9), which the eigenvalue check caught. The tolerance is now 1e-6, where a cancelled common factor sits near 1.

cmstab could not find the fixture
---------------------------------

The extraction deck included the benches' fixture, whose includes are relative to the project root, from the run folder, and ngspice stopped. The deck now writes the fixture in line with its includes made absolute.

Common-mode residue under drive read the bias settling
------------------------------------------------------

The sweep's residue was first the first difference of the drain common mode over successive carrier periods. At tt it read 3.4 mV at the top input level against the 2 mV row. The per-period means of the difference were under 0.1 mV, the spectrum held only the carrier harmonics, and the difference was the same in every period, so the 540 mV second harmonic was still changing by about 0.5% a period while the bias settled after the level step. The residue is now the second difference, which cancels a linear drift and shows an oscillation at f as 8 A sin^2(pi f / f0) peak to peak. The sweep also had 8 ns levels, whose last 4 ns still held the settling of the tuned windings (a second difference of 3.2 mV at -15 dBm input at ff_cold, falling period by period). The levels are now 12 ns long, and the residue is judged at every level after the first, which caught the oscillating tunings of attempt 5 above. It reads 0.71 mV at tt and 1.89 mV at ff_cold.

Sweep time step
---------------

With an 8 ps limit on the time step, P1dB at tt read 11.86 dBm, and with 4 ps it read 11.61 dBm. The sweep now runs at 4 ps, which costs about 2 s more at tt.

Device peaks at the top of the sweep
------------------------------------

At ff_cold the drain reached 3.37 V and the drain-to-gate voltage 3.49 V at 7 dBm input, over the 3.3 V rating. The peak rows now judge the levels up to the rated input, and the sweep still runs to 7 dBm to find P1dB and Psat. The rated input was first 5 dBm. After the retune the peaks at 5 dBm are 3.28 and 3.19 V, too close to the rating, so the rated input is 4 dBm, where they are 3.17 and 3.02 V.

Ripple test expectation
-----------------------

A test of the ripple windows expected a value that ignored the tilt that the trend fit leaves on a cosine. The test signal is now a cosine centred on each window, on a 2 ps grid, whose answer is exact.
