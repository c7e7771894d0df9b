* pa_match
.subckt pa_match RFOUT VSS

* output secondary shunt tuning
XC1 RFOUT VSS cap_cmim w=24u l=25u ; 0.9 pF
XC2 RFOUT VSS cap_cmim w=24u l=25u ; two units, 1.8 pF, lifts the output winding efficiency from 0.68 to 0.77
.ends pa_match
