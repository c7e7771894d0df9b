divotpa drain common-mode ripple after PD release and a supply step
.param lbias=2n
.include benches/fixture.spice

VRF rfsrc 0 0

* PD released at 10 ns, supply up 5% at 100 ns, both with 100 ps edges
VPD pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSUP vsup 0 pwl(0 {vdd} 100n {vdd} 100.1n {1.05*vdd})

.control
save v(pd) v(vsup) v(xdut.dp) v(xdut.dn)
tran 20p 160n 0 20p
set wr_singlescale
set wr_vecnames
wrdata cmstep.dat v(pd) v(vsup) v(xdut.dp) v(xdut.dn)
.endc
.end
