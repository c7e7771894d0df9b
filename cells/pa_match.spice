* pa_match
.subckt pa_match RFOUT VSS

* output secondary shunt tuning
XC1 RFOUT VSS cap_cmim w=27.4u l=27.4u ; 1.13 pF
XC2 RFOUT VSS cap_cmim w=27.4u l=27.4u ; two units, 2.25 pF, tune the 1.2 nH load winding
.ends pa_match
