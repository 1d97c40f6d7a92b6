# Layout

Every leaf block is drawn by a Magic script of its own (layout/NAME.tcl) on the IHP SG13G2 PDK, with the
drawing procedures they share in layout/draw.tcl. `make layout` writes build/gds/NAME.gds for all five, and
`make png` redraws doc/NAME_layout.png from them. Resistors, MIMs and MOS come from the kit's Magic
generators. Every npn13G2 is the kit's Nx=1 cell from sg13g2_pr.gds, read after `gds readonly true`. Magic
writes rppd without EXTBlock (111/0), so each script writes a small GDS library of EXTBlock shapes and places
one over each rppd. comet_mixer stays a schematic, and the routes between the blocks are estimated there.

Each script prints one line a matched device, `centroid NAME X Y` in um of the block's own coordinates,
averaged over the device's units. No simulated row can show a centroid, because ngspice draws mismatch per
instance without position, so these tables are the check.

| block | size | area (sign-off) | wiring extracted |
|---|---|---|---|
| mixer_core | 188.6 x 93.2 um | 17,609 um2 | 249.5 fF |
| lo_buffer | 114.4 x 81.6 um | 9,335 um2 | 167.1 fF |
| rail | 251.2 x 170.2 um | 42,759 um2 | 422.6 fF |
| if_amp | 99.9 x 642.2 um | 64,119 um2 | 1,539 fF |
| bias | 247.3 x 359.9 um | 89,010 um2 | 2,875 fF |

Sizes are the scripts' own printout, areas and wiring the sign-off's lvs and pex items
(`signoff run signoff/mixer_core.toml`).

## mixer_core

![mixer_core layout](mixer_core_layout.png)

The DC-block MIM sits at the left edge with its Metal5 bottom plate on rf, and its TopMetal1 top plate
(x_in) leaves to the right into R1 and R2. The input row, the quad and the injection row share one vertical
centre line.

- Quad: top row Q1 Q2 Q3 Q4, bottom row Q4 Q3 Q2 Q1, a dummy HBT at each row end. Each device's two units
  lie on opposite diagonals, so a linear gradient in either direction cancels within each switching pair
  and between the ifp (Q1, Q4) and ifn (Q2, Q3) sums. The emitters group by half rows (A at top left and
  bottom right), and A and B cross at the centre as mirror images. The collectors pair by column, ifp in the
  outer columns and ifn in the inner two.
- Quad bases: a checkerboard. Each row has a near and a far Metal2 bus below it. lop_q enters from the right
  and lon_q from the left as mirror images, lop_q on the near bus of both rows. Its trunk stands 0.8 um
  further out, which is the difference between the buses, so both nets reach every base over the same length.
  Rbp and Rbn sit beside their trunks between dummies, joined below the quad by vqb.
- Input row: a dummy, Q5 x4, then Q6 and Q7 interleaved Q6 Q7 Q7 Q6 Q6 Q7 Q7 Q6, and a dummy. Every unit has
  an emitter resistor of its own (a quarter of R1 for Q5, a quarter of Re for Q6 and Q7), so the units stay
  separate instances after extraction and the mirror's mismatch averages over four draws a device (row
  gain_sigma). The Re quarters stand below their units with a dummy at each end. Each unit's emitter net is
  labelled, so the extracted units keep their schematic names for the benches' probes.
- R1 quarters and R2 halves: R1 R1 R2 R2 R1 R1 between dummies, tops on x_in. Each R1 quarter reaches its
  Q5 unit on a Metal4 track of its own.
- Loads RLp RLn RLn RLp between dummies above the quad. Injection PMOS in one row below the input row, ordered
  A B B diode A A B, with a dummy at each end.
- The 2 pF bypass of Q5's base sits below Q5, with Rb beside it. Substrate ties ring the input row and the
  quad, and an n-well tie ring around the PMOS row is on vdd.

| device | X | Y |
|---|---|---|
| Q1 | 124.950 | 68.500 |
| Q2 | 124.950 | 68.500 |
| Q3 | 124.950 | 68.500 |
| Q4 | 124.950 | 68.500 |
| Q6 | 137.550 | 44.000 |
| Q7 | 137.550 | 44.000 |

The planted layout fault (tests/faults/quad_collectors_crossed.patch) sends the quad's collector risers to
the wrong buses, which LVS refuses.

## lo_buffer

![lo_buffer layout](lo_buffer_layout.png)

The lop side is drawn on the left and the lon side on the right as mirror images. The pair, its loads, the
terminations and the tail are stacked on the centre line, with the input and coupling MIMs in two columns
at the sides.

