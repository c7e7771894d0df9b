divotpa idle and power-down currents
.include benches/fixture.spice

VRF rfsrc 0 0
VSUP vsup 0 {vdd}

* PD released at 60 ns with a 100 ps edge
VPD pdsrc 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

* Run 900 ns past release, because the supply current starts some 80% short
* of its final value and settles with about 90 ns at ss_cold
.control
save v(pd) v(vsup) v(vdd) v(ibias) i(vidd) i(vib)
tran 50p 960n 0 50p
set wr_singlescale
set wr_vecnames
wrdata idle.dat v(pd) v(vsup) v(vdd) v(ibias) i(vidd) i(vib)
.endc
.end
