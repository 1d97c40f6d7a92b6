.subckt lo_buffer vcc vss lop lon vlob ilo lop_q lon_q

* INPUT TERMINATION
xcip lip lop cap_cmim w=26u l=26u     $ 1 pF DC block, -j28 ohm at 5.7 GHz; bottom plate on the pin
xcin lin lon cap_cmim w=26u l=26u
xrtp lip vlob vss rsil w=1u l=6.4u    $ 50 ohm termination
xrtn lin vlob vss rsil w=1u l=6.4u
xcvl vlob vss cap_cmim w=37u l=37u    $ 2 pF, AC ground for the terminations

* LIMITING PAIR
xqa lon_c lip tail vss npn13G2 Nx=2   $ 0.75 mA each at the crossing
xqb lop_c lin tail vss npn13G2 Nx=2
xrla vcc lon_c vss rppd w=4u l=3u     $ R_lo about 200 ohm, 0.3 V differential at 1.5 mA
xrlb vcc lop_c vss rppd w=4u l=3u

* TAIL
* 20 uA PTAT from the bias, copied 75 times for a 1.5 mA PTAT tail
xmnd ilo ilo vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnt tail ilo vss vss sg13_hv_nmos w=150u l=1u ng=30 as=25.5p ad=25.5p ps=166u pd=166u

* COUPLING TO THE QUAD
xccp lop_q lop_c cap_cmim w=26u l=26u $ 1 pF, large against the quad's base capacitance; bottom plate on the collector
xccn lon_q lon_c cap_cmim w=26u l=26u
.ends lo_buffer
