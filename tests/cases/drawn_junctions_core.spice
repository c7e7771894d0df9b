* merged core: two active groups, two neutraliser groups, a bias device
.subckt pa_core GP GN DP DN VSS
X0 DP GP VSS VSS sg13_hv_nmos ad=1.32e-12 pd=7.64e-06 as=1.32e-12 ps=7.64e-06 w=6u l=0.45u pre_layout=0 m=225
X1 DP GN DP VSS sg13_hv_nmos ad=2.05e-12 pd=1.95e-05 as=2.05e-12 ps=1.95e-05 w=6u l=0.45u pre_layout=0 m=105
X2 DN GN VSS VSS sg13_hv_nmos ad=1.32e-12 pd=7.64e-06 as=1.32e-12 ps=7.64e-06 w=6u l=0.45u pre_layout=0 m=225
X3 DN GP DN VSS sg13_hv_nmos ad=2.05e-12 pd=1.95e-05 as=2.05e-12 ps=1.95e-05 w=6u l=0.45u pre_layout=0 m=105
X4 VB VB VSS VSS sg13_hv_nmos ad=2.04e-12 pd=1.268e-05 as=2.04e-12 ps=1.268e-05 w=6u l=0.45u pre_layout=0 m=2
C0 DP VSS 12.5f
.ends pa_core
