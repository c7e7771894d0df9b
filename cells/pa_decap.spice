* pa_decap
.subckt pa_decap DCT VSS

* damped drain centre-tap decoupler
XC1 DCT MID cap_cmim w=40u l=40u ; four 2.4 pF units, 9.6 pF, low impedance to the CT's even harmonics
XC2 DCT MID cap_cmim w=40u l=40u ; as XC1
XC3 DCT MID cap_cmim w=40u l=40u ; as XC1
XC4 DCT MID cap_cmim w=40u l=40u ; as XC1
XR1 MID VSS VSS rppd w=30u l=1.6u ; about 16 ohm, in rppd for its flat temperature coefficient: damps the package-L and decoupler loop, and the drain winding with the output inter-winding capacitance near 15 GHz (5 ohm left it at a damping ratio of 0.089)
.ends pa_decap
