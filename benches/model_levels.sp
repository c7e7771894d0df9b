divotpa model: drive levels
.include @header@
.include @circuit@
.include @fixture@

* drive levels, EMF peak in volts
@levels@
BRF rfsrc 0 v = v(amp)*sin(2*pi*2.45e9*time)

VSUP vsup 0 {vdd}
VPD pdsrc 0 0

.control
save v(amp) v(rfout)
tran 4p @stop@ 0 4p
set wr_singlescale
set wr_vecnames
wrdata @record@ v(amp) v(rfout)
.endc
.end
