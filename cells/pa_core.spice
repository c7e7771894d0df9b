* pa_core
.subckt pa_core GP GN GCT DP DN DCT PD IBIAS VDD VSS

* drawn leaves
XPAIR GP GN DP DN VSS pa_pair
XBIAS IBIAS GCT EN FC VDD VSS pa_bias
XCLAMP PD GCT EN FC VDD VSS pa_clamp
XDECAP DCT VSS pa_decap

* estimated wire loads
* Gate and drain buses run the length of a 40-device array, about 150 um of
* wide Metal3 to Metal5 each. The schematic keeps these until the core is drawn.
XWGP GP VSS cparasitic c=25f
XWGN GN VSS cparasitic c=25f
XWDP DP VSS cparasitic c=40f
XWDN DN VSS cparasitic c=40f
XWGCT GCT VSS cparasitic c=15f
XWDCT DCT VSS cparasitic c=20f
.ends pa_core
