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

The function row was still missed at ss_hot with 9.79 dB after attempt 5, because the -10 dBm tone already compressed there by 0.3 dB.

The review of that circuit found its gain at 2.45 GHz partly regenerative: the pair's Cgd coupled the tuned gate and drain windings, |S22| exceeded 1 at the carrier, and the differential mode near 2.24 GHz was damped to a ratio of 0.016 at ff_cold. The attempts below start from a neutralised pair. Unless another run is named, each figure is from signoff sim on a scratch copy at ss_hot, with sparam's least gain over the band.

6. The pair was neutralised with 19 off devices of its own finger a side, gate on one side and source and drain on the other side's drain, nothing retuned. S12 fell from -9 to -40 dB at every corner and mu rose to 1.002 or more from 0.1 to 30 GHz, but the gain at ss_hot fell to 9.89 dB, because the gain had been regenerative and the neutralising devices add their own overlap to each drain.
7. The balun, the drain capacitor and pa_match were searched for the most gain with an input match of 12 dB or better (coordinate search, about 300 sparam runs). The best was 10.88 dB with a drain-to-drain load of 123 ohm, where P1dB was 8.06 dBm. Every load that gave 8.8 dBm cost the gain target, by about 0.45 dB of gain for each 10 ohm of load.
8. Narrower pairs at the same current (120 and 150 fingers a side, the input retuned) gave the same gain as 200 fingers within 0.1 dB at a fixed load, and one finger a device (less gate resistance) gave 0.3 dB more but 400 devices, so the pair stayed at five-finger devices.
9. 20% more bias current raised the gain by 0.62 dB and lowered P1dB by 0.2 dB. P1dB at ss_hot is set by the drain swing reaching the knee, not by the current.
10. The capacitor across the drains was replaced by one from each drain to VSS with the same differential tuning. These also shunt the drains' common-mode second harmonic, which otherwise rode on the drain swing, and P1dB at ss_hot rose from 8.37 to 9.23 dBm at the same gain (10.71 dB).
11. The pair was widened to 225 fingers a side (5.6 mA a side at the replica's current density, 112.5 times IBIAS), with 21 neutralising devices, and the input retuned (balun 0.8 and 3.1 nH, 17.4 um drain capacitors, pa_match of two 25 um units for about 113 ohm drain to drain). This is the tuning chosen. The whole sign-off run of 2026-12-22 after it gave 11.19 dB of gain, 11.10 dB over the band, 9.07 dBm P1dB and 10.96 dB in the function row at ss_hot, and PAE of 21.7% or more at every corner. The function row is met at every corner. With the replica drain servo the pair carries a few percent more current at ss, and the whole sign-off run on commit 244fc59 gave 11.51 dB, 9.01 dBm and 11.36 dB there.
Bias headroom at ss_cold" below raised the pair current at ss_hot by 7.3%, and the row is now met with 10.007 dB (10.28 dB of small-signal gain and 8.46 dBm P1dB there), which leaves no margin. Mismatch samples of the wake bench at ss_hot reach 9.93 dB.

Bias headroom at ss_cold
------------------------

The first replica was a diode at VB, fed by IBIAS through a PMOS switch, so the SoC's source was left VDD - VB less the switch drop. At ss_cold the headroom was 0.2016 V, and ten mismatch samples spread from 0.193 to 0.206 V (`signoff sim signoff/divotpa.toml idle --corner ss_cold --samples 10`). The source sat at the edge of triode there, at 0.205 V against a saturation voltage of 0.199 V, and delivered 46.0 uA instead of 50 uA (scratch runs at ss_cold with the fixture's source).

A fold of IBIAS through a low-voltage nMOS diode and a PMOS mirror into the diode replica was tried first, in scratch operating points of the fold alone at the five corners. Its output PMOS has only VDD - VB (0.22 V) at ss_cold, and the low-voltage nMOS mirror has a high drain conductance, so the current into the replica ranged from -10% at ss_cold to +5% at ff with simple mirrors, and from -6% to +1% with a self-cascoded nMOS mirror. The gain at ss_hot cannot afford either.

