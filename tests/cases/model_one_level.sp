divotpa model at one level
* 50 ohm source and load, PD low
VS src 0 dc 0 sin(0 @emf@ 2.45e9)
RS src rfin 50
NPA rfin rfout pd ibias vdd 0 pa
.model pa divotpa gain_db=@gain_db@ psat_dbm=@psat_dbm@ smooth=@smooth@
+ phase_deg=@phase_deg@ idd_on=12m
RL rfout 0 50
VPD pd 0 0
VDD vdd 0 1.2
IB 0 ibias 50u

.control
pre_osdi @osdi@
tran 4p 20n 0 4p
set wr_singlescale
set wr_vecnames
wrdata one_level.dat v(src) v(rfout) i(vdd)
.endc
.end
