divotpa model: idle and power-down currents
.include @header@
.include @circuit@
.include @fixture@

VRF rfsrc 0 0
VSUP vsup 0 {vdd}

* PD released at 60 ns with a 100 ps edge, as the idle bench
VPD pdsrc 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

.control
save v(pd) v(vsup) v(vdd) v(ibias) i(vidd) i(vib)
tran 50p 260n 0 50p
set wr_singlescale
set wr_vecnames
wrdata @record@ v(pd) v(vsup) v(vdd) v(ibias) i(vidd) i(vib)
.endc
.end