- Pair: A B B A in one row with a dummy HBT at each end, in a substrate ring. The base and collector buses
  are each as long as the row and fed from their own side (lip and lon_c on Metal3, lin and lop_c on Metal4).
- Loads: each load two w=2 halves in parallel, D A B B A D. Terminations D P N D.
- Tail: the diode in the middle of the row between the two halves of the 30-finger tail, with a dummy at
  each end.

| device | X | Y |
|---|---|---|
| QA | 58.000 | 65.500 |
| QB | 58.000 | 65.500 |
| RLA | 58.000 | 74.700 |
| RLB | 58.000 | 74.700 |

The tail's diode sits 1.5 um above the tail's centroid on the same vertical line, so no line is printed for
that mirror.

## rail

![rail layout](rail_layout.png)

- Input pair: D A B B A D in w=5 units. Load mirror the same way in w=2 halves. Tail mirror D MTAIL MBIAS
  MTAIL D.
- Divider: D RTOP RBOTTOM RBOTTOM RTOP D, each half straight at l=125.9 um, the resistance of the
  schematic's earlier l=62 um bent three times. The kit's bent rppd generator drew a broken contact head,
  which DRC refused (doc/failures.md, Layout).
- Pass device: one 48-finger row, drains on a Metal3 strap with Metal5 over it (vcc), sources on Metal3 with
  Metal4 over it (vdd). The Miller MIM sits above it, and the decoupling, eight 80 x 40 um MIMs, to the right
  on a 3 um TopMetal1 strap.

| device | X | Y |
|---|---|---|
| MINPUT1 | 56.000 | 24.000 |
| MINPUT2 | 56.000 | 24.000 |
| MLOAD1 | 56.000 | 38.000 |
| MLOAD2 | 56.000 | 38.000 |
| RTOP | 10.500 | 84.190 |
| RBOTTOM | 10.500 | 84.190 |

## if_amp

![if_amp layout](if_amp_layout.png)

The amplifier is drawn as rows stacked in one column, each row between two bands of Metal3 buses, with a
Metal4 trunk for each net that has buses in more than one row. From the bottom: MIMs, the filter and sense
resistors, the bias, tails and degeneration, the level shifts, the pairs, the fold and cascodes, the mirror
and the output stage with its compensation.

- Pairs: two lines sharing one gate band, M1A M1B M2A M2B and the upper line upside down, so that all four
  centroids meet, with dummies at the ends.
- Tails in four 22.5 um fingers each, ordered ABCD DCBA. XR1 and XR2 as two halves each, XR1 XR2 XR2 XR1
  between dummies. Fold PMOS, cascodes and mirror interdigitated between dummies.
- Followers XMFO and XMFR each in a tight well of its own on its source, next to the pairs, without dummies
  so as to keep capacitance off shift_out.
- XCF is two 64 x 50 um halves, since one MIM may not exceed 5625 um2.

| device | X | Y |
|---|---|---|
| M1A, M1B, M2A, M2B | 59.420 | 462.550 |
| XMT1A, XMT1B, XMT2A, XMT2B | 45.400 | 327.350 |
| XMF1, XMF2 | 47.840 | 502.800 |
| XMC1, XMC2 | 59.420 | 530.550 |
| XMD, XMX | 60.260 | 554.550 |
| XMSO, XMSR | 50.120 | 402.250 |
| XMA, XMB | 60.260 | 257.600 |

XMPA and XMPM sit side by side between dummies but are not common-centroid, and XMFO and XMFR are one row
apart.

## bias

![bias layout](bias_layout.png)

- PTAT core: a 9 x 8 array of HBTs, the unit in the middle column of every row, so the eight units sit on
  the centre line symmetrically about the array's centre, ringed by dummy HBTs and a substrate ring.
- PMOS mirror rows in one n-well on vdd, with a tap strip under every row. XPcore1 and XPcore2 are each two
  halves, placed 1a 2a 2b 1b. NMOS mirrors in rows with dummies at the ends.
- Followers XPqbrep, XPqbout, XPlbrep and XPlbout each in an n-well of its own, the tap ring on its source.
- Single HBTs in one row with a dummy at each end. Long rppd resistors are drawn as equal series segments.
- Every terminal rises on Metal3 to a Metal4 channel above its row.

| device | X | Y |
|---|---|---|
| Qcore1 (8 units) | 41.500 | 50.500 |
| Qcore2 (64 units) | 41.500 | 50.500 |
| Pcore1 | 75.360 | 202.445 |
| Pcore2 | 75.360 | 202.445 |

