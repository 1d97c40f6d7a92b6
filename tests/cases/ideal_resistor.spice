.subckt bad a b vss
r1 a b 1k
xr2 a b vss rppd w=1u l=4u    $ about 1 kohm
.ends bad
