# divotpa

divotpa is a 2.45 GHz push-pull PA driver hard macro on IHP SG13G2 for a duty-cycled radio SoC. A single-ended 50 ohm input drives a lumped balun whose secondary feeds the gates of a pair of thick-oxide nMOS (sg13_hv_nmos, L 0.45 um). The drains drive a lumped output transformer, tuned on its secondary by pa_match, into a 50 ohm load. The pair is biased from a diode replica through rhigh at the balun centre tap (GCT). Both centre taps carry a common-mode damper, a cap_cmim in series with an rppd resistor, sized with the common-mode root solver. The output transformer has a 2.8 nH drain winding and a 1.2 nH load winding, tuned by 0.25 pF across the drains and 2.25 pF at RFOUT. PD high clamps the gates and cuts every bias current, and PD low starts a fast-charge phase of 11 to 21 ns, depending on the corner, that brings the bias up.

The design target is at least 8 dBm output P1dB from 1.08 to 1.32 V over -40 to 105 C, with no common-mode oscillation. Common-mode stability is judged by a root solver on the common-mode half-circuit (divotpa/halfcircuit.py), after "Common-Mode Stability Analysis of a Transformer-Based Push-Pull Power Amplifier", Sections III and IV. Its device elements and centre-tap networks come from ngspice at each corner.

```
 RFIN ──┐  balun_in             pa_core                         xfmr_out         ┌── RFOUT
 50 ohm │  P1:S, CT  ── GP ──── pa_pair ──── DP ───  CT, P:S ──┤ pa_match ┘   50 ohm
        │            ── GN ──── (M1, M2)──── DN ───             (cap_cmim)
        └─ VSS       CT                                CT = DCT ── VDD pin (package L)
                     │ lbias (0 to 2 nH)                │
                     GCT ── pa_bias (replica, rhigh,    pa_decap (cap_cmim + rppd)
                     │       GCT damper)
                     pa_clamp (PD buffer, gate clamp, fast-charge)  ── PD, IBIAS
```

## Results

Every figure below is from the whole sign-off run (`signoff run signoff/divotpa.toml`) of 2026-12-22 on this revision, on the schematic netlists. Nothing is drawn or extracted yet, so no row is signed off. A corner name is process, supply and temperature: tt is 1.2 V and 27 C, ss_hot 1.08 V and 105 C, ss_cold 1.08 V and -40 C, ff_hot 1.32 V and 105 C, ff_cold 1.32 V and -40 C.

| Row | Limit | Worst figure | Corner | From | Status |
|---|---|---|---|---|---|
| gain | at least 10 dB | 10.10 dB | ss_hot | schematic | met on the schematic, under 0.1 dB of margin |
| p1db | at least 8 dBm | 8.06 dBm | ss_hot | schematic | met on the schematic, under 0.1 dB of margin |
| pae | at least 18% | 20.24% | ff_hot | schematic | met on the schematic |
| damping | at least 0.1 | 0.102 | ss_hot | schematic | met on the schematic |
| wake | at most 150 ns | 55.9 ns | ss_hot | schematic | met on the schematic |
| pd_current | at most 10 uA | 1.28 nA | ff_hot | schematic | met on the schematic |
| quiescent | at most 20 mW | 14.31 mW | tt, worst of 10 mismatch samples | schematic | met on the schematic |
| cm_supply_step | at most 30 ns | 2 ns | every corner | schematic | met on the schematic |
| cm_pd_step | at most 30 ns | 26 ns | tt | schematic | met on the schematic |
| function_tt | at least 10 dB | 11.04 dB | tt, worst of 6 mismatch samples | schematic | met |
| function | at least 10 dB | 9.79 dB | ss_hot | schematic | pending |
| model_p1db | at most 1 dB | none | none | model | pending, the model is not built |
| psat (stretch) | at least 12 dBm | 11.93 dBm | ss_hot | schematic | pending |
| damping_2cw (stretch) | at least 0.1 | 0.120 | ss_hot | schematic | met on the schematic |

At tt the small-signal gain is 11.40 dB with an input return loss of 4.5 dB, P1dB is 11.84 dBm, PAE at 8 dBm output 23.3% and the supply current 10.9 mA.

![Power sweep at the five corners](doc/sweep.png)

The plot is made by `make plots` (doc/plots.py) from the same run. The dotted lines mark the rated input of 4 dBm and the 8 dBm output of the PAE row. At ss_hot the gain falls gradually from low drive, which sets P1dB there, while ff_cold expands before it compresses.