The replica drain is now held by a loop. IBIAS flows straight into the replica drain, and four unit fingers gated by that drain (XMS) drive VB through a PMOS mirror into one diode-connected unit finger (XRL). The drain settles below VB by the density difference between the two. The replica's drain conductance is high (about 27% a volt at tt), so a first version, which held the drain 0.07 to 0.12 V below VB at every corner, raised the pair current by 3.3% at ff_cold, and the cm_residue row there rose from 1.89 to 2.16 mV (`signoff run`). The same rise with IBIAS lowered to 48.4 uA read 1.90 mV, so the current caused it. A low-voltage PMOS gated by the drain (XPH) now senses spare headroom and lifts the drain through a 3.5 kohm resistor in the sense source. It is off at 1.08 V and lifts the drain to about 0.03 V above VB at 1.32 V.

The figures below are from `signoff sim` of the idle and cmstab benches on the diode replica, and from `signoff run` on the servo, both with the pair of 200 fingers a side before it was neutralised and widened. The pair current is cmstab's op_pair_a, both sides together.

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

Pair length of 0.6 um
---------------------

With the pair, the neutralising devices and the replica at L of 0.6 um and the input and drain tuning searched again (balun secondary 2.5 nH, 23 neutralising devices a side), the best gain at ss_hot was 8.18 dB against 11.10 dB at 0.45 um (signoff sim sparam on a scratch copy). The gain row would fail, so the pair stays at 0.45 um. The datasheet states the kit's rating condition beside the peaks that the rows hold.

P1dB and the sweep's level steps
--------------------------------

The first sweep read P1dB from levels 1 to 2 dB apart. With the new tuning, a sweep with 0.5 dB steps from -2 to +4 dBm read 9.04 dBm at ss_hot against 8.79 dBm from the old levels, so the sweep now has 20 levels with 0.5 dB steps there. A check at twice that density (0.25 dB steps, 32 levels) read 9.25 dBm. The difference is not the interpolation: at the same input level the denser run reads 0.06 dB more gain and more supply current. A drive step lowers GCT by about 20 mV, because the gates' common-mode charge changes with the swing and must flow through rhigh, and GCT then recovers with a time constant of about 75 ns. Every level is therefore measured with the bias still short of its steady value, and the larger the step the more so. With 20 ns levels P1dB read 9.27 dBm (0.5 dB steps) and 9.47 dBm (0.25 dB steps), and with 40 ns levels 9.49 and 9.60 dBm (all at ss_hot, signoff sim sweep on scratch copies). The 12 ns sweep therefore reads P1dB low by about 0.5 dB at ss_hot, which errs on the safe side of the row. It does not resolve P1dB to 0.1 dB, and the item stays open in signoff/pending. Three changes to the bias path were tried on a 0 dBm drive step at ss_hot (a scratch deck that holds one level for 290 ns, on commit 244fc59), to shorten the recovery:

1. rhigh of about 1.5 kohm in place of 4.3 kohm, with the diode replica: the recovery shortened only to about 50 ns.
2. rhigh of w=2u and l=1.4u or l=0.7u with the replica drain servo: GCT still recovered over about 40 ns, because XRS, the PMOS that joins VB to rhigh, has a few kilohm on at 1.08 V.
3. XRS five times wider with the 2u by 1.4u rhigh: GCT now follows VB, and VB itself dips by 15 mV and recovers over about 25 ns with a small overshoot, at the servo's bandwidth. cmstab at the five corners with the lower rhigh gave the same least damping (0.1065 against 0.1059).

None of these is in the design yet, because the wake, fast-charge and cm_pd_step rows have not been run with them and a 25 ns recovery would still leave 12 ns levels short of settling.

Common-mode damping with the neutralised pair
---------------------------------------------

