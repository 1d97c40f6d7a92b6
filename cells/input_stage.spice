.subckt input_stage rf a b vcb vss

* DC BLOCK
xcdc rf x_in cap_cmim w=52u l=52u     $ 4 pF, -j7 ohm at 5.8 GHz; bottom plate on the pin
xwrf rf vss cparasitic c=60f          $ pad wire and MIM bottom plate
xwin x_in vss cparasitic c=20f

* COMMON-BASE BRANCH
* Each branch totals 100 ohm: R1 = 100 - 1/gm (70) - r_E (7) - r_B/beta (3), trimmed on the s11 bench
xr1 q5e x_in vss rsil w=2u l=5u       $ R1, about 20 ohm
xq5 a q5b q5e vss npn13G2 Nx=4        $ Nx=4 keeps r_E near 7 ohm
xwq5e q5e vss cparasitic c=10f
xrb vcb q5b vss rppd w=1u l=4u        $ about 1 kohm feed, isolates the bypass from the bias
xcb q5b vss cap_cmim w=37u l=37u      $ 2 pF RF ground on the base

* DIODE BRANCH AND MIRROR
xr2 x_in q6c vss rsil w=2u l=2.6u     $ R2 = R1 - Re
xq6 q6c q6c q6e vss npn13G2 Nx=4      $ same density as Q5 and Q7
xre6 q6e vss vss rsil w=2u l=2.2u     $ Re, about 8 ohm, evens out the mirror
xwq6c q6c vss cparasitic c=15f
xq7 b q6c q7e vss npn13G2 Nx=4        $ common emitter, mirrors Q6 1:1
xre7 q7e vss vss rsil w=2u l=2.2u     $ matched to Re of Q6

* WIRE TO THE QUAD
xwa a vss cparasitic c=20f
xwb b vss cparasitic c=20f
.ends input_stage