The project adds rows of its own to the sign-off configuration.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| vds_peak, up to the rated 4 dBm input | at most 3.3 V | 3.17 V | ff_cold | met on the schematic |
| vgd_peak, up to the rated 4 dBm input | at most 3.3 V | 3.02 V | ff_cold | met on the schematic |
| cm_residue, every sweep level after the first | at most 2 mV | 1.89 mV | ff_cold | met on the schematic |
| ibias_headroom | at least 0.2 V | 0.202 V | ss_cold | met on the schematic |
| fast_charge_end | at most 25 ns | 20.7 ns | ss_cold | met on the schematic |
| fast_charge_end_short_pd | at most 25 ns | 20.7 ns | ss_cold | met on the schematic |

Every figure that is not met, and every part not built yet, is listed in signoff/pending, which the sign-off prints. The design review table is in doc/design_review.rst and the design failures with their fixes are in doc/failures.rst.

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

The transformers are lumped models with Q of 10 at 2.45 GHz, k of 0.75, 300 fF between the winding centres and 30 fF at each winding end. pa_core joins the four drawn leaves with estimated wire capacitances.

## Benches

The benches in benches/ share one fixture (benches/fixture.spice): 1 nH and 0.1 ohm of package on VDD, 50 ohm source and load, PD through 100 ohm with 100 ps edges, IBIAS of 50 uA from a PMOS mirror and 2 nH of bias line. The figures are computed from the transient records by divotpa/benchpost.py, with the measurements in divotpa/measure.py.

| Bench | Prints | CI time at tt |
|---|---|---|
| gain | small-signal gain and S11 at 2.45 GHz | 1.1 s |
| sweep | P1dB, PAE at 8 dBm, Psat, device peaks, common-mode residue under drive (14 levels of 12 ns, -25 to +7 dBm) | 40.3 s |
| wake | wake time and settled transient gain (6 mismatch samples at tt) | 28.9 s |
| idle | power-down current, quiescent power, bias headroom (10 mismatch samples) | 7.9 s |
| cmstep | common-mode settling after PD release and a 5% supply step | 5.4 s |
| clamp | pa_clamp alone, fast-charge timing | 10.5 s |
| cmstab | common-mode damping from the root solver | 2.6 s |

The times are wall-clock times of `signoff sim` at tt, one bench after the other, on an 8-core machine (the sweep's after its levels were lengthened, the others before the final retune, which does not change their decks). The whole sign-off took 102 s there. A timepoint of the whole circuit costs 0.79 ms: the sweep's ngspice run took 34.3 s for 43,353 timepoints at tt.

## Common-mode stability

cmstab runs one ngspice deck at the corner, through the kit's corner models and the sign-off's netlist. It measures the pair as a common-mode two-port at its operating point (gates tied, drains tied, Y halved), and the admittance of each centre-tap network from 0.3 to 30 GHz, to which it fits a parallel R and C and a series R and C. Every element shared at a centre tap carries both halves' currents, so it enters the half-circuit at twice its impedance (half its capacitance). The solver finds the zeros of the loop determinant of equations 1 to 4 of the cited analysis, polishes them on the determinant evaluated from the element values, and checks them against the generalized eigenvalues of the nodal matrices. It sweeps the bias line from 0 to 2 nH and prints the least damping ratio (zeta_min), the same with twice the balun's inter-winding capacitance (zeta_min_2cw), and the frequency of the least-damped root (zeta_freq_ghz). Roots are judged below 200 GHz.

At every corner the least-damped root is the gate loop near 11 GHz at 2 nH of bias line, or a mode near 54 GHz at 0 nH at the slow corners. Without the GCT damper the gate loop falls to a damping ratio of 0.016 to 0.019 over the five corners (doc/design_review.rst, R1).

## Tests

`python3 -m pytest -q tests` runs the measurement tests and the solver tests. The solver tests reproduce the published Section III roots (40.94 GHz damped, 23.45 GHz unstable) and the Section IV-B root (30.72 GHz), compare a bare half-circuit's ringing in ngspice with the solver, show that the half-circuit with its doubled shared elements responds exactly as the full two-sided netlist does, and check that a capacitor across the drains leaves the common-mode two-port unchanged. tests/faults holds the planted faults that the sign-off applies to a copy of the project.
