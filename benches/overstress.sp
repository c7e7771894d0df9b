divotpa device voltages in power-down with RF present
.include benches/fixture.spice

* rated 3 dBm input, PD held high throughout
* EMF peak for 3 dBm available from 50 ohm is 2*sqrt(0.1*10^0.3) V.
VRF rfsrc 0 dc 0 sin(0 0.89337 2.45e9)
VSUP vsup 0 {vdd}
VPD pdsrc 0 {vdd}

.control
save v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
tran 4p 20n 0 4p
set wr_singlescale
set wr_vecnames
wrdata overstress.dat v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
.endc
.end
