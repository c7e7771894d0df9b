divotpa transient power sweep
.include benches/fixture.spice

* 14 levels of available input power, 12 ns each, -25 to +7 dBm
* The last 4 ns of each level are measured, after the envelope has settled.
* EMF peak for P dBm available from 50 ohm is 2*sqrt(0.1*10^(P/10)) V.
VAMP amp 0 pwl(0 0.03557 12n 0.03557 12.5n 0.06325 24n 0.06325 24.5n 0.11247 36n 0.11247
+ 36.5n 0.20000 48n 0.20000 48.5n 0.28251 60n 0.28251 60.5n 0.35566 72n 0.35566 72.5n 0.44774
+ 84n 0.44774 84.5n 0.56368 96n 0.56368 96.5n 0.63246 108n 0.63246 108.5n 0.70963 120n 0.70963
+ 120.5n 0.89337 132n 0.89337 132.5n 1.00237 144n 1.00237 144.5n 1.12468 156n 1.12468
+ 156.5n 1.41589 168n 1.41589)
BRF rfsrc 0 v = v(amp)*sin(2*pi*2.45e9*time)

VSUP vsup 0 {vdd}
VPD pdsrc 0 0

.control
save v(amp) v(rfout) v(vsup) i(vidd) i(vib) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
tran 4p 168n 0 4p
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(amp) v(rfout) v(vsup) i(vidd) i(vib) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
.endc
.end
