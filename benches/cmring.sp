divotpa common-mode kick at the gate centre tap
.param lbias=2n
.include benches/fixture.spice

* PD low and no RF, from the operating point
* The run starts from the operating point because a simulated wake has not
* settled by 85 ns at ss_cold (GCT still about 20 mV low). The post checks
* that GCT holds still before the kick.
VRF rfsrc 0 0
VSUP vsup 0 {vdd}
VPD pdsrc 0 0

* drive 1 mA into GCT for 20 ps at 1 ns
VKICK kick 0 pulse(0 1 1n 5p 5p 15p)
GKICK 0 xdut.gct kick 0 1m

.control
save v(kick) v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn) v(xdut.gct)
tran 1p 11n 0 1p
set wr_singlescale
set wr_vecnames
wrdata cmring.dat v(kick) v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn) v(xdut.gct)
.endc
.end
