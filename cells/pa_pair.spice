* pa_pair
.subckt pa_pair GP GN DP DN VSS

* common-source pair
* 225 unit fingers of 6 um a side, 112.5 times the replica as drawn. With the drains at VDD
* and the replica's drain near VB the pair runs 121 to 132 times IBIAS, 5.75 to 6.6 mA a side.
* The model adds a fixed gate resistance to every instance, so each side is
* 45 devices of 5 fingers in parallel rather than one of 225.
XM1 DP GP VSS VSS sg13_hv_nmos w=30u l=0.45u ng=5 m=45 ; L at the thick-oxide minimum for gm, see the datasheet on rating
XM2 DN GN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=5 m=45 ; mirror of XM1

* cross-coupled neutralisation
* Off devices of the pair's own finger, gate on one side and source and drain
* tied to the other side's drain, so their overlap tracks the pair's Cgd over
* corners and in extraction, where pre_layout=0 shortens both alike. The two
* nodes move in phase, so the channel never inverts.
XN1 DP GN DP VSS sg13_hv_nmos w=30u l=0.45u ng=5 m=21 ; two overlaps a finger, 105 fingers cancel the Cgd of 225
XN2 DN GP DN VSS sg13_hv_nmos w=30u l=0.45u ng=5 m=21 ; mirror of XN1

* drain tuning to VSS
* Each drain has its own capacitor rather than one across the pair, so the
* drains' common-mode second harmonic is shunted too, which lowers the knee
* at the drain and raised P1dB at ss_hot by 0.9 dB.
XCP DP VSS cap_cmim w=17.4u l=17.4u ; 0.46 pF, tunes the 2.8 nH drain winding with the device
XCN DN VSS cap_cmim w=17.4u l=17.4u ; mirror of XCP
.ends pa_pair
