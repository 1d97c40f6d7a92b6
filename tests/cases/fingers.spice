* block, extracted by Magic
.subckt block vdd vss in out
X0 out in vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 vss in out vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=1u pre_layout=0
X2 out in vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 out vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=0.9n ps=3m w=2u l=1u pre_layout=0
X5 vss vss vss vss npn13g2 nx=1
X6 out in vss vss npn13g2 nx=1
Cw0 out vss 1.5e-15
Cw1 in out 5e-16
Cw2 in out 2e-15
.ends block
