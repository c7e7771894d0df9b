* pa_pair
.subckt pa_pair GP GN DP DN VSS

* common-source pair
* 200 unit fingers of 6 um a side, 100 times the replica, about 5 mA at 50 uA IBIAS.
* The model adds a fixed gate resistance to every instance, so each side is
* 40 devices of 5 fingers in parallel rather than one of 200.
XM1 DP GP VSS VSS sg13_hv_nmos w=30u l=0.45u ng=5 m=40 ; L at the thick-oxide minimum for gm, see the datasheet on rating
XM2 DN GN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=5 m=40 ; mirror of XM1

* differential drain tuning
XCD DP DN cap_cmim w=13u l=13u ; 0.25 pF, with the device's 0.29 pF tunes the output winding; more trades gain at ss_hot for P1dB
.ends pa_pair
