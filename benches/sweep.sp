divotpa transient power sweep
.include benches/fixture.spice

* 14 levels of available input power, 8 ns each, -25 to +7 dBm
* EMF peak for P dBm available from 50 ohm is 2*sqrt(0.1*10^(P/10)) V.
VAMP amp 0 pwl(0 0.03557 8.0n 0.03557 8.5n 0.06325 16.0n 0.06325 16.5n 0.11247 24.0n 0.11247
+ 24.5n 0.20000 32.0n 0.20000 32.5n 0.28251 40.0n 0.28251 40.5n 0.35566 48.0n 0.35566
+ 48.5n 0.44774 56.0n 0.44774 56.5n 0.56368 64.0n 0.56368 64.5n 0.63246 72.0n 0.63246
+ 72.5n 0.70963 80.0n 0.70963 80.5n 0.89337 88.0n 0.89337 88.5n 1.12468 96.0n 1.12468
+ 96.5n 1.26191 104.0n 1.26191 104.5n 1.41589 112.0n 1.41589)
BRF rfsrc 0 v = v(amp)*sin(2*pi*2.45e9*time)

VSUP vsup 0 {vdd}
VPD pdsrc 0 0

.control
save v(amp) v(rfout) v(vsup) i(vidd) i(vib) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
tran 4p 112n 0 4p
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(amp) v(rfout) v(vsup) i(vidd) i(vib) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
.endc
.end
