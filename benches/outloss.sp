divotpa output network loss
.include models/xfmr_out.spice
.include cells/pa_match.spice

* output transformer and match into 50 ohm, driven across the drain winding
XOUT pp pn ct rfout 0 xfmr_out
VCT ct 0 0
XMATCH rfout 0 pa_match
RLOAD rfout 0 50
IDRIVE pn pp dc 0 ac 1m

.control
ac lin 1 2.45e9 2.45e9
let vin = v(pp) - v(pn)
let pin = 0.5 * real(vin) * 1m
let pload = 0.5 * mag(v(rfout))^2 / 50
let loss = 10 * log10(pin / pload)
let ydd = 1m / vin
let rdd = 1 / real(ydd)
echo "outnet_loss_db = $&loss"
echo "outnet_rdd_ohm = $&rdd"
.endc
.end
