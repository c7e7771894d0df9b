divotpa model: small-signal gain and phase
.include @header@
.include @circuit@
.include @fixture@

VSUP vsup 0 {vdd}
VRF rfsrc 0 dc 0 ac 1
VPD pdsrc 0 0

.control
ac lin 1 2.45e9 2.45e9
let gain = db(2*mag(v(rfout)))
let phase = 180/pi*cph(v(rfout))
echo "gain_db = $&gain"
echo "phase_deg = $&phase"
.endc
.end
