* xfmr_out
* Same construction as balun_in, with the centre-tapped winding on the drains
* (PP to PN, tap CT) and the plain winding on the load (S1 to S2, centre SM).
.subckt xfmr_out PP PN CT S1 S2
* 2.8 and 1.2 nH: with the drain tuning and pa_match, 104 to 115 ohm drain to
* drain, set for P1dB at ss_hot.
.param lpri=2.8n lsec=1.2n k=0.75 q=10 f0=2.45g cw=300f cend=30f

* drain winding, PP to PN, centre tap CT
LPA PP PA1 {lpri/2}
RPA PA1 CT {2*3.14159265*f0*lpri/2/q}
LPB CT PB1 {lpri/2}
RPB PB1 PN {2*3.14159265*f0*lpri/2/q}

* load winding, S1 to S2, centre SM
LSA S1 SA1 {lsec/2}
RSA SA1 SM {2*3.14159265*f0*lsec/2/q}
LSB SM SB1 {lsec/2}
RSB SB1 S2 {2*3.14159265*f0*lsec/2/q}

* coupling
KAA LPA LSA {k/2}
KAB LPA LSB {k/2}
KBA LPB LSA {k/2}
KBB LPB LSB {k/2}

* inter-winding and end capacitance
CW CT SM {cw}
CPP PP 0 {cend}
CPN PN 0 {cend}
CS1 S1 0 {cend}
CS2 S2 0 {cend}
.ends xfmr_out
