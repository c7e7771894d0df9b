pa_core gate resistance of the pair
.include cells/pa_core.spice
.param ibias=50u rpd=100

* core biased as in the amplifier, drains and the drain tap on the supply
XDUT gp gn gct dp dn vdd pd ibias vdd 0 pa_core
VSUP vdd 0 {vdd}
VDP vdd dp 0
VDN vdd dn 0
VPD pd 0 0
IB vdd ibias {ibias}

* gates driven in antiphase from the centre tap's own bias, so no current returns through GCT
VGP gp gct dc 0 ac 1
VGN gn gct dc 0 ac -1

.control
op
ac lin 1 1e9 1e9
let gate_ohm = real(1/(-i(vgp)))
echo "gate_ohm = $&gate_ohm"
.endc
.end
