.subckt wrapper a b vss vdd
xin a b vss mixer_core m=2
* LOAD
xm1 a b vss vss sg13_hv_nmos w=2u l=1u ad=1p ps=4u pd=4u
xr1 a b vss rppd w=1u l=4u

xr2 a b vss rppd w=1u l=4u
.ends wrapper
