.subckt mixer_core vcc vdd vss rf lop_q lon_q vcb vqb iinj ifp ifn

* DC BLOCK
xcdc x_in rf cap_cmim w=52u l=52u     $ 4 pF, -j7 ohm at 5.8 GHz; top plate x_in, bottom plate on the pin

* COMMON-BASE BRANCH
* 0.6 mA a branch at 27 C. Each branch totals 100 ohm: R1 = 100 - 1/gm (43) - r_E (7) - r_B/beta (3),
* trimmed on the s11 bench. Q5, Q6 and Q7 are four Nx=1 units each, every unit with its own emitter
* resistor: the kit draws one area factor per instance, so four draws average the mirror's error, and
* units on separate emitters stay separate instances after extraction.
xr1a q5ea x_in vss rsil w=0.5u l=12.6u $ R1 quarter, about 190 ohm
xr1b q5eb x_in vss rsil w=0.5u l=12.6u
xr1c q5ec x_in vss rsil w=0.5u l=12.6u
xr1d q5ed x_in vss rsil w=0.5u l=12.6u
xq5a a q5b q5ea vss npn13G2 Nx=1 $ four units keep r_E near 7 ohm
xq5b a q5b q5eb vss npn13G2 Nx=1
xq5c a q5b q5ec vss npn13G2 Nx=1
xq5d a q5b q5ed vss npn13G2 Nx=1
xrb vcb q5b vss rppd w=1u l=4u        $ about 1 kohm feed, isolates the bypass from the bias
xcb q5b vss cap_cmim w=37u l=37u      $ 2 pF RF ground on the base

* DIODE BRANCH AND MIRROR
xr2 x_in q6c vss rsil w=2u l=3.55u    $ R2 = R1 - Re, about 17 ohm
xq6a q6c q6c q6ea vss npn13G2 Nx=1    $ same density as Q5 and Q7
xq6b q6c q6c q6eb vss npn13G2 Nx=1
xq6c q6c q6c q6ec vss npn13G2 Nx=1
xq6d q6c q6c q6ed vss npn13G2 Nx=1
xre6a q6ea vss vss rsil w=0.5u l=7.5u $ Re quarter, about 120 ohm, degenerates the mirror's noise
xre6b q6eb vss vss rsil w=0.5u l=7.5u
xre6c q6ec vss vss rsil w=0.5u l=7.5u
xre6d q6ed vss vss rsil w=0.5u l=7.5u
xq7a b q6c q7ea vss npn13G2 Nx=1      $ common emitter, mirrors Q6 1:1
xq7b b q6c q7eb vss npn13G2 Nx=1
xq7c b q6c q7ec vss npn13G2 Nx=1
xq7d b q6c q7ed vss npn13G2 Nx=1
xre7a q7ea vss vss rsil w=0.5u l=7.5u $ matched to Re of Q6
xre7b q7eb vss vss rsil w=0.5u l=7.5u
xre7c q7ec vss vss rsil w=0.5u l=7.5u
xre7d q7ed vss vss rsil w=0.5u l=7.5u

* SWITCHING QUAD
xq1 ifp lop_q a vss npn13G2 Nx=2      $ Nx=2 takes about 0.56 mA a side at 27 C, well below ikf
xq2 ifn lon_q a vss npn13G2 Nx=2
xq3 ifn lop_q b vss npn13G2 Nx=2
xq4 ifp lon_q b vss npn13G2 Nx=2

* LOADS
xrlp vcc ifp vss rppd w=2u l=7.5u     $ R_L about 1 kohm, sets the core gain
xrln vcc ifn vss rppd w=2u l=7.5u

* BASE BIAS
xrbp vqb lop_q vss rppd w=0.5u l=4u   $ about 2 kohm, keeps the LO drive off vqb
xrbn vqb lon_q vss rppd w=0.5u l=4u
xcqb vqb vss cap_cmim w=26u l=26u     $ 1 pF, LO ground at the bias end

* CURRENT INJECTION
* 12.5 uA from the bias sets the diode; three copies a side give 38 uA, 6% of the branch.
xmpd iinj iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa1 a iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa2 a iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa3 a iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb1 b iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb2 b iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3 b iinj vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends mixer_core
