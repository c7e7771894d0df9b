divotpa differential kick at the drains into a VSWR 2 load
.include benches/fixture.spice

* load RFOUT with VSWR 2 in place of the fixture's 50 ohm
* The reflection phase in degrees comes from the run (--at phase=...). The
* load is a resistor in series with an inductor for a positive reactance or a
* capacitor for a negative one. The element left over is held at 1 fH or
* 1 uF, a short from well below the band up to 30 GHz.
.param rload=1g
.param gamma=0.333333333 fload=2.45e9 degree=0.0174532925 twopi=6.28318531
.param gre={gamma*cos(phase*degree)} gim={gamma*sin(phase*degree)}
.param den={(1-gre)*(1-gre)+gim*gim}
.param rvswr={50*(1-gre*gre-gim*gim)/den}
.param xvswr={100*gim/den}
.param lvswr={xvswr > 1m ? xvswr/(twopi*fload) : 1f}
.param cvswr={xvswr < -1m ? -1/(twopi*fload*xvswr) : 1u}
RVSWR rfout nvswr1 {rvswr}
LVSWR nvswr1 nvswr2 {lvswr}
CVSWR nvswr2 0 {cvswr}

* PD low and no RF, from the operating point
VRF rfsrc 0 0
VSUP vsup 0 {vdd}
VPD pdsrc 0 0

* drive 2 mA from DP to DN for 50 ps at 1 ns
VKICK kick 0 pulse(0 1 1n 10p 10p 40p)
GKICK xdut.dp xdut.dn kick 0 2m

.control
* print the load as realised at 2.45 GHz
let omega = 6.28318531 * 2.45e9
let load_r = @rvswr[resistance]
let load_x = omega * @lvswr[inductance] - 1 / (omega * @cvswr[capacitance])
echo "load_r_ohm = $&load_r"
echo "load_x_ohm = $&load_x"
save v(kick) v(xdut.dp) v(xdut.dn) v(xdut.gct)
tran 4p 33n 0 4p
set wr_singlescale
set wr_vecnames
wrdata dmkick.dat v(kick) v(xdut.dp) v(xdut.dn) v(xdut.gct)
.endc
.end
