* three-device core in the form that Magic's extraction takes
.subckt core G1 G2 D1 D2 VDD VSS
X0 D1 G1 VSS VSS sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X1 VSS G1 D1 VSS sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X2 D1 G1 VSS VSS sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X3 D2 G1 D2 VSS sg13_hv_nmos ad=1.14p pd=6.38u as=7.5p ps=48.2u w=6u l=0.45u pre_layout=0
X4 D2 G1 D2 VSS sg13_hv_nmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=0.45u pre_layout=0
X5 D1 G2 VSS VSS sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X6 D2 G2 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 D2 VSS cap_cmim l=17.4u w=17.4u
C0 D1 VSS 12.5f
C1 G1 D1 3.2f
.ends core
