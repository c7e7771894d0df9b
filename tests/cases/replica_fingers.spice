* replica and pair fingers, Magic's style, for tests/test_replica_junction.py
.subckt pa_core GP GN GCT DP DN DCT PD IBIAS VDD VSS
X1 DP GP VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X2 VSS GP DP VSS sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X3 DP GP VSS VSS sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X4 DN GN VSS VSS sg13_hv_nmos ad=1.14p pd=6.38u
+ as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X5 DP GN DP VSS sg13_hv_nmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=0.45u pre_layout=0
X6 IBIAS xbias_vb VSS VSS sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X7 VSS xbias_vb IBIAS VSS sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X8 VSS VSS VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=0.45u pre_layout=0
C1 DP VSS 1f
.ends
