# Figures typed in from "Common-Mode Stability Analysis of a Transformer-Based
# Push-Pull Power Amplifier" (the cited analysis), Sections III and IV-B.
# Units: H, ohm, F, S. Frequencies in GHz as printed.

[device]            # NMOS 90 x 0.18 um, Section III
cgs = 99.7e-15
cgd = 29.4e-15
cds = 52.9e-15
gm = 38.7e-3
ro = 549.0          # Section III first leaves ro out, then adds it

[section_3]         # Lg = Ld = 250 pH, Q 10 at 10 GHz: rg = rd = 1.57 ohm
lg = 250e-12
ld = 250e-12
q = 10
q_hz = 10e9
printed_damped_ghz = 40.93
printed_unstable_ghz = 23.46
printed_unstable_with_ro_ghz = 23.49
# The determinant derived from equations 1 to 4 gives 40.94 and 23.45 GHz

[section_4b]        # Lg 300 pH, Ld 200 pH, Q 15 at 20 GHz, Cg 150 fF, ro included
lg = 300e-12
ld = 200e-12
q = 15
q_hz = 20e9
cg = 150e-15
printed_unstable_ghz = 30.72
printed_damped_ghz = 44.3
