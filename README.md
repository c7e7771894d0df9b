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

Every figure below is from the whole sign-off runs (`signoff run signoff/divotpa.toml` and `signoff run signoff/pa_core.toml`) of 2026-12-22 on commit fbbb89c, with pa_core simulated from its extracted layout (Magic's capacitance extraction, parallel fingers merged, doc/layout.rst) and pa_match and the transformers as schematics. Both ended SIGNOFF PASS. The sign-off marks a row "met on the schematic" because pa_match has no layout. A corner name is process, supply and temperature: tt is 1.2 V and 27 C, ss_hot 1.08 V and 105 C, ss_cold 1.08 V and -40 C, ff_hot 1.32 V and 105 C, ff_cold 1.32 V and -40 C. The datasheet (doc/datasheet.rst) gives the same figures with their conditions.

| Row | Limit | Worst figure | Corner | From | Status |
|---|---|---|---|---|---|
| gain | at least 10 dB | 12.13 dB | ss_hot | extracted core | met |
| p1db | at least 8 dBm | 9.02 dBm | ss_hot | extracted core | met, read low by the sweep (see below) |
| pae | at least 18% | 23.33% | ff_hot | extracted core | met |
| damping | at least 0.1 | 0.111 | ss_hot | extracted core | met |
| wake | at most 150 ns | 126.9 ns | ss_cold | extracted core | met |
| pd_current | at most 10 uA | 0.49 uA | ff_hot | extracted core | met |
| quiescent | at most 20 mW | 14.37 mW | tt, worst of 10 mismatch samples | extracted core | met |
| cm_supply_step | at most 30 ns | 2 ns | every corner | extracted core | met |
| cm_pd_step | at most 30 ns | 28 ns | tt | extracted core | met |
| function_tt | at least 10 dB | 13.44 dB | tt, worst of 6 mismatch samples | extracted core | met |
| function | at least 10 dB | 11.84 dB | ss_hot | extracted core | met |
| model_p1db | at most 1 dB | 0.25 dB | ss_cold | model against the extracted core | met |
| psat (stretch) | at least 12 dBm | 12.50 dBm | ss_hot | extracted core | met |
| damping_2cw (stretch) | at least 0.1 | 0.089 | ss_hot | extracted core | missed |

The project adds rows of its own to the sign-off configurations, from the same runs.

| Row | Limit | Worst figure | Corner | From | Status |
|---|---|---|---|---|---|
| mu_min, 0.1 to 30 GHz | at least 1 | 1.0039 | ss_cold | extracted core | met |
| s11 at 2.45 GHz | at most -10 dB | -13.55 dB | ff_cold | extracted core | met |
| s12 at 2.45 GHz | at most -20 dB | -42.37 dB | ff_cold | extracted core | met |
| gain_band, 2.40 to 2.4835 GHz | at least 10 dB | 11.84 dB | ss_hot | extracted core | met |
| dmkick | at least 0.1 | 0.118 | ss_cold | extracted core | met |
| cmring | at least 0.1 | 0.136 | ff_cold | extracted core | met |
| vds_peak, up to the rated 3 dBm input | at most 3.0 V | 2.77 V | ff_cold | extracted core | met |
| vgd_peak, up to the rated 3 dBm input | at most 3.0 V | 2.71 V | ff_cold | extracted core | met |
| vgs_peak, up to the rated 3 dBm input | at most 3.0 V | 1.40 V | ss_cold | extracted core | met |
| pd_vds_peak, pd_vgd_peak, pd_vgs_peak, PD high at 3 dBm | at most 3.0 V | 1.95 V (vgd) | ff_hot | extracted core | met |
| output_loss | at most 1.3 dB | 1.26 dB | ss_cold | schematic (passive: xfmr_out and pa_match) | met |
| cm_residue, every sweep level after the first | at most 2 mV | 1.09 mV | ff_cold | extracted core | met |
| ibias_headroom | at least 0.2 V | 0.286 V | ss_cold | extracted core | met |
| ibias_headroom_mismatch, 10 samples at ss_cold | at least 0.2 V | 0.284 V | ss_cold, sample 6 | extracted core | met |
| bias_loop_overshoot | at most 10% | 4.45% | ff_cold | extracted core | met |
| fast_charge_end | at most 25 ns | 20.7 ns | ss_cold | extracted core | met |
| fast_charge_end_short_pd | at most 25 ns | 20.7 ns | ss_cold | extracted core | met |
| pair_ratio (pa_core alone) | 90 to 140 | 132.4 | ff_cold (121.9 at ss_hot) | extracted core, pa_core alone | met |

At tt the small-signal gain is 14.13 dB, S11 -19.7 dB, P1dB 10.75 dBm, PAE at 8 dBm 26.0%, and the quiescent power 14.04 mW nominal. Over ten mismatch samples at tt the quiescent power spreads by 3.3% one sigma.

![Power sweep at the five corners](doc/sweep.png)

`make plots` (doc/plots.py) draws this and the datasheet's other plots (doc/pae.png, sparam.png, wake.png, cmroots.png and model.png) from the same run. The dotted lines mark the rated input of 3 dBm and the 8 dBm output of the PAE row.

The common mode is judged twice at every corner: by the solver (damping) and by a kick into GCT on the transistors (cmring). The solver's least-damped root is the gate loop near 11 GHz at 2 nH of bias line at the fast corners, and a gate mode near 50 GHz with no bias line at the others. cmring, which runs with 2 nH, sees the gate loop a little lower in frequency and better damped.

| Corner | cmstab zeta_min | at | solver at 2 nH | cmring |
|---|---|---|---|---|
| tt | 0.122 | 49.9 GHz, 0 nH | 0.132 at 10.95 GHz | 0.148 at 10.29 GHz |
| ss_hot | 0.111 | 50.0 GHz, 0 nH | 0.152 at 10.93 GHz | 0.164 at 10.19 GHz |
| ss_cold | 0.112 | 50.0 GHz, 0 nH | 0.151 at 10.93 GHz | 0.162 at 10.19 GHz |
| ff_hot | 0.117 | 10.96 GHz, 2 nH | 0.117 at 10.96 GHz | 0.137 at 10.30 GHz |
| ff_cold | 0.117 | 10.96 GHz, 2 nH | 0.117 at 10.96 GHz | 0.136 at 10.34 GHz |

The solver column at 2 nH is worked by doc/plots.py from the element values that each corner's cmstab run prints.

P1dB is read conservatively. The gate bias recovers from each drive step with a time constant of about 75 ns, and the sweep's 12 ns levels are measured before it has settled, so on the schematic P1dB at ss_hot read 9.0 dBm against 9.6 dBm with 40 ns levels at twice the density (doc/failures.rst). The sweep does not yet resolve P1dB to 0.1 dB, and that item is pending.

The outside-CI runs in doc/crossings.rst were repeated on the extracted core (commit c89b3d9, the same design). Every row is met at the five crossings, and the stretch row damping_2cw is missed at the fast-transistor, slow-passive crossings as at the slow corners. Into loads of VSWR 2 at eight phases the least differential damping is 0.101 (90 degrees at ff_cold), with the snubber in pa_match. Over 30 mismatch samples the damping at ss_hot spreads from 0.1097 to 0.1112 and S11 at ff_cold from -14.25 to -12.50 dB, and every sample meets every row.

Every figure that is not met is listed in signoff/pending, which the sign-off prints: the tool's excess junction on the extracted drains, the sweep's P1dB resolution, the 0.12 damping target, the missed stretch row damping_2cw, and the design budgets of quiescent power, wake-up, drain load, output loss and extracted transistor count, each with its best figure and what was tried. The design review table is in doc/design_review.rst, the design failures with their fixes are in doc/failures.rst, the drawn core is described in doc/layout.rst and the behavioural model in doc/model.rst.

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
| model | the behavioural model's parameters from short block runs, then the model's and the transistors' power sweeps and the P1dB difference | about 105 s |

The times are wall-clock times of `signoff sim` at tt on commit 244fc59, on the schematic, one bench after the other, on an 8-core machine, and the model bench's on the schematic from its first five-corner run. On the extracted core the sweep at tt takes 62.7 s (about 0.98 ms a timepoint), and the whole CI run of commit d0b0ef0 (`.ci/run` on a clean clone with an empty HOME, both configurations and their faults) took 5 min 21 s on 8 cores, of which the models configuration's spec check took 240 s.

## Common-mode stability

cmstab runs one ngspice deck at the corner, through the kit's corner models and the sign-off's netlist. It measures the pair as a common-mode two-port at its operating point (gates tied, drains tied, Y halved), and the admittance of each centre-tap network from 0.3 to 30 GHz, to which it fits a parallel R and C and a series R and C. Every element shared at a centre tap carries both halves' currents, so it enters the half-circuit at twice its impedance (half its capacitance). The solver finds the zeros of the loop determinant of equations 1 to 4 of the cited analysis, polishes them on the determinant evaluated from the element values, and checks them against the generalized eigenvalues of the nodal matrices. It sweeps the bias line from 0 to 2 nH and prints the least damping ratio (zeta_min), the same with twice the balun's inter-winding capacitance (zeta_min_2cw), and the frequency of the least-damped root (zeta_freq_ghz). Roots are judged below 200 GHz.

The GCT network holds the damper at the tap and the bias side behind its isolation resistor, so cmstab fits it with a second series R and C (riso, cfar). Each damper's loop inductance, estimated from the drawn geometry by `make layout` from the tap entry through the VSS frame to the pair's strap, is put in series with its damper branch, which the fit takes to be the branch with the larger capacitor. In the whole run on commit fbbb89c the least-damped root at every corner was the gate loop near 11 GHz at 2 nH of bias line, or a gate mode near 50 GHz at 0 nH. With pa_bias and pa_clamp drawn as a floor plan (commit 544c1d6), the slow corners' least-damped root is a gate mode near 9.3 GHz at 0 nH (doc/layout.rst). The neutralising devices add to Cgd in the common mode, and the GCT damper's resistor (about 170 ohm) is set between the two modes, which want it larger and smaller. Where the solver's two methods disagree only by a decaying real root that the loop determinant cancels against a pole of a tap network (the decoupler's wiring capacitance discharging through its resistor, near 100 GHz), the eigenvalue is kept. With a VSS shield drawn under the GCT damper's capacitor (the planted fault gct_damper_shield) the least damping falls to 0.039 at ss_hot.

