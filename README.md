# divotpa

divotpa is a 2.45 GHz push-pull PA driver hard macro on IHP SG13G2 for a duty-cycled radio SoC. A single-ended 50 ohm input drives a lumped balun whose secondary feeds the gates of a pair of thick-oxide nMOS (sg13_hv_nmos, L 0.45 um, 225 fingers of 6 um a side). The pair is neutralised by off devices of its own finger, gate on one side and source and drain on the other side's drain, so the neutralising overlap follows the pair's Cgd over corners and in extraction. The drains drive a lumped output transformer, tuned by a capacitor from each drain to VSS and by pa_match at RFOUT, into a 50 ohm load. The pair is biased from a replica of its own finger through rhigh at the balun centre tap (GCT), and a servo holds the replica's drain so that the SoC's bias source keeps its headroom at 1.08 V. Both centre taps carry a common-mode damper, a cap_cmim in series with an rppd resistor, sized with the common-mode root solver. PD high clamps the gates and cuts every bias current, and PD low starts a fast-charge phase of 11 to 21 ns, depending on the corner, that brings the bias up.

The design target is at least 8 dBm output P1dB from 1.08 to 1.32 V over -40 to 105 C, with no common-mode oscillation. Common-mode stability is judged by a root solver on the common-mode half-circuit (divotpa/halfcircuit.py), after "Common-Mode Stability Analysis of a Transformer-Based Push-Pull Power Amplifier", Sections III and IV. Its device elements and centre-tap networks come from ngspice at each corner.

```
 RFIN ──┐  balun_in             pa_core                         xfmr_out         ┌── RFOUT
 50 ohm │  P1:S, CT  ── GP ──── pa_pair ──── DP ───  CT, P:S ──┤ pa_match ┘   50 ohm
        │            ── GN ──── (M1, M2, ─── DN ───             (cap_cmim)
        │                        XN1, XN2 crossed)
        └─ VSS       CT                                CT = DCT ── VDD pin (package L)
                     │ lbias (0 to 2 nH)                │
                     GCT ── pa_bias (replica, rhigh,    pa_decap (cap_cmim + rppd)
                     │       GCT damper)
                     pa_clamp (PD buffer, gate clamp, fast-charge)  ── PD, IBIAS
```

## Results

Every figure below is from the whole sign-off run (`signoff run signoff/divotpa.toml`) of 2026-12-22 on commit 244fc59, on the schematic netlists with their estimated wire loads. The core is drawn but its extraction is not simulated yet, so no row is signed off. A corner name is process, supply and temperature: tt is 1.2 V and 27 C, ss_hot 1.08 V and 105 C, ss_cold 1.08 V and -40 C, ff_hot 1.32 V and 105 C, ff_cold 1.32 V and -40 C.

| Row | Limit | Worst figure | Corner | From | Status |
|---|---|---|---|---|---|
| gain | at least 10 dB | 11.51 dB | ss_hot | schematic | met on the schematic |
| p1db | at least 8 dBm | 9.01 dBm | ss_hot | schematic | met on the schematic, read low by the sweep (see below) |
| pae | at least 18% | 21.65% | ff_hot | schematic | met on the schematic |
| damping | at least 0.1 | 0.106 | ss_hot | schematic | met on the schematic |
| wake | at most 150 ns | 82.0 ns | ss_cold | schematic | met on the schematic |
| pd_current | at most 10 uA | 1.25 uA | ff_hot | schematic | met on the schematic |
| quiescent | at most 20 mW | 16.31 mW | tt, worst of 10 mismatch samples | schematic | met on the schematic |
| cm_supply_step | at most 30 ns | 2 ns | every corner | schematic | met on the schematic |
| cm_pd_step | at most 30 ns | 26 ns | tt | schematic | met on the schematic |
| function_tt | at least 10 dB | 12.92 dB | tt, worst of 6 mismatch samples | schematic | met on the schematic |
| function | at least 10 dB | 11.36 dB | ss_hot | schematic | met on the schematic |
| model_p1db | at most 1 dB | none | none | model | pending, the model is not built |
| psat (stretch) | at least 12 dBm | 12.45 dBm | ss_hot | schematic | met on the schematic |
| damping_2cw (stretch) | at least 0.1 | 0.101 | ss_hot | schematic | met on the schematic |

