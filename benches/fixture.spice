* divotpa bench fixture
.include cells/divotpa.spice
.include cells/pa_core.spice
.include models/balun_in.spice
.include models/xfmr_out.spice
.param lpkg=1n rpkg=0.1 rsrc=50 rload=50 ibias=50u rpd=100 lbias=2n

* device under test
XDUT rfin rfout pd ibias vdd 0 divotpa lbias={lbias}

* package on the supply pin
LPKG vsup vpk {lpkg}
RPKG vpk vpk2 {rpkg}
VIDD vpk2 vdd 0

* RF source and load
RSRC rfsrc rfin {rsrc}
RLOAD rfout 0 {rload}

* PD drive
RPD pdsrc pd {rpd}

* bias generator, a PMOS mirror on the SoC's own rail
IREF nref 0 {ibias}
XMPREF nref nref vbg vbg sg13_lv_pmos w=20u l=1u
XMPOUT nib nref vbg vbg sg13_lv_pmos w=20u l=1u
VIB nib ibias 0
VBG vbg 0 {vdd}
