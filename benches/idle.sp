divotpa idle and power-down currents
.include benches/fixture.spice

VRF rfsrc 0 0
VSUP vsup 0 {vdd}

* PD released at 60 ns with a 100 ps edge
VPD pdsrc 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

* Run 600 ns past release, some seven gate-bias time constants at ss_cold
.control
save v(pd) v(vsup) v(vdd) v(ibias) i(vidd) i(vib)
tran 50p 660n 0 50p
set wr_singlescale
set wr_vecnames
wrdata idle.dat v(pd) v(vsup) v(vdd) v(ibias) i(vidd) i(vib)
.endc
.end