At tt the small-signal gain is 13.11 dB with an input return loss of 27.9 dB, P1dB is 11.2 dBm in the sweep, PAE at 8 dBm output is 25.1%, and the quiescent power is 15.2 mW.

![Power sweep at the five corners](doc/sweep.png)

The plot is made by `make plots` (doc/plots.py) from the same run. The dotted lines mark the rated input of 3 dBm and the 8 dBm output of the PAE row. With the pair neutralised the gain no longer expands before it compresses, and it falls gradually from low drive at every corner.

The project adds rows of its own to the sign-off configuration.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| mu_min, 0.1 to 30 GHz | at least 1 | 1.0019 | ss_hot | met on the schematic |
| s11 at 2.45 GHz | at most -10 dB | -15.69 dB | ff_cold | met on the schematic |
| s12 at 2.45 GHz | at most -20 dB | -40.21 dB | ss_hot | met on the schematic |
| gain_band, 2.40 to 2.4835 GHz | at least 10 dB | 11.41 dB | ss_hot | met on the schematic |
| dmkick | at least 0.1 | 0.140 | ff_cold | met on the schematic |
| cmring | at least 0.1 | 0.126 | ff_hot | met on the schematic |
| vds_peak, up to the rated 3 dBm input | at most 3.0 V | 2.94 V | ff_cold | met on the schematic |
| vgd_peak, up to the rated 3 dBm input | at most 3.0 V | 2.77 V | ff_cold | met on the schematic |
| vgs_peak, up to the rated 3 dBm input | at most 3.0 V | 1.36 V | ss_cold | met on the schematic |
| pd_vds_peak, pd_vgd_peak, pd_vgs_peak, PD high at 3 dBm | at most 3.0 V | 1.78 V (vgd) | ff_hot | met on the schematic |
| output_loss | at most 1.3 dB | 1.23 dB | ff_cold | met |
| cm_residue, every sweep level after the first | at most 2 mV | 0.67 mV | ss_cold | met on the schematic |
| ibias_headroom | at least 0.2 V | 0.289 V | ss_cold | met on the schematic |
| ibias_headroom_mismatch, 10 samples at ss_cold | at least 0.2 V | 0.278 V | ss_cold, sample 7 | met on the schematic |
| bias_loop_overshoot | at most 10% | 2.04% | ff_hot | met on the schematic |
| fast_charge_end | at most 25 ns | 20.7 ns | ss_cold | met on the schematic |
| fast_charge_end_short_pd | at most 25 ns | 20.7 ns | ss_cold | met on the schematic |

The common mode is judged twice at every corner: by the solver (damping) and by a kick into GCT on the transistors (cmring). At 2 nH of bias line both see the gate loop near 11 GHz, and the transistor circuit rings about 5% lower in frequency and is damped a little more than the solver's half-circuit.

| Corner | cmstab zeta_min | at | solver at 2 nH | cmring |
|---|---|---|---|---|
| tt | 0.121 | 10.88 GHz, 2 nH | 0.121 at 10.88 GHz | 0.141 at 10.37 GHz |
| ss_hot | 0.106 | 44.06 GHz, 0 nH | 0.127 at 11.10 GHz | 0.150 at 10.49 GHz |
| ss_cold | 0.108 | 44.41 GHz, 0 nH | 0.130 at 11.06 GHz | 0.149 at 10.56 GHz |
| ff_hot | 0.109 | 10.78 GHz, 2 nH | 0.109 at 10.78 GHz | 0.126 at 10.28 GHz |
| ff_cold | 0.111 | 10.78 GHz, 2 nH | 0.111 at 10.78 GHz | 0.128 at 10.28 GHz |

