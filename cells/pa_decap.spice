* pa_decap
.subckt pa_decap DCT VSS

* damped drain centre-tap decoupler
XC1 DCT MID cap_cmim w=40u l=40u ; four 2.4 pF units, 9.6 pF, low impedance to the CT's even harmonics
XC2 DCT MID cap_cmim w=40u l=40u
XC3 DCT MID cap_cmim w=40u l=40u
XC4 DCT MID cap_cmim w=40u l=40u
XR1 MID VSS VSS rsil w=8u l=5u ; about 5 ohm, damps the package-L and decoupler loop
.ends pa_decap