The two planted circuit faults are slips in this script, each with its schematic line edited to match: the
start-up pull-up's gate strap drawn to vdd (tests/faults/startup_pullup_gate.patch) and the injection NMOS
drawn with twenty fingers instead of two (tests/faults/injection_ten_units.patch).

## Wire capacitance

Extraction replaces the wire estimates that each block held. The routes between blocks are estimated in
comet_mixer.spice: 35 fF on rf (pad and pad wire), 30 fF on each IF route, 15 fF on each LO route, 50 fF on
if_out, 100 fF on the rail's vcc trunk, 30 fF on vcb, vqb and vlob, and 20 fF on vref, ilo, iinj, iif and
irail.

| block | net | estimate replaced | extracted, total | extracted, to vss |
|---|---|---|---|---|
| mixer_core | rf | 25 fF (MIM bottom plate) | 30.6 fF | 26.2 fF |
| mixer_core | x_in | 20 fF | 14.5 fF | 9.2 fF |
| mixer_core | q5e (four units) | 10 fF | 41.2 fF | 21.7 fF |
| mixer_core | q6c | 15 fF | 16.9 fF | 12.3 fF |
| mixer_core | a | 20 fF | 21.2 fF | 8.6 fF |
| mixer_core | b | 20 fF | 26.3 fF | 13.1 fF |
| lo_buffer | lip, lin | 20 fF each | 13.2, 13.1 fF | 7.7, 7.8 fF |
| lo_buffer | lop_c, lon_c | 15 fF each | 16.7, 17.2 fF | 11.7, 12.3 fF |
| lo_buffer | tail | 10 fF | 31.8 fF | 18.3 fF |
| rail | vcc | 100 fF (now at the top) | 180.8 fF | 117.8 fF |
| rail | gate | 20 fF | 63.9 fF | 10.3 fF |
| rail | feedback | 5 fF | 12.6 fF | 7.2 fF |
| if_amp | drive | 20 fF | 64.0 fF | 36.9 fF |
| if_amp | out | 50 fF (now at the top) | 244.4 fF | 66.6 fF |
| if_amp | shift_out | 20 fF | 49.7 fF | 16.3 fF |
| bias | ptat_gate | 40 fF | 401.9 fF | 21.3 fF |
| bias | ptat_cascode | 40 fF | 267.7 fF | 16.3 fF |
| bias | ctat_gate | 20 fF | 160.8 fF | 7.1 fF |
| bias | nmos_gate | 10 fF | 82.3 fF | 24.0 fF |
| bias | vcb, vqb, vlob | 30 fF each (now at the top) | 102.4, 98.3, 91.2 fF | 5.5, 22.1, 19.4 fF |
| bias | vref | 20 fF (now at the top) | 88.9 fF | 5.2 fF |

We read these with `tclsh layout/wiring.tcl build/extracted/NAME.spice NET ...` after
`signoff extract signoff/mixer_core.toml`. The total of a net is the sum of every wiring capacitor that has
the net at one end, and "to vss" those whose other end is vss. The rest couples to other nets of the block,
in the bias and the rail mostly to vdd under the gate lines. The device capacitances inside the kit's models
are not in these sums. The estimates were low by far in the bias and the IF amplifier, whose rows are long
and routed through shared channels. On if_out the extracted 244 fF adds to the 2 pF load, and in the IF
amplifier the extra capacitance on shift_out and the fold nodes moves the flatness (row if_flatness).

## Sign-off

`signoff run signoff/mixer_core.toml` checks DRC (the kit's KLayout deck), LVS and extraction of all five
blocks, catches the layout fault, and judges S11 on the whole chain with every block extracted. In the
`make signoff` run of this tree every block was DRC clean and LVS matched, and S11 was met at every point:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | -14.73 dB | -15.06 dB | -14.37 dB |
| slow_cold | -14.82 dB | -14.40 dB | -13.05 dB |
| fast_hot | -13.67 dB | -14.69 dB | -15.17 dB |

Each figure holds at both 3.0 and 3.6 V within 0.01 dB. The limit is -10 dB.

The sign-off simulates build/joined/NAME.spice, which `make layout` writes from the sign-off's own extraction
(`signoff extract signoff/mixer_core.toml -D extraction=`) with layout/fingers.tcl. Magic writes every MOS
finger as a device of its own, which made each chain run six to nine times as long, so the script joins the
fingers of each device into one MOS with the layout's junction areas and drops dummies shorted on one net. In
every block but the core it also moves coupling capacitors under 0.3 fF to ground at both ends, which keeps
each net's total. The core keeps every coupling, because it holds the RF input, the LO at the quad and the
path between them. The wiring tables above are read from Magic's extraction before this step.
