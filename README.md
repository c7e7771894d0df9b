# divotpa

divotpa is a 2.45 GHz push-pull PA driver hard macro on IHP SG13G2 for a duty-cycled radio SoC. A single-ended 50 ohm input drives a lumped balun whose secondary feeds the gates of a pair of thick-oxide nMOS (sg13_hv_nmos, L 0.45 um, 225 fingers of 6 um a side). The pair is neutralised by off devices of its own finger, gate on one side and source and drain on the other side's drain, so the neutralising overlap follows the pair's Cgd over corners and in extraction. The drains drive a lumped output transformer, tuned by a capacitor from each drain to VSS and by pa_match at RFOUT, into a 50 ohm load. The pair is biased from a replica of its own finger through rhigh at the balun centre tap (GCT), and a servo holds the replica's drain so that the SoC's bias source keeps its headroom at 1.08 V. Both centre taps carry a common-mode damper, a cap_cmim in series with an rppd resistor, sized with the common-mode root solver. PD high clamps the gates and cuts every bias current, and PD low starts a fast-charge phase of 11 to 22 ns, depending on the corner, that brings the bias up, and the gate bias then settles with a time constant of 15 to 26 ns.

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

Every figure below is from the whole sign-off runs (`signoff run signoff/divotpa.toml` and `signoff run signoff/pa_core.toml`) of 2026-12-23 on commit 2ea39a8, with pa_core simulated from its extracted layout (Magic's capacitance extraction, parallel fingers merged, doc/layout.rst) and pa_match and the transformers as schematics. pa_core.toml ended SIGNOFF PASS. divotpa.toml ended SIGNOFF OPEN: every row is met, and the open items are three design budgets, judged as goals of the configuration and listed in signoff/pending. The sign-off marks a row "met on the schematic" because pa_match has no layout. A corner name is process, supply and temperature: tt is 1.2 V and 27 C, ss_hot 1.08 V and 105 C, ss_cold 1.08 V and -40 C, ff_hot 1.32 V and 105 C, ff_cold 1.32 V and -40 C. The datasheet (doc/datasheet.rst) gives the same figures with their conditions.

| Row | Limit | Worst figure | Corner | From | Status |
|---|---|---|---|---|---|
| gain | at least 10 dB | 11.97 dB | ss_hot | extracted core | met |
| p1db | at least 8 dBm | 9.31 dBm | ss_hot | extracted core | met, read low by the sweep (see below) |
| pae | at least 18% | 23.24% | ff_hot | extracted core | met |
| damping | at least 0.1 | 0.107 | ff_hot | extracted core | met |
| wake | at most 150 ns | 77.1 ns | ss_cold | extracted core, settled record | met |
| pd_current | at most 10 uA | 0.51 uA | ff_hot | extracted core | met |
| quiescent | at most 20 mW | 16.47 mW | tt, worst of 10 mismatch samples | extracted core | met |
| cm_supply_step | at most 30 ns | 2 ns | every corner | extracted core | met |
| cm_pd_step | at most 30 ns | 28 ns | tt | extracted core | met |
| function_tt | at least 10 dB | 13.73 dB | tt, worst of 6 mismatch samples | extracted core | met |
| function | at least 10 dB | 11.86 dB | ss_hot | extracted core | met |
| model_p1db | at most 1 dB | 0.11 dB | ss_cold | model against the extracted core | met |
| psat (stretch), the sweep's highest output | at least 12 dBm | 12.51 dBm at 7 dBm input, 4 dB over the rated input; 11.47 dBm at the rated 3 dBm input | ss_hot | extracted core | missed at the rated input, met only at 7 dBm input |
| damping_2cw (stretch) | at least 0.1 | 0.088 | ss_hot | extracted core | missed |

The psat figure at the rated input is the sweep's 3 dBm level at ss_hot in `signoff sim signoff/divotpa.toml sweep --corner ss_hot` on commit 03d8ba7, whose circuits, benches and layout are those of 2ea39a8 and which read P1dB and Psat there as the whole run did.

The project adds rows of its own to the sign-off configurations, from the same whole runs.

| Row | Limit | Worst figure | Corner | From | Status |
|---|---|---|---|---|---|
| mu_min, 0.1 to 30 GHz | at least 1 | 1.0039 | ss_cold | extracted core | met |
| s11 at 2.45 GHz | at most -10 dB | -15.01 dB | ff_cold | extracted core | met |
| s12 at 2.45 GHz | at most -20 dB | -42.32 dB | ff_cold | extracted core | met |
| gain_band, 2.40 to 2.4835 GHz | at least 10 dB | 11.72 dB | ss_hot | extracted core | met |
| dmkick | at least 0.1 | 0.114 | ss_cold | extracted core | met |
| cmring | at least 0.1 | 0.124 | ff_hot | extracted core | met |
| vds_peak, up to the rated 3 dBm input | at most 3.0 V | 2.76 V | ff_cold | extracted core | met |
| vgd_peak, up to the rated 3 dBm input | at most 3.0 V | 2.68 V | ff_cold | extracted core | met |
| vgs_peak, up to the rated 3 dBm input | at most 3.0 V | 1.40 V | ss_cold | extracted core | met |
| pd_vds_peak, pd_vgd_peak, pd_vgs_peak, PD high at 3 dBm | at most 3.0 V | 1.93 V (vgd) | ff_hot | extracted core | met |
| output_loss | at most 1.3 dB | 1.26 dB | ss_cold | schematic (passive: xfmr_out and pa_match) | met |
| cm_residue, every sweep level after the first | at most 2 mV | 1.52 mV | ff_cold | extracted core | met |
| ibias_headroom | at least 0.2 V | 0.263 V | ss_cold | extracted core | met |
| ibias_headroom_mismatch, 10 samples at ss_cold | at least 0.2 V | 0.252 V | ss_cold, sample 1 | extracted core | met |
| gate_tau, GCT's recovery after a drive step to 3 dBm | at most 40 ns | 26.3 ns | ss_cold | extracted core | met |
| gate_tau_wake, GCT's approach after the fast-charge phase | at most 40 ns | 26.4 ns | ss_cold | extracted core | met |
| bias_loop_overshoot | at most 10% | 7.74% | ff_hot | extracted core | met |
| fast_charge_end | at most 25 ns | 21.5 ns | ss_cold | pa_clamp's schematic alone, FC loaded as in the core | met |
| fast_charge_end_short_pd | at most 25 ns | 21.5 ns | ss_cold | pa_clamp's schematic alone, FC loaded as in the core | met |
| pd_high_level, PD rising | at most 0.7 VDD | 0.553 VDD | ss_cold | pa_clamp's schematic alone | met |
| pd_low_level, PD falling | at least 0.3 VDD | 0.456 VDD | ss_cold | pa_clamp's schematic alone | met |
| pair_ratio (pa_core alone) | 113.9 to 139.2 | 121.1 to 131.9 | ss_hot to ff_cold | extracted core, pa_core alone | met |
| pair_ratio_error, from the stated 126.5 | at most 10% | 4.29% | ff_cold | extracted core, pa_core alone, nine corners | met |

The design's budgets that a run can judge are goals of the two configurations, judged in the same runs.

| Goal | Budget | Worst figure | Corner | Status |
|---|---|---|---|---|
| quiescent power | at most 14 mW | 16.47 mW (15.05 mW nominal) | tt, worst of 10 mismatch samples | missed, pending |
| wake-up | at most 100 ns | 77.1 ns | ss_cold | met |
| common-mode damping | at least 0.12 | 0.107 | ff_hot | missed, pending |
| gate-bias time constant, drive step and wake-up | at most 30 ns | 26.4 ns | ss_cold | met |
| power-down current | at most 1 uA | 0.51 uA | ff_hot | met |
| output loss | at most 1.2 dB | 1.26 dB | ss_cold | missed, pending |
| pair ratio from the stated 126.5 | at most 6% | 4.29% | ff_cold | met |

At tt the small-signal gain is 14.07 dB, S11 -24.3 dB, P1dB 10.99 dBm, PAE at 8 dBm 25.8%, the wake-up 56.7 ns, the gate-bias time constant 19.9 ns and the quiescent power 15.05 mW nominal. The pair carries 121.1 to 131.9 times IBIAS a side over the five corners and both supply ends of each process, 5.7 to 6.6 mA at 50 uA. Over ten mismatch samples at tt the quiescent power spreads by 4.9% one sigma, and over 30 samples the pair's ratio by 4.2% (make ratio-mismatch, doc/layout.rst).

![Power sweep at the five corners](doc/sweep.png)

`make plots` (doc/plots.py) draws this and the datasheet's other plots (doc/pae.png, sparam.png, wake.png, cmroots.png and model.png) from the last sign-off run, here the run on commit 2ea39a8. The dotted lines mark the rated input of 3 dBm and the 8 dBm output of the PAE row.

The common mode is judged twice at every corner: by the solver (damping) and by a kick into GCT on the transistors (cmring). With the 0.7 and 2.85 nH balun the solver's least-damped root is the gate loop near 10.9 GHz at the fast corners and at tt, and a gate mode near 9.4 GHz at the slow corners. cmring, which runs with 2 nH of bias line, sees the gate loop near 10.2 to 10.4 GHz and better damped.

| Corner | cmstab zeta_min | at | cmring |
|---|---|---|---|
| tt | 0.118 | 10.86 GHz | 0.132 at 10.27 GHz |
| ss_hot | 0.113 | 9.44 GHz | 0.137 at 10.15 GHz |
| ss_cold | 0.116 | 9.44 GHz | 0.138 at 10.16 GHz |
| ff_hot | 0.107 | 10.94 GHz | 0.124 at 10.37 GHz |
| ff_cold | 0.108 | 10.94 GHz | 0.124 at 10.37 GHz |

The gate bias reaches GCT through a 20 um switch, about 1 kohm of rhigh and the 1 kohm isolation rppd from a VB that the replica servo holds stiff, and recovers from a drive step or the end of the fast-charge phase with a time constant of 15 to 26 ns (biastau bench). The wake and idle records run 600 and 900 ns past PD release and fail when their last windows still drift, so every figure that waits for the bias is read settled. With the earlier 75 ns bias the wake-up at ss_cold read 126.9 ns on a 250 ns record and 153.4 ns settled, over the row (doc/failures.rst, "Gate-bias recovery and wake-up").

P1dB is read conservatively. The sweep's 12 ns levels are shorter than the gate bias's time constant, so each level is measured with the bias a little short of its settled value. With the earlier 75 ns bias the sweep read 9.02 dBm at ss_hot where levels held for 270 ns read about 9.5 dBm. With the present bias it reads 9.31 dBm, and read 9.57 dBm with the earlier 0.75 and 2.95 nH balun, which matched the input less well at ff_cold. The sweep does not yet resolve P1dB to 0.1 dB, and that item is pending.

The outside-CI runs in doc/crossings.rst and the ratio mismatch in doc/layout.rst were repeated on this design, and each table names its commit. Every row is met at the five crossings, and the stretch row damping_2cw is missed at the fast-transistor, slow-passive crossings as at the slow corners. Into loads of VSWR 2 at eight phases the least differential damping is 0.102 (90 degrees at ff_cold). Over 30 mismatch samples the damping at ss_hot spreads from 0.1113 to 0.1143 and S11 at ff_cold from -16.07 to -13.81 dB, and every sample meets every row. With the neutralisers' junctions at their drawn values, gain, gain_band and S11 meet their rows at every corner, with 0.32 dB more gain at ss_hot.

Every figure that is not met is listed in signoff/pending, which the sign-off prints: the tool's excess junction on the extracted drains, with its own check, the sweep's P1dB resolution, the missed goals of common-mode damping, quiescent power and output loss, the missed stretch row damping_2cw, the stretch row psat at the rated input, the drain load, decoupler loop and extracted transistor count, and the model cards' VDB_MAX, each with its best figure and what was tried. The design review table is in doc/design_review.rst, the design failures with their fixes are in doc/failures.rst, the drawn core is described in doc/layout.rst and the behavioural model in doc/model.rst.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy and scipy, and the `signoff` command. signoff is the project's sign-off tool, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on the pending list.

Run the whole circuit at typical, every bench, and print its figures:

    make typical

Run the tests and the whole sign-off (this is the test command that CI runs):

    make check

`make check` compiles the behavioural model with OpenVAF (`make model`, into build/models/divotpa.osdi, which every run of the configuration loads), draws the core (`make layout`), extracts it (`make extract`, which runs `signoff extract` and merges the parallel fingers of the extracted netlist), runs the tests, some of which read the extracted netlist, and then runs `signoff run` on each configuration in signoff/: pa_core.toml, the drawn core's own checks and row, and divotpa.toml, every row of the specification on the whole amplifier with the extracted core.

Both commands install the Python packages of requirements.txt first. Four more targets run outside CI and record their tables in doc/crossings.rst: `make crossings` (each block's shortest bench at the crossings of the specification's ranges beyond the five corners), `make vswr` (the differential kick into VSWR 2 loads at eight phases), `make mismatch` (30 mismatch samples of sparam and cmstab) and `make junctions` (gain and sparam with the neutralisers' junctions at their drawn values, beside the extracted ones that the sign-off simulates). `make model-records` runs the model's AM-AM and AM-PM over 40 input levels and its wake-up at the five corners (doc/model.rst). `make plots` draws the datasheet's plots from the last sign-off run. `make gate-resistance` reads the pair's gate resistance on the extracted core and on the schematic (doc/layout.rst). `make ratio-mismatch` runs 30 mismatch samples of the pair's current over IBIAS, and `make current-density` writes the current of every supply path of the drawn core against the kit's limits, both into doc/layout.rst. While you work on one bench, run it at one corner, for example `signoff sim signoff/divotpa.toml sweep --corner tt`. Each run leaves its deck, log and waveforms in build/signoff/.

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

The transformers are lumped models with Q of 10 at 2.45 GHz, k of 0.75, 300 fF between the winding centres and 30 fF at each winding end. The balun is 0.7 nH primary and 2.85 nH secondary, and the output transformer 2.8 nH and 1.2 nH. pa_core joins the four leaves, and layout/pa_core.py (`make layout`) draws it as one block. The benches simulate its extraction, not its schematic (doc/layout.rst). In pa_bias the bypass switch, its dummy and the replica's rhigh sit on GB, behind a 1 kohm rppd from GCT, so that their capacitance does not shunt the GCT damper. The replica's two fingers are drawn as the inner fingers of a four-finger diffusion across the middle of the pair's array. pa_match holds the output tuning and a snubber (about 100 ohm in series with 0.1 pF) that damps the output transformer's upper resonance into VSWR 2 loads.

## Benches

The benches in benches/ share one fixture (benches/fixture.spice): 1 nH and 0.1 ohm of package on VDD, 50 ohm source and load, PD through 100 ohm with 100 ps edges, IBIAS of 50 uA from a PMOS mirror and 2 nH of bias line. The figures are computed from the transient records by divotpa/benchpost.py, with the measurements in divotpa/measure.py.

| Bench | Prints | Time at tt |
|---|---|---|
| gain | small-signal gain and S11 at 2.45 GHz | 8.2 s |
| sparam | S-parameters from 0.1 to 30 GHz: least stability factor mu, S11 and S12 at 2.45 GHz, least gain over 2.40 to 2.4835 GHz | 9.7 s |
| sweep | P1dB, PAE at 8 dBm, Psat, device peaks, common-mode residue under drive (20 levels of 12 ns, -25 to +7 dBm, 0.5 dB apart from -2 to +4 dBm) | 75.2 s |
| wake | wake time and settled transient gain, on a record of 600 ns after release that fails while it still drifts (6 mismatch samples at tt) | 99.2 s |
| idle | power-down current, quiescent power, bias headroom, on a record of 900 ns after release that fails while it still drifts (10 mismatch samples at tt, 10 at ss_cold) | 22.7 s |
| biastau | gate-bias time constants, fitted to GCT after a drive step from -25 to 3 dBm and after the fast-charge phase | 67.7 s |
| cmstep | time until the drain common-mode ripple stays under 2 mV peak-to-peak about a straight line, in 2 ns windows, after PD release and after a 5% supply step | 17.6 s |
| clamp | pa_clamp alone with FC loaded as in the core: fast-charge timing, and the PD levels at which EN switches on slow ramps | 21.8 s |
| cmstab | common-mode damping from the root solver | 12.4 s |
| dmkick | least damping of the differential mode after a 2 mA, 50 ps kick across the drains | 15.4 s |
| cmring | least damping of the gate and drain common mode after a 1 mA, 20 ps kick into GCT, 2 nH bias line | 16.8 s |
| overstress | device peaks with PD high and the rated 3 dBm input | 13.5 s |
| outloss | loss of the output transformer with pa_match, and its drain-to-drain resistance | 0.7 s |
| biasstep | overshoot of VB after a 5% step in IBIAS (the replica servo's stability) | 18.0 s |
| model | the behavioural model's parameters from short block runs, then the model's and the transistors' power sweeps and the P1dB difference | 127.5 s |

The times are wall-clock times of `signoff sim signoff/divotpa.toml BENCH --corner tt --samples 0 -j 1` on the extracted core of commit ac7b791, one bench after the other on an 8-core machine, each including the sign-off's own start-up of a few seconds. The whole CI run of commit ac7b791 (`.ci/run` on a clean clone with an empty HOME, 300 tests, both configurations and their faults) took 9 min 25 s on 8 cores, of which the models configuration's spec check took 431 s.

## Common-mode stability

cmstab runs one ngspice deck at the corner, through the kit's corner models and the sign-off's netlist. It measures the pair as a common-mode two-port at its operating point (gates tied, drains tied, Y halved), and the admittance of each centre-tap network from 0.3 to 30 GHz, to which it fits a parallel R and C and a series R and C. Every element shared at a centre tap carries both halves' currents, so it enters the half-circuit at twice its impedance (half its capacitance). The solver finds the zeros of the loop determinant of equations 1 to 4 of the cited analysis, polishes them on the determinant evaluated from the element values, and checks them against the generalized eigenvalues of the nodal matrices. It sweeps the bias line from 0 to 2 nH and prints the least damping ratio (zeta_min), the same with twice the balun's inter-winding capacitance (zeta_min_2cw), and the frequency of the least-damped root (zeta_freq_ghz). Roots are judged below 200 GHz.

The GCT network holds the damper at the tap and the bias side behind its isolation resistor, so cmstab fits it with a second series R and C (riso, cfar). Each damper's loop inductance, estimated from the drawn geometry by `make layout` from the tap entry through the VSS frame to the pair's strap, is put in series with its damper branch, which the fit takes to be the branch with the larger capacitor. In the whole run on commit fbbb89c the least-damped root at every corner was the gate loop near 11 GHz at 2 nH of bias line, or a gate mode near 50 GHz at 0 nH. With pa_bias and pa_clamp drawn as a floor plan (commit 544c1d6), the slow corners' least-damped root is a gate mode near 9.3 GHz at 0 nH (doc/layout.rst). The neutralising devices add to Cgd in the common mode, and the GCT damper's resistor (about 170 ohm) is set between the two modes, which want it larger and smaller. Where the solver's two methods disagree only by a decaying real root that the loop determinant cancels against a pole of a tap network (the decoupler's wiring capacitance discharging through its resistor, near 100 GHz), the eigenvalue is kept. With a VSS shield drawn under the GCT damper's capacitor (the planted fault gct_damper_shield) the least damping falls to 0.039 at ss_hot.

## Tests

`python3 -m pytest -q tests` runs the measurement tests and the solver tests. The solver tests reproduce the published Section III roots (40.94 GHz damped, 23.45 GHz unstable) and the Section IV-B root (30.72 GHz), compare a bare half-circuit's ringing in ngspice with the solver, show that the half-circuit with its doubled shared elements responds exactly as the full two-sided netlist does, check that a capacitor across the drains leaves the common-mode two-port unchanged, and hold a mismatch case in which a cancelled factor once counted as a second root. The S-parameter tests check the stability factor against hand-worked two-ports, and the ringing tests check the damped-sinusoid fit of the kick benches. tests/test_settled.py and tests/test_measure.py check the settled-level fits of the wake, idle and biastau records, including records that still drift, tests/test_drawn_junctions.py the neutraliser junctions of make junctions, tests/test_crossings.py checks the tables of the outside-CI targets, tests/test_loop_inductance.py the damper loop estimate of the layout, tests/test_merge_fingers.py the merge of the extracted fingers (also in ngspice), tests/test_replica_junction.py the replica's extracted junctions against the pair's inner fingers, tests/test_current_density.py the current density sums, tests/test_tap_fit.py the centre-tap fits, tests/test_model.py and tests/test_model_osdi.py the model's parameter extraction and the compiled model in ngspice, and tests/test_plots.py the plot generator's reading of the records. tests/faults holds the planted faults that the sign-off applies to a copy of the project: a VSS shield under the GCT damper's capacitor in the layout (gct_damper_shield, caught by the damping row), a match capacitor entered 2.5 um wide in pa_match (match_cap_width, caught by the output_loss row), and, in signoff/pa_core.toml, the replica drawn and entered at 0.5 um (replica_length, caught by the pair_ratio row), which moves the model's supply current and gain.
