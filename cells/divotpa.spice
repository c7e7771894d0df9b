* divotpa
.subckt divotpa RFIN RFOUT PD IBIAS VDD VSS lbias=2n

* input balun
XBALUN RFIN VSS GP GN CT balun_in

* bias line from the balun centre tap
* Stands for the routing between the balun and the core, swept from 0 to 2 nH
* by the stability bench, so it is an ideal inductor.
LBIAS CT GCT {lbias}

* core, drain centre tap on the supply pin
XCORE GP GN GCT DP DN VDD PD IBIAS VDD VSS pa_core

* output transformer and match
XOUT DP DN VDD RFOUT VSS xfmr_out
XMATCH RFOUT VSS pa_match
.ends divotpa
