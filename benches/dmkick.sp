divotpa differential kick at the drains
.include benches/fixture.spice

* PD low and no RF, from the operating point
* The run starts from the operating point because a simulated wake has not
* settled by 85 ns at ss_cold (GCT still about 20 mV low). The post checks
* that GCT holds still before the kick.
VRF rfsrc 0 0
VSUP vsup 0 {vdd}
VPD pdsrc 0 0

* drive 2 mA from DP to DN for 50 ps at 1 ns
VKICK kick 0 pulse(0 1 1n 10p 10p 40p)
GKICK xdut.dp xdut.dn kick 0 2m

.control
save v(kick) v(xdut.dp) v(xdut.dn) v(xdut.gct)
tran 4p 33n 0 4p
set wr_singlescale
set wr_vecnames
wrdata dmkick.dat v(kick) v(xdut.dp) v(xdut.dn) v(xdut.gct)
.endc
.end
