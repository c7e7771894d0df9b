* balun_in
* Each winding is two halves, each half coupled to both halves of the other
* winding with kx = k/2, so the whole windings couple with k. The halves of one
* winding are left uncoupled, which makes a half-winding's common-mode
* inductance exactly half the winding's.
.subckt balun_in P1 P2 SP SN CT
* 0.70 and 2.85 nH: S11 of -15.0 dB or less at every corner on the extracted core
* with the widened pair straps, where a larger secondary gives more P1dB at ss_hot
* and less match at ff_cold.
.param lpri=0.7n lsec=2.85n k=0.75 q=10 f0=2.45g cw=300f cend=30f

* primary, P1 to P2, centre PM
LPA P1 PA1 {lpri/2}
RPA PA1 PM {2*3.14159265*f0*lpri/2/q}
LPB PM PB1 {lpri/2}
RPB PB1 P2 {2*3.14159265*f0*lpri/2/q}

* secondary, SP to SN, centre tap CT
LSA SP SA1 {lsec/2}
RSA SA1 CT {2*3.14159265*f0*lsec/2/q}
LSB CT SB1 {lsec/2}
RSB SB1 SN {2*3.14159265*f0*lsec/2/q}

* coupling
KAA LPA LSA {k/2}
KAB LPA LSB {k/2}
KBA LPB LSA {k/2}
KBB LPB LSB {k/2}

* inter-winding and end capacitance
CW PM CT {cw}
CP1 P1 0 {cend}
CP2 P2 0 {cend}
CSP SP 0 {cend}
CSN SN 0 {cend}
.ends balun_in
