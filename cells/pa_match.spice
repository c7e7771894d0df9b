* pa_match
.subckt pa_match RFOUT VSS

* output secondary shunt tuning
XC1 RFOUT VSS cap_cmim w=25u l=25u ; 0.94 pF
XC2 RFOUT VSS cap_cmim w=25u l=25u ; two units, 1.88 pF, set about 115 ohm drain to drain with the 1.2 nH load winding
.ends pa_match
