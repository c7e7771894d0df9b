divotpa small-signal gain
.include benches/fixture.spice

VSUP vsup 0 {vdd}
VRF rfsrc 0 dc 0 ac 1
VPD pdsrc 0 0

.control
op
let idd = 1e3*i(vidd)
echo "supply_ma = $&idd"
ac lin 1 2.45e9 2.45e9
let tgain = db(2*mag(v(rfout)))
let s11 = db(mag(2*v(rfin)-1))
let gain = tgain
let refl = s11
echo "gain_db = $&gain"
echo "s11_db = $&refl"
.endc
.end