The solver column at 2 nH is worked from the element values that each corner's cmstab run prints. The 44 GHz mode at no bias line is not kicked by cmring, which runs with 2 nH.

P1dB is read conservatively. The gate bias recovers from each drive step with a time constant of about 75 ns, and the sweep's 12 ns levels are measured before it has settled, so P1dB at ss_hot reads 9.0 dBm against 9.6 dBm with 40 ns levels at twice the density (doc/failures.rst). The sweep does not yet resolve P1dB to 0.1 dB, and that item is pending.

The outside-CI runs are recorded in doc/crossings.rst. Over 30 mismatch samples the damping at ss_hot spreads from 0.104 to 0.107 and S11 at ff_cold from -17.2 to -14.9 dB, and every sample meets every row. Every row is met at the crossings. One load case is under the 0.1 of the dmkick row: a VSWR 2 load at 90 degrees at ff_cold rings at 6.9 GHz with a damping ratio of 0.099, and it is listed as pending.

Every figure that is not met, and every part not built yet, is listed in signoff/pending, which the sign-off prints. The design review table is in doc/design_review.rst, the design failures with their fixes are in doc/failures.rst, and the drawn core is described in doc/layout.rst.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy and scipy, and the `signoff` command. signoff is the project's sign-off tool, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on the pending list.

Run the whole circuit at typical, every bench, and print its figures:

    make typical

Run the tests and the whole sign-off (this is the test command that CI runs):

    make check

Both commands install the Python packages of requirements.txt first. Three more targets run outside CI and record their tables in doc/crossings.rst: `make crossings` (each block's shortest bench at the crossings of the specification's ranges beyond the five corners), `make vswr` (the differential kick into VSWR 2 loads at eight phases) and `make mismatch` (30 mismatch samples of sparam and cmstab). While you work on one bench, run it at one corner, for example `signoff sim signoff/divotpa.toml sweep --corner tt`. Each run leaves its deck, log and waveforms in build/signoff/.

## Blocks

| Block | File | Ports |
|---|---|---|
| divotpa | cells/divotpa.spice | RFIN RFOUT PD IBIAS VDD VSS |
| pa_core | cells/pa_core.spice | GP GN GCT DP DN DCT PD IBIAS VDD VSS |
| pa_pair | cells/pa_pair.spice | GP GN DP DN VSS |
| pa_bias | cells/pa_bias.spice | IBIAS GCT EN FC VDD VSS |
| pa_clamp | cells/pa_clamp.spice | PD GCT EN FC VDD VSS |
| pa_decap | cells/pa_decap.spice | DCT VSS |
| pa_match | cells/pa_match.spice | RFOUT VSS |
| balun_in | models/balun_in.spice | P1 P2 SP SN CT |
| xfmr_out | models/xfmr_out.spice | PP PN CT S1 S2 |

The transformers are lumped models with Q of 10 at 2.45 GHz, k of 0.75, 300 fF between the winding centres and 30 fF at each winding end. pa_core joins the four leaves with estimated wire capacitances. layout/pa_core.py (`make layout`) draws the whole core, which is DRC clean and matches its schematic in LVS, but the benches do not simulate its extraction yet (doc/layout.rst).

## Benches

The benches in benches/ share one fixture (benches/fixture.spice): 1 nH and 0.1 ohm of package on VDD, 50 ohm source and load, PD through 100 ohm with 100 ps edges, IBIAS of 50 uA from a PMOS mirror and 2 nH of bias line. The figures are computed from the transient records by divotpa/benchpost.py, with the measurements in divotpa/measure.py.

