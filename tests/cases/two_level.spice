.subckt top vdd vss in
xa vdd in vss pair
.ends top
.subckt pair c b vss
xq1 c b e vss npn13G2 Nx=1    $ reference
xq2 e e vss vss npn13G2 Nx=1  $ diode
.ends pair