## Tests

`python3 -m pytest -q tests` runs the measurement tests and the solver tests. The solver tests reproduce the published Section III roots (40.94 GHz damped, 23.45 GHz unstable) and the Section IV-B root (30.72 GHz), compare a bare half-circuit's ringing in ngspice with the solver, show that the half-circuit with its doubled shared elements responds exactly as the full two-sided netlist does, check that a capacitor across the drains leaves the common-mode two-port unchanged, and hold a mismatch case in which a cancelled factor once counted as a second root. The S-parameter tests check the stability factor against hand-worked two-ports, and the ringing tests check the damped-sinusoid fit of the kick benches. tests/test_settled.py and tests/test_measure.py check the settled-level fits of the wake, idle and biastau records, including records that still drift, tests/test_drawn_junctions.py the neutraliser junctions of make junctions, tests/test_crossings.py checks the tables of the outside-CI targets, tests/test_loop_inductance.py the damper loop estimate of the layout, tests/test_merge_fingers.py the merge of the extracted fingers (also in ngspice), tests/test_replica_junction.py the replica's extracted junctions against the pair's inner fingers, tests/test_current_density.py the current density sums, tests/test_tap_fit.py the centre-tap fits, tests/test_model.py and tests/test_model_osdi.py the model's parameter extraction and the compiled model in ngspice, and tests/test_plots.py the plot generator's reading of the records. tests/faults holds the planted faults that the sign-off applies to a copy of the project: a VSS shield under the GCT damper's capacitor in the layout (gct_damper_shield, caught by the damping row), a match capacitor entered 2.5 um wide in pa_match (match_cap_width, caught by the output_loss row), and, in signoff/pa_core.toml, the replica drawn and entered at 0.5 um (replica_length, caught by the pair_ratio row), which moves the model's supply current and gain.
