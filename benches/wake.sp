divotpa wake-up from power-down
.include benches/fixture.spice

* -10 dBm available at 2.45 GHz, on from the start
VRF rfsrc 0 dc 0 sin(0 0.2 2.45e9)
VSUP vsup 0 {vdd}

* PD released at 20 ns with a 100 ps edge
VPD pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* Run 600 ns past release, some seven gate-bias time constants at ss_cold
.control
save v(rfout) v(pd) v(rfsrc)
tran 8p 620n 0 8p
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(rfout) v(pd) v(rfsrc)
.endc
.end