In the common mode the neutralising devices add to Cgd (700 fF a side in cmstab's two-port at ss_hot, against 318 fF before), and with the GCT damper unchanged at about 113 ohm the damping row read 0.088 at ff_hot. Two modes now pull the damper's resistor in opposite directions: the gate loop near 11 GHz with 2 nH of bias line wants more resistance, and a gate mode near 44 GHz with no bias line wants less. The following were tried with cmstab at every corner and with the solver on the ss_hot elements:

1. The damper's rppd at widths of 2.2 to 6 um (about 250 to 90 ohm). The best, 3.5 um (about 140 ohm), gives 0.106 at ss_hot, the 44 GHz mode, and 0.109 at ff_hot, the 11 GHz loop. It is the value chosen.
2. The damper's capacitor from 2 to 5 pF, and the decoupler's resistor from 8 to 35 ohm with 6 to 16 pF. None moved the least damping by more than 0.002.
3. A second series branch of 20 to 70 ohm with 0.3 to 1 pF beside the damper, and up to 200 ohm between GCT and the 97 fF of switch capacitance on it. Neither raised the least damping above 0.114 on the solver's ss_hot elements.

The gate loop with 2 nH of bias line is damped mainly by the winding loss, because the bias line isolates the damper from it at 11 GHz. The damping row is met at every corner, but the 0.12 target is not, and it is listed in signoff/pending.

Same-side gate-drain wiring in the first pair array
---------------------------------------------------

The first drawn array ran drain Metal2 over the fingers and raised a gate riser at every source column, which extracted 169 fF gate to drain on the same side against 47 fF across. With drain vias at the strip ends and one gate riser beside each device it is 67.6 fF against 50 fF (signoff extract on pa_pair, 2026-12-22). The first array's wiring is still far above the schematic's estimates (220 fF gate to VSS and 150 fF drain to VSS a side, against 25 and 40 fF).

A cancelled factor counted as a second root
-------------------------------------------

In two of 30 mismatch samples of cmstab at ss_hot (make mismatch) the solver stopped with its own cross-check: the determinant gave a real root near -2.18 GHz twice, and the nodal eigenvalues once. A numerator root at -1.55 GHz, a factor that the denominator shares, had drifted under the Newton steps to within 1e-6 of the real root without converging, and its residue was already under the acceptance limit. A polished root is now kept only when its steps converged. On 300 random samples within 0.2% of that case the solver had stopped on 26 and now stops on none, and tests/test_halfcircuit.py holds the case.

A slow bias recovery read as a growing mode
-------------------------------------------

With the replica drain servo in pa_bias, the cmring row read -0.195 at ff_hot (whole sign-off run of 2026-12-22 after the merge of the servo). The fit had taken the gate bias's recovery after the kick, a monotonic decay of about 2 mV with a time constant near 40 ns, as a 20 MHz mode growing by 3% over the 10 ns record. A 400 ns run of the same kick showed no growth. The fit now leaves unjudged a mode that completes less than one cycle in the record and changes by less than a factor e over it, and still judges a slow mode that grows faster (tests/test_measure.py). cmring then reads 0.126 at ff_hot. The servo's own stability is held by the bias_loop_overshoot row.

Load mismatch at ff_cold
------------------------

The differential kick into a VSWR 2 load at 90 degrees (40 + j30 ohm) at ff_cold rings at 6.90 GHz with a damping ratio of 0.099, under the 0.1 that the dmkick row holds into 50 ohm (make vswr on commit 244fc59, doc/crossings.rst). Inductive loads lower the damping of the 6 to 7 GHz drain-difference mode, the output transformer's upper resonance with its tuning, which is damped to about 0.15 into 50 ohm. No case grows, and mu of 1 or more from 0.1 to 30 GHz at every corner says that no passive load can make it grow. No fix has been tried yet, and the case is listed in signoff/pending.

GCT shorted to GN in the first whole core
-----------------------------------------

Flat LVS of pa_core found GCT shorted to GN. The TopMetal2 column that fed GCT down the left edge to pa_clamp crossed the GN feed, and the parts had only been checked alone, where DRC cannot see a short. GCT now passes under the feed on Metal5, changing layer in gaps of its own. The same run found the GCT damper still drawn with rppd w=4.3u after the netlist moved to 3.5u (signoff LVS through a scratch configuration, 2026-12-22).

The gate centre tap on the extracted core
-----------------------------------------

The first run on the extracted core read a least damping of 0.047 at tt and 0.042 at ss_hot, the gate loop near 11.3 GHz with 2 nH of bias line, and cmring missed its row at every corner (whole sign-off run of 2026-12-22 on the extracted core, before the fix). The fitted GCT network held 196 fF of shunt capacitance against 89 fF on the schematic. Of that, 92 fF was wiring, 55 fF of it in pa_bias alone where the bypass switch and its dummy (150 um of PMOS together) join the GCT track. The solver puts the limit near 110 fF for 0.10 and 90 fF for 0.12, and no damper resistance gave more than 0.049 with 196 fF on the tap.

The bypass switch, its dummy and the replica's rhigh now sit behind an rppd (XRI) on a net of their own, GB. Behind it their capacitance damps the loop instead of shunting the damper, and the fast charge only gains a few ns of RC. cmstab fits the GCT network with a second series branch for the bias side. With 650 ohm and the damper's rppd at about 170 ohm (from 140), chosen with the solver against the 46 GHz gate mode, the least damping was 0.105 at ss_hot. The GB track then ran beside the GCT track in pa_bias, with 18.7 fF across the resistor. With GB moved next to VF and XRI raised to about 1 kohm, again with the solver, the least damping is 0.111 at ss_hot, the gate mode near 50 GHz, and 0.117 at ff_hot, the 11 GHz loop (signoff sim cmstab at the five corners, 2026-12-22). The isolation slows the wake-up past the 100 ns budget at ss_cold, within the 150 ns row.

A fast real mode of the decoupler
---------------------------------

With the loop inductances entered in the tap networks, cmstab stopped at ff_hot and ff_cold on its own cross-check: the nodal eigenvalues held a real root near -98 GHz that the determinant did not. It is the decoupler's 98 fF of extracted wiring discharging through its 16 ohm rppd, a mode inside the tap network that nearly cancels against a pole of the network's own impedance, so det Z shows neither. Whether the polished determinant still finds it depends on rounding. The solver now takes its roots from the eigenvalues and accepts a root missing from det Z only when it is real and decaying; a complex or growing root missing from either side still stops the run (tests/test_halfcircuit.py).

The layout fault's first choices
--------------------------------

The planned layout fault, the GCT damper's rppd drawn at a third of its length, can't serve: signoff extract compares each resistor's width and length with the schematic and refuses the layout, so the fault's build fails before any row is run. The next choice, the GCT route down the core's left edge drawn on TopMetal1 in place of TopMetal2, keeps every connection and adds about 8 fF ahead of the isolation resistor. It took the least damping at ss_hot from 0.109 to 0.099 with the 650 ohm resistor, but only from 0.111 to 0.104 with 1 kohm, which the row does not catch (signoff sim cmstab on the patched layout, 2026-12-22). The layout fault is now a Metal4 VSS shield under the GCT damper's capacitor, which puts the bottom plate's capacitance across the rppd. It takes the least damping to 0.039 at ss_hot.

VB in the extracted core
------------------------

The biasstep bench probed v(xdut.xcore.xbias.vb), the schematic's name, and gave no value on the extracted core, with signoff's own extraction as well as the merged one. The extracted core is flat, and pa_bias's VB is the net xbias_vb in it. The bench now probes v(xdut.xcore.xbias_vb), so it runs on the extracted core only.

Input match on the extracted core
---------------------------------

On the extracted core S11 at ff_cold rose to -9.19 dB with the 0.8 and 3.1 nH balun (whole sign-off run of 2026-12-22 on the extracted core). The extraction adds about 400 fF of wiring to each gate. A grid of primary and secondary inductances was run with sparam at four corners and sweep at ss_hot and ff_cold. P1dB at ss_hot falls with the secondary (9.35, 9.09, 8.95 and 8.80 dBm at 3.1, 3.0, 2.95 and 2.9 nH) while S11 at ff_cold improves (-9.2, -11.9, -13.8 and -16.3 dB). The balun is now 0.75 and 2.95 nH.

The widened VSS straps of the pair array added about 74 fF to each gate, and S11 at ff_cold rose to -10.97 dB (whole sign-off run of 2026-12-23 on commit 4d2c599), within the row but with less margin than the 1.7 dB spread that 30 mismatch samples had shown there. sparam at the five corners and sweep at ss_hot and ff_cold on extracted scratch copies (2026-12-23) gave, for primary and secondary: 0.75 and 2.8 nH, -14.3 dB worst (ss_hot); 0.7 and 2.8 nH, -15.1 dB worst and P1dB 9.14 dBm at ss_hot; 0.7 and 2.85 nH, -15.0 dB worst (ff_cold) and 9.31 dBm; 0.72 and 2.9 nH, -12.6 dB at ff_cold; against 9.57 dBm with 0.75 and 2.95 nH. The balun is now 0.7 and 2.85 nH.

Load mismatch at ff_cold on the extracted core
----------------------------------------------

On the extracted core the differential kick into VSWR 2 loads at ff_cold read 0.0987 at 45 degrees and 0.0956 at 90 degrees, near 6.6 GHz (make vswr on commit 7343c48). The mode is the output transformer's leakage with the drain tuning. A series rppd and cap_cmim from RFOUT to VSS in pa_match damps it. Five sizes were run at ff_cold with dmkick_vswr at 45 and 90 degrees, and outloss and gain at ff_cold and ss_hot:

.. list-table::
   :header-rows: 1

   * - Snubber
     - Least damping, 45 and 90 degrees
     - Output loss, ff_cold and ss_hot (dB)
     - Gain at ss_hot (dB)
   * - 100 ohm, 0.2 pF
     - 0.112
     - 1.348, 1.418
     - 11.76
   * - 50 ohm, 0.4 pF
     - 0.123
     - 1.502, 1.648
     - 11.11
   * - 150 ohm, 0.12 pF
     - 0.105
     - 1.289, 1.317
     - 12.03
   * - 70 ohm, 0.1 pF
     - 0.100
     - 1.243, 1.237
     - 12.15
   * - 100 ohm, 0.1 pF
     - 0.101
     - 1.253, 1.255
     - 12.13

The last is the one used. All 16 loads at ss_hot and ff_cold then read 0.101 or more, and mu_min rises from 1.0019 to 1.0040. It costs 0.27 dB of gain at ss_hot.

Power-down leakage of the fast-charge mirror
--------------------------------------------

The power-down current at ff_hot was 1.25 uA against the 1 uA budget, about 1.05 uA of it the off leakage of XP2, 200 um of thin-oxide PMOS at 0.13 um. At 0.2 um, with XP1 at the same length to keep the mirror ratio, it is 0.49 uA on the schematic, and at 0.3 um 0.37 uA, with the fast-charge phase and the wake time unchanged (signoff sim idle, clamp and wake at ff_hot and ss_cold on the schematic, 2026-12-22). Both devices are now 0.2 um.

The replica's route out of the pair array
-----------------------------------------

The first route of VB from the replica in the pair array extended VB's track in pa_bias by about 50 um along IBIAS and RHA, which raised VB's wiring from 38 to 67 fF and VB to IBIAS from 11 to 25 fF. VB now jogs below the pair to a drop just past the clamp, so its track grows by 4 um, and VB reads 50.8 fF (11.4 fF to IBIAS). A jog just under the pair's bottom edge ran along the DP track and gave 0.57 fF from VB to DP, so the jog is 12 um below the pair (0.19 fF).

The model bench's fixture written over a model file
---------------------------------------------------

The model bench writes its own fixture. Its writer's loop variable reused the name of its output path, so the first four-corner run wrote the fixture over models/xfmr_out.spice, which then included itself, and ngspice crashed at every corner. The output path now has a name of its own, and tests/test_model.py holds the case.

Block levels entered by a rising step
-------------------------------------

The model's smoothness comes from two levels at 6 dB and 0 dB below saturation. Entered by a 6 dB rising step, the 0 dB level read 0.23 dB below the sweep at the same input at tt, because the gate bias recovers over about 75 ns, and the model's P1dB error was 0.73 dB at tt and 0.83 dB at ff_hot. The 0 dB level is now entered from the +7 dBm overdrive, where it reads within 0.01 dB of the sweep at tt, and the errors are 0.16 and 0.27 dB on the schematic. The order was chosen once, at tt, for every corner.

AM-PM in the model
------------------

A phase term of the Rapp form, sized from the +7 dBm run, gave +0.8 degrees at tt against the transistors' rise of 12.2 degrees by -2 dBm input and their fall to -4.0 degrees at +7 dBm. A term of that form moves one way only, so it can't follow the rise and fall, and the model carries no AM-PM. OpenVAF also builds for the host's CPU by default, so the Makefile and the test compile with --target_cpu generic.

The circuit fault of the model
------------------------------

The planned circuit fault, one replica finger in place of two, needs one of the two fingers of the drawn replica taken out of the circuit. Left on the VSS strap with its gate on VB, that finger is not a shorted dummy, so LVS refuses the layout. The fault is now the replica drawn and entered at 0.5 um instead of the pair's 0.45 um. LVS matches, and pair_ratio rises from 126.8 to 166.0 at tt and from 132.4 to 195.0 at ff_cold. On the extracted core at tt the model bench then reads 15.31 mA of supply current against 11.66 mA and 15.22 dB of gain against 14.30 dB (signoff sim model at tt on the patched layout, 2026-12-22).

Quiescent power over its budget
-------------------------------

The quiescent power at tt was 14.04 mW nominal on the 250 ns idle record, over the 14 mW budget and within the 20 mW row (whole sign-off run on commit fbbb89c). That record ended while the gate bias still rose, and settled it read about 15.1 mW. The pair has 225 fingers a side for gain at ss_hot, and its drains sit at VDD while the servo holds the replica's drain near VB, so the pair runs 121 to 132 times IBIAS against the drawn 112.5. Three changes were run on the extracted core of that commit (idle at tt, ss_cold and ff_cold and the core bench at tt, ss_hot and ff_cold):

1. The replica's two fingers at 6.5 um in place of the pair's 6 um: 13.22 mW at tt, gain at ss_hot 11.83 dB and P1dB 9.18 dBm. The replica is then not the pair's unit finger, so it is not used.
2. XRP, which sets XPH's lift of the replica drain at 1.2 and 1.32 V, at 5.0 and 3.6 um in place of 7.4 um: 14.03 and 14.02 mW at tt.
3. XRM, which turns XPH's current into drain voltage, at 20 and 26 um in place of 13 um: 13.90 and 13.80 mW at tt, with the bias headroom at ss_cold down from 0.286 to 0.261 and 0.241 V.

With the fast gate-bias path (below) the idle record is settled and reads 15.03 mW at tt on the extracted core. Three more attempts were run on schematic copies of commit 5a34eef with idle at tt and ss_cold and gain at ss_hot (signoff sim, 2026-12-23), against 15.04 mW, 0.260 V and 11.09 dB for the unchanged schematic:

4. XRP halved to l = 3.7 um: 15.02 mW. XPH's lift is already at its end at 1.2 V.
5. XRM at l = 20 um: 14.88 mW, with the headroom at ss_cold down to 0.230 V.
6. The pair at 42 units a side in place of 45, untuned: 14.05 mW, with gain at ss_hot down to 10.15 dB and S11 at -6.0 dB. A retune of the balun would recover the match but not the gain, and 14.05 mW is still over the budget.

The design keeps 45 units and the unchanged bias. The budget is a goal of the sign-off configuration, and its miss is listed in signoff/pending with the best figure.

Gate-bias recovery and wake-up
------------------------------

The gate bias reached GCT through XRS (a 4 um thin-oxide pMOS with its body at VDD, 1.2 to 1.6 kohm on), rhigh (2.9 to 6.6 kohm) and XRI (0.87 to 1.07 kohm) into 8 to 10 pF, and recovered with a time constant of 63 ns at tt on the schematic (a 0.1 pC kick into GCT with the bias settled, fitted, scratch deck). The wake-up at ss_cold read 126.9 ns on the 250 ns record and 153.4 ns settled, over the 150 ns row and the 100 ns budget. Earlier values of XRI alone had given 78.7 ns with no isolation and a damping of 0.042, 104.9 ns at 650 ohm with 0.105, and 126.9 ns at 1 kohm with 0.111 (whole sign-off runs on commit fbbb89c), so XRI stays at 1 kohm for the damping.

The fix is in the rest of the path. Each step below is the kick's fitted recovery on the schematic, from signoff sim on scratch copies (2026-12-23):

1. XRS at 20 um (ng = 4) alone: 53 ns at tt. rhigh dominates.
2. With rhigh at w = 2 um and l = 1.4 um (0.69 to 1.54 kohm): 19 ns at tt and 14 to 26 ns over the corners. VB now sees the centre tap's capacitance through about 2 kohm, and the biasstep overshoot of VB read 10.6% at ff_hot against the 10% row, because VB rises with the loop and then waits for GCT to charge.
3. XCD at 3 pF in place of 2 pF left the overshoot at 9.1%, so the loop's dominant pole is not the cause. XRL at four fingers with XPB at 40 um raised it to 19%, because the mirror's gain rose with it.
4. XRL at two fingers with XPB at 20 um and XPA at 5 um (the mirror gain 4 to 1), so that VB is stiffer without a higher loop gain: 7.5% at ff_hot, and the recovery is 15 to 27 ns over the corners on the extracted core. XPA at 7 um gave 7.3%, but XMS's doubled current lowered the headroom at ss_cold to 0.224 V, and XMS at eight fingers with XRM halved restored it at 15.26 mW of quiescent power.

XRS is driven from FCD rather than FC, so that FC's load and the fast-charge timing are unchanged. On the extracted core the wake-up is 42.8 to 75.9 ns on a 600 ns record (ss_cold the longest), the damping row 0.110 at ss_hot as before, cm_pd_step 28 ns at tt, cmring 0.137 or more and the bias overshoot 7.9% at ff_hot (signoff sim at the five corners, 2026-12-23).

The stretch row with twice the balun's inter-winding capacitance
-----------------------------------------------------------------

damping_2cw reads 0.089 at ss_hot on the extracted core. One attempt was run with the solver once the bias path was settled, on extracted scratch copies with the GCT damper's rppd changed in the netlist and the drawing (cmstab at ss_hot, ff_hot and tt, 2026-12-23). At w = 4.5 um (about 132 ohm) the stretch row reads 0.104 at ss_hot, but the damping row falls to 0.090 at ff_hot, where the 11 GHz gate loop wants more resistance. At w = 2.8 um (about 212 ohm) the damping row falls to 0.092 at ss_hot, the 50 GHz gate mode. The two modes leave no damper value that meets both rows, and the design keeps about 170 ohm.

The fast-charge bench's FC load
-------------------------------

The clamp bench loaded FC with 50 fF, where the extracted core gives FC the bypass dummy's 50 um gate, the FCB inverter and 35 fF of wiring. With that load in the bench, FC falls in 4.6 to 6.8 ns in place of 2.7 to 4.1 ns and the phase ends at 11.3 to 21.5 ns in place of 10.7 to 20.7 ns (signoff sim clamp at the five corners, 2026-12-23), within the 25 ns row. The rows now say that they come from pa_clamp's schematic alone.

The extracted core's transistor count
-------------------------------------

Magic extracts every finger as a device, so the first extraction of the core held 869 transistors against the CI budget of 150, and the dmkick bench at tt took 108 s on it against 6.3 s on the schematic (signoff sim on 2026-12-22). Fingers that are exactly in parallel are now merged into one instance with m before the benches simulate the core (layout/merge_fingers.py), 51 instances in all, and dmkick takes 13.8 s. The merge also spreads the junction that Magic lumps onto one finger of a device whose source and drain share a net over all of that device's fingers. Lumped, the neutralisers' junction read 1.40 mS of loss on each drain at 2.45 GHz against 0.165 mS spread, and gain at tt read 0.5 dB lower (doc/layout.rst). Magic's count itself stays over the budget and is listed in signoff/pending.

The model's smoothness fit at ff_cold
-------------------------------------

With the fast bias path the model bench stopped at ff_cold in the whole sign-off run of commit 3bf1cb8: the 6 dB back-off level read 0.011 dB above its linear output, which the AC run sets, and the smoothness fit refused it as uncompressed. The transistors at ff_cold now expand by 0.115 dB before they compress (the model bench's gain_expansion_db), where the slower bias had drooped under each level. A level within 0.05 dB of its linear output carries nothing of the knee, so the fit now leaves it out and says so, and still refuses a larger excess. The smoothness at ff_cold then comes from the 0 dB level alone, and the model's P1dB is 0.06 dB from the transistors' there (signoff sim model at ff_cold and ff_hot, 2026-12-23). With the 0.7 and 2.85 nH balun (commit 2ea39a8) no corner expands in the whole sign-off run, and both levels enter the fit at every corner; the rule stays for a corner that does.

Supply paths over the kit's current limits
------------------------------------------

The first current-density table of the drawn core, written by the layout script from the drawn widths and via counts against the limits of the SG13G2 Process Specification (section 2.15, 105 C), found three paths over their limit at Psat (43.3 mA from the supply at ff_cold): each drain collector met its exit track on one TopVia2 (13 mA against 10 mA), the left VSS join carried about 5.6 mA and the frame's left post about 18 mA beyond their metals, and the G2 strap of each half carried 4.6 mA on Metal1 alone at the quiescent point. Nothing returns VSS from the array's right end except through the array, so the whole supply current leaves by the left join and post. The straps are now doubled on Metal2 to Metal4, outer VSS bars run past both row 3s, the end bars and joins stack Metal1 to Metal5, the collectors are 4 um wide with two TopVia2 a track, and the post and the stub to the VSS port take TopMetal1 and TopMetal2. Every path now holds at the worst VSWR 2 current (the centre strap at 0.91 of its limit). The first widening added about 140 fF to each gate, 96 fF of it on the G2 straps, so their upper metals were narrowed to 1.0 and 0.8 um except in the first three slots, which leaves about 74 fF a gate and cost 0.3 dB of gain at ss_hot. The balun was retuned for it (above, "Input match on the extracted core").

VB merged into IBIAS by the extraction
--------------------------------------

The first drawing of the replica inside the pair's diffusion ran VB 0.115 um from the IBIAS line. KLayout saw the two apart, but Magic's extraction merged them into one net, and LVS failed. VB now runs 0.25 um from IBIAS.

The GCT fit's branches swapped at ff_hot
----------------------------------------

cmstab fits the GCT network with two series branches, the damper and the bias side behind XRI, and puts the damper's loop inductance in series with the damper. On the design of commit 5a34eef the fit at ff_hot returned the branches in the other order, so the loop went in series with the bias side, and on the redrawn pa_bias at ff_cold it settled on a poor fit with 2.2% error. The fit now starts from two points and always names the branch with the larger capacitor as the damper. The ff_hot and ff_cold admittance records are test cases in tests/test_tap_fit.py, and both fail on the old code.

The decoupler's loop through the frame
--------------------------------------

With each damper's loop closed through the VSS frame to the pair's strap, the decoupler's loop reads 66.6 pH against the 50 pH budget of a damper loop, because its return runs round the DP and DN exits to the pair's far end, about 100 um from the DCT entry. The GCT damper's reads 40.1 pH. The damping row includes both and is met, and the budget is listed in signoff/pending.
