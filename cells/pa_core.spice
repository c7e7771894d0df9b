* pa_core
.subckt pa_core GP GN GCT DP DN DCT PD IBIAS VDD VSS

* drawn leaves
XPAIR GP GN DP DN VSS pa_pair
XBIAS IBIAS GCT EN FC VDD VSS pa_bias
XCLAMP PD GCT EN FC VDD VSS pa_clamp
XDECAP DCT VSS pa_decap

.ends pa_core
