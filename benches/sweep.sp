divotpa transient power sweep
.include benches/fixture.spice

* 20 levels of available input power, 12 ns each, -25 to +7 dBm, in 0.5 dB
* steps from -2 to +4 dBm where every corner compresses by 1 dB.
* The last 4 ns of each level are measured, after the envelope has settled.
* EMF peak for P dBm available from 50 ohm is 2*sqrt(0.1*10^(P/10)) V.
VAMP amp 0 pwl(0 0.03557 12n 0.03557 12.5n 0.11247 24n 0.11247 24.5n 0.25179 36n 0.25179
+ 36.5n 0.35566 48n 0.35566 48.5n 0.44774 60n 0.44774 60.5n 0.50238 72n 0.50238 72.5n 0.53215
+ 84n 0.53215 84.5n 0.56368 96n 0.56368 96.5n 0.59708 108n 0.59708 108.5n 0.63246 120n 0.63246
+ 120.5n 0.66993 132n 0.66993 132.5n 0.70963 144n 0.70963 144.5n 0.75167 156n 0.75167
+ 156.5n 0.79621 168n 0.79621 168.5n 0.84339 180n 0.84339 180.5n 0.89337 192n 0.89337
+ 192.5n 0.94630 204n 0.94630 204.5n 1.00237 216n 1.00237 216.5n 1.12468 228n 1.12468
+ 228.5n 1.41589 240n 1.41589)
BRF rfsrc 0 v = v(amp)*sin(2*pi*2.45e9*time)

VSUP vsup 0 {vdd}
VPD pdsrc 0 0

.control
save v(amp) v(rfout) v(vsup) i(vidd) i(vib) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
tran 4p 240n 0 4p
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(amp) v(rfout) v(vsup) i(vidd) i(vib) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
.endc
.end
