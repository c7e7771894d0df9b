* pa_match
.subckt pa_match RFOUT VSS

* output secondary shunt tuning
XC1 RFOUT VSS cap_cmim w=25u l=25u ; 0.94 pF
XC2 RFOUT VSS cap_cmim w=25u l=25u ; two units, 1.88 pF, set about 115 ohm drain to drain with the 1.2 nH load winding

* snubber for the transformer's upper resonance
* The drain difference rings near 6.6 GHz, the output transformer's leakage
* with the drain tuning, and inductive loads of VSWR 2 took its damping to
* 0.096 at ff_cold. At 2.45 GHz it adds 0.02 to 0.06 dB to the output loss.
XSN RFOUT SN cap_cmim w=8.16u l=8.16u ; 0.1 pF
XSR SN VSS VSS rppd w=2u l=0.52u ; about 100 ohm
.ends pa_match
