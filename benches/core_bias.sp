pa_core bias current of the pair
.include cells/pa_core.spice
.param ibias=50u rpd=100 rwind=2.4

* core alone, both drains and the drain tap on the supply
XDUT gp gn gct dp dn vdd pd ibias vdd 0 pa_core
VSUP vdd 0 {vdd}
VDP vdd dp 0
VDN vdd dn 0

* gate winding halves to the centre tap, at their DC resistance
RGP gct gp {rwind}
RGN gct gn {rwind}

* PD low through the SoC's driver resistance
VPD pdsrc 0 0
RPD pdsrc pd {rpd}

* bias generator, a PMOS mirror on the SoC's own rail
IREF nref 0 {ibias}
XMPREF nref nref vdd vdd sg13_lv_pmos w=20u l=1u
XMPOUT nib nref vdd vdd sg13_lv_pmos w=20u l=1u
VIB nib ibias 0

.control
save i(vdp) i(vdn) i(vib) v(gct)
tran 1n 400n 0 1n
meas tran ia avg i(vdp) from=300n to=400n
meas tran ib avg i(vdn) from=300n to=400n
meas tran iref avg i(vib) from=300n to=400n
meas tran vgct avg v(gct) from=300n to=400n
let pair = 1e3*(ia + ib)/2
let ratio = (ia + ib)/2/iref
let imbalance = 100*abs(ia - ib)/((ia + ib)/2)
* distance from the ratio stated in the datasheet
let error = 100*abs(ratio/126.5 - 1)
let bias = 1e6*iref
echo "pair_ma = $&pair"
echo "pair_ratio = $&ratio"
echo "pair_ratio_error_pct = $&error"
echo "imbalance_pct = $&imbalance"
echo "ibias_ua = $&bias"
echo "gct_v = $&vgct"
.endc
.end
