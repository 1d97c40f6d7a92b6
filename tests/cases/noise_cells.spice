* noise contributors case: the cells, with the input device drawn as two parts
.subckt amp in out vss
Xm1 out in vss vss sg13_hv_nmos w=2u
+ l=1u
Xm1b vss in out vss sg13_hv_nmos w=2u l=1u $ second part, drain and source swapped
xr1 in out vss rppd w=1u l=4u
.ends amp
.subckt core c b vss
xq7 c b vss vss npn13G2 Nx=1
.ends core
