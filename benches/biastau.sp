divotpa gate-bias time constant
.include benches/fixture.spice

* No RF through the wake-up, then -25 dBm and a step to the rated 3 dBm
* available. The step comes some 4.5 time constants of the slowest corner
* after release, so the wake-up's remainder is small against the recovery.
* EMF peak for P dBm available from 50 ohm is 2*sqrt(0.1*10^(P/10)) V.
VAMP amp 0 pwl(0 0 390n 0 390.5n 0.03557 400n 0.03557 400.5n 0.89337)
BRF rfsrc 0 v = v(amp)*sin(2*pi*2.45e9*time)
VSUP vsup 0 {vdd}

* PD released at 10 ns with a 100 ps edge
VPD pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* Limit the step to 50 ps, so every carrier period holds eight samples
.control
save v(amp) v(pd) v(xdut.gct)
tran 50p 560n 0 50p
set wr_singlescale
set wr_vecnames
wrdata biastau.dat v(amp) v(pd) v(xdut.gct)
.endc
.end
