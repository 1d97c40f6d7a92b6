.subckt quad vcc vdd vss a b lop_q lon_q vqb iinj ifp ifn

* SWITCHING QUAD
xq1 ifp lop_q a vss npn13G2 Nx=2      $ Nx=2 takes 0.33 mA a side well below ikf
xq2 ifn lon_q a vss npn13G2 Nx=2
xq3 ifn lop_q b vss npn13G2 Nx=2
xq4 ifp lon_q b vss npn13G2 Nx=2

* LOADS
xrlp vcc ifp vss rppd w=2u l=7.5u     $ R_L about 1 kohm, sets the core gain
xrln vcc ifn vss rppd w=2u l=7.5u
xwifp ifp vss cparasitic c=30f        $ collector wiring to the IF amplifier
xwifn ifn vss cparasitic c=30f

* BASE BIAS
xrbp vqb lop_q vss rppd w=0.5u l=4u   $ about 2 kohm, keeps the LO drive off vqb
xrbn vqb lon_q vss rppd w=0.5u l=4u
xcqb vqb vss cap_cmim w=26u l=26u     $ 1 pF, LO ground at the bias end
xwlop lop_q vss cparasitic c=15f
xwlon lon_q vss cparasitic c=15f

* CURRENT INJECTION
* 10 uA from the bias sets the diode; three copies a side give 30 uA, 8% of the branch
xmpd iinj iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa1 a iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa2 a iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa3 a iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb1 b iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb2 b iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3 b iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends quad