| Bench | Prints | CI time at tt |
|---|---|---|
| gain | small-signal gain and S11 at 2.45 GHz | 1.1 s |
| sparam | S-parameters from 0.1 to 30 GHz: least stability factor mu, S11 and S12 at 2.45 GHz, least gain over 2.40 to 2.4835 GHz | 1.6 s |
| sweep | P1dB, PAE at 8 dBm, Psat, device peaks, common-mode residue under drive (20 levels of 12 ns, -25 to +7 dBm, 0.5 dB apart from -2 to +4 dBm) | 57.6 s |
| wake | wake time and settled transient gain (6 mismatch samples at tt) | 40.8 s |
| idle | power-down current, quiescent power, bias headroom (10 mismatch samples at tt, 10 at ss_cold) | 8.8 s |
| cmstep | common-mode settling after PD release and a 5% supply step | 6.4 s |
| clamp | pa_clamp alone, fast-charge timing | 13.6 s |
| cmstab | common-mode damping from the root solver | 2.9 s |
| dmkick | least damping of the differential mode after a 2 mA, 50 ps kick across the drains | 6.3 s |
| cmring | least damping of the gate and drain common mode after a 1 mA, 20 ps kick into GCT, 2 nH bias line | 7.8 s |
| overstress | device peaks with PD high and the rated 3 dBm input | 4.8 s |
| outloss | loss of the output transformer with pa_match, and its drain-to-drain resistance | 0.8 s |
| biasstep | overshoot of VB after a 5% step in IBIAS (the replica servo's stability) | 8.3 s |

The times are wall-clock times of `signoff sim` at tt on commit 244fc59, one bench after the other, on an 8-core machine. The whole sign-off took 137 s there.

## Common-mode stability

cmstab runs one ngspice deck at the corner, through the kit's corner models and the sign-off's netlist. It measures the pair as a common-mode two-port at its operating point (gates tied, drains tied, Y halved), and the admittance of each centre-tap network from 0.3 to 30 GHz, to which it fits a parallel R and C and a series R and C. Every element shared at a centre tap carries both halves' currents, so it enters the half-circuit at twice its impedance (half its capacitance). The solver finds the zeros of the loop determinant of equations 1 to 4 of the cited analysis, polishes them on the determinant evaluated from the element values, and checks them against the generalized eigenvalues of the nodal matrices. It sweeps the bias line from 0 to 2 nH and prints the least damping ratio (zeta_min), the same with twice the balun's inter-winding capacitance (zeta_min_2cw), and the frequency of the least-damped root (zeta_freq_ghz). Roots are judged below 200 GHz.

At every corner the least-damped root is the gate loop near 11 GHz at 2 nH of bias line, or a gate mode near 44 GHz at 0 nH at the slow corners. The neutralising devices add to Cgd in the common mode (716 fF a side in the two-port at tt), and the GCT damper's resistor (about 140 ohm) is set between the two modes, which want it larger and smaller. With the damper's resistor a thousand times too long (the planted fault gct_damper_resistor, signoff sim cmstab on a patched copy) the gate loop falls to 0.015 to 0.016 at tt, ss_hot and ff_hot.

## Tests

`python3 -m pytest -q tests` runs the measurement tests and the solver tests. The solver tests reproduce the published Section III roots (40.94 GHz damped, 23.45 GHz unstable) and the Section IV-B root (30.72 GHz), compare a bare half-circuit's ringing in ngspice with the solver, show that the half-circuit with its doubled shared elements responds exactly as the full two-sided netlist does, check that a capacitor across the drains leaves the common-mode two-port unchanged, and hold a mismatch case in which a cancelled factor once counted as a second root. The S-parameter tests check the stability factor against hand-worked two-ports, and the ringing tests check the damped-sinusoid fit of the kick benches. tests/test_crossings.py checks the tables of the outside-CI targets, and tests/test_loop_inductance.py the damper loop estimate of the layout. tests/faults holds the planted faults that the sign-off applies to a copy of the project.
