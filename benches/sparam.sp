divotpa S-parameters and stability factor
.include benches/fixture.spice

* 50 ohm ports replace the fixture's source and load resistors
.param rsrc=1m rload=1g
VP1 rfsrc 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 portnum 2 z0 50
VSUP vsup 0 {vdd}
VPD pdsrc 0 0

.control
set wr_singlescale
set wr_vecnames

* wide sweep for the stability factor
sp dec 200 0.1g 30.2g
wrdata sparam_wide.dat real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)

* the band, 2.40 to 2.4835 GHz, with 2.45 GHz on the grid
sp lin 168 2.4g 2.4835g
wrdata sparam_band.dat real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
.endc
.end
