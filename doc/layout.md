# mixer_core layout

mixer_core is drawn by layout/mixer_core.tcl, a Magic script on the IHP SG13G2 PDK. `make layout` writes
build/gds/mixer_core.gds, and `make png` redraws doc/mixer_core_layout.png from it. The resistors, MIMs and
PMOS come from the kit's Magic generators. Every npn13G2 is the kit's Nx=1 cell from sg13g2_pr.gds, read
after `gds readonly true` and placed as separate units, which the sign-off merges back into the schematic's
Nx. Magic writes rppd without EXTBlock (111/0), so the script writes a small GDS library holding those
EXTBlock shapes and places one over each rppd.

![mixer_core layout](mixer_core_layout.png)

## Floorplan and matching

The DC-block MIM sits at the left edge with its Metal5 bottom plate on rf. Its TopMetal1 top plate (x_in)
leaves to the right, straight into R1 and R2. The input row, the quad and the injection row share one
vertical centre line, so A and B run as mirror images from the quad down to Q5, Q7 and the injection PMOS.

- Quad: Q1 Q3 over Q4 Q2, two units each, with a dummy HBT at both ends of each row. Each switching pair has
  its centroid on the centre line. A (Q1 to Q2) and B (Q3 to Q4) cross there, A on Metal3 with a Metal4 jog
  and B the same, mirrored. Each row's base line is fed at its centre, so lop_q and lon_q reach all four
  bases with equal length.
- Input row: a dummy, Q5 x4, Q6 x4, Q7 x4 and a dummy, all in one orientation. Re6 and Re7 sit side by side
  between two dummies.
- R1 and R2 are each two w=1 um halves in parallel (12.4 and 3.55 um long), placed R1 R2 R2 R1 between dummies. The loads are drawn
  the same way, RLp RLn RLn RLp between dummies, above the quad. Rbp and Rbn sit side by side between dummies
  next to the 1 pF bypass.
- Injection: the seven PMOS in one row, ordered A B B diode A A B, with a dummy PMOS at each end. A and B each
  have their centroid on the diode.
- The 2 pF bypass of Q5's base sits below Q5, with Rb between them.
- Substrate ties ring the input row and the quad, and an n-well tie ring around the PMOS row is on vdd.
- Every dummy is shorted to vss (HBTs and resistors) or vdd (PMOS), so the sign-off drops it.

The RF path (rf, x_in, R1, R2, q5e, q6c and q6e) stays at the left and below the quad. No LO line crosses
it. lop_q and lon_q leave the quad to the right, towards the base-bias pair.

## Ports

| port | layer | where |
|---|---|---|
| vcc | Metal2 | strap on the load tops |
| vdd | Metal4 | bus below the injection row |
| vss | Metal1 | input row substrate ring |
| rf | Metal5 | DC-block bottom plate, left edge |
| lop_q | Metal4 | top row base feed, towards Rbp |
| lon_q | Metal4 | bottom row base feed, towards Rbn |
| vcb | Metal2 | lower end of Rb |
| vqb | TopMetal1 | 1 pF top plate |
| iinj | Metal4 | gate bus below the injection row |
| ifp, ifn | Metal4 | collector buses under the loads |

## Sign-off

`signoff run signoff/mixer_core.toml --out build/layout-signoff -j 2` gives DRC clean (the kit's KLayout
deck), LVS matched and capacitance extracted. The planted fault, crossed collector straps in the quad
(tests/faults/quad_collectors_crossed.patch), is caught by LVS.

S11 on the extracted core, from the s11 bench of `make signoff` (the whole chain, other blocks as schematics):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | -15.23 dB | -15.56 dB | -14.73 dB |
| slow_cold | -15.37 dB | -14.84 dB | -13.31 dB |
| fast_hot | -14.01 dB | -15.11 dB | -15.61 dB |

Each figure holds at both 3.0 and 3.6 V within 0.01 dB. The limit is -10 dB. The run's verdict is not a
pass, because the s11 bench also holds bias, rail, lo_buffer and if_amp, which have no layout, and a row of
kind analog must run on extracted netlists only.

## Wire capacitance

Extraction replaces the estimated wire loads that the schematic held inside the core. The route loads
outside the core (35 fF on rf, 30 fF on each IF route, 15 fF on each LO route) stay in comet_mixer.spice.

| net | estimate replaced | extracted, total | extracted, to vss |
|---|---|---|---|
| rf | 25 fF (MIM bottom plate) | 30.6 fF | 26.2 fF |
| x_in | 20 fF | 14.3 fF | 9.0 fF |
| q5e | 10 fF | 8.9 fF | 6.2 fF |
| q6c | 15 fF | 14.1 fF | 9.8 fF |
| a | 20 fF | 19.6 fF | 7.4 fF |
| b | 20 fF | 19.8 fF | 7.8 fF |
| ifp | none in the core | 7.0 fF | 3.7 fF |
| ifn | none in the core | 7.1 fF | 3.4 fF |
| lop_q | none in the core | 6.6 fF | 4.6 fF |
| lon_q | none in the core | 7.1 fF | 5.8 fF |

We read these from build/extracted/mixer_core.spice, written by
`signoff extract signoff/mixer_core.toml mixer_core`. The total of a net is the sum of every Cw capacitor that
has the net at one end. The column "to vss" holds those whose other end is vss, and the rest couples to other
nets of the core. Note that 3.9 fF of a and b is the coupling between them, and 4.4 fF of rf is its coupling
to x_in, where the top-plate strap leaves the MIM. The device capacitances inside the kit's models (MIM
plates, junctions) are not in these sums.

## Area

The core is 187.7 x 93.2 um, and the sign-off reports mixer_core.area_um2 = 17529 um2. The three MIMs take
about 5,000 um2 of it.
