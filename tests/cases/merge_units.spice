* three units of one sink, one drawn turned round, a dummy, and neighbours that must stay apart
.subckt sink out gate src bulk vdd
X0 out gate src bulk sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
X1 src gate out bulk sg13_hv_nmos ad=0.204p pd=2.56u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
X2 out gate src bulk sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
X3 bulk bulk bulk bulk sg13_hv_nmos ad=0.102p pd=1.28u as=0.97586n ps=2.78734m w=0.3u l=3u pre_layout=0
X4 out vdd src bulk sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
X5 out gate src bulk sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=3u pre_layout=0
X6 out gate vdd vdd sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X7 out vdd bulk rhigh l=20u w=0.5u b=0
C0 out src 1.5e-15
.ends sink
