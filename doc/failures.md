# Design failures

Each entry is a failure met on the way: what failed, the cause and the fix.
Figures name the run that gave them; "sandbox" means a plain ngspice deck run outside the sign-off.

## Input stage

- **S11 fell from -20 dB to -14.5 dB once wire loads were added.** Without the cparasitic loads the input
  looked like 52 - j10 ohm; with them, 48 - j18 ohm. The shunt capacitance at the pad, the MIM bottom plate and
  the diode branch dominates, and the 4 pF DC block adds only -j7 ohm. An 8 pF block bought 2 dB, so we kept
  4 pF. S11 is -14.2 dB at tt (`signoff sim signoff/mixer.toml s11 --corner tt --at temp=27 --at vdd=3.3`),
  inside the limit, and the reactance is left for the corner work.
- **S11 collapsed to -2 dB at -40 C on the first block bench.** That bench held vcb at a fixed 1.594 V, which
  cuts the branch off once Vbe grows cold. The fix is the replica stack in the bias, so vcb tracks both Vbe
  drops and the PTAT current; the s11 bench now runs the whole chain.

- **At 0.5 mA a branch the input stage bought no IIP3 at slow_cold.** The first rework ran each branch at
  0.5 mA with R1 at 40 ohm, R2 at 24 ohm and Re at 20 ohm, so that 1/gm fell from 70 to 52 ohm of the
  100 ohm. In its sign-off run (`make signoff`, core extracted) the collectors'
  IIP3 at -30 dBm a tone read -4.39 dBm on both products at slow_cold, the chain at if_out -4.95 and
  -5.71 dBm, and the model -4.40 dBm against the -4 dBm of the iip3 row. Between -30 and -20 dBm the
  collectors' product grows 2.5 dB per dB, so it is not a cubic that the degeneration alone sets. Two more
  branch currents, each on the two_tone bench changed to -30 dBm a tone at reltol 1e-5, at slow_cold, with
  every block a schematic, and the noise bench at fast_hot (sandbox copies, `signoff sim
  signoff/mixer.toml two_tone --corner slow_cold --schematic`, and `noise --corner fast_hot --schematic`):

  | input stage | IIP3 lower / upper | nf_ssb at fast_hot |
  |---|---|---|
  | 0.5 mA, R1 40 ohm, R2 24 ohm, Re 20 ohm (first rework) | -4.16 / -5.32 dBm | 17.06 dB |
  | 0.6 mA, R1 47 ohm, R2 27 ohm, Re 20 ohm | -3.64 / -4.74 dBm | 17.24 dB |
  | 0.6 mA, R1 47 ohm, R2 17 ohm, Re 30 ohm | -3.57 / -4.76 dBm | 16.97 dB |

  We kept the last, with the vcb replica on 15 PTAT units. With the core redrawn and extracted, and the IF
  amplifier's nulling resistor at 0.75 kohm (below), it gives -4.76 / -5.87 dBm at if_out, -4.06 / -4.05 dBm
  at the collectors and -4.07 dBm on the model at slow_cold (sign-off run), so the iip3 row still misses by
  0.07 dB and stays listed, as does iip3_transistor. The power rose from 30.9 to 31.7 mW at tt, and the gain
  spread from 2.58 to 2.81 dB (2.71 dB with the new nulling resistor).
- **nf_ssb stays above 15 dB at fast_hot.** The IF amplifier with gate inputs took its 5 kohm units off
  the collectors, and with them the largest amplifier contributors. The first cut (0.5 mA a branch) read
  17.23 dB at fast_hot with the core extracted, the two branch currents above 17.24 and 16.97 dB on the
  schematic, and the kept stage 17.10 dB extracted (15.70 dB at tt, 14.62 dB at slow_cold, sign-off run).
  Q7 and Q6 now lead at fast_hot (12.9 and 12.6 nV/rtHz at if_out), then the amplifier's fold PMOS XMF2
  (10.4 nV/rtHz), Re7 (10.0 nV/rtHz) and XMF1 (9.9 nV/rtHz). Re is capped by R2 = R1 - Re, which the kept
  stage has brought down to 17 ohm. The row is listed with its figures.
- **The collectors' common mode fell to 1.83 V at 0.6 mA a branch.** The quad carries 0.56 mA a side at
  tt, 27 C, and the if_input_cm row still held the earlier amplifier's range, 1.9 to 2.45 V. The input_range
  bench (`make input-range`) sweeps the collectors' common mode at all 27 points and holds the gain within
  0.1 dB of its 2.1 V value from 1.62 V (slow_cold, 125 C, 3.0 V) up to 2.59 V (fast_hot, 125 C, 3.0 V).
  The row now takes 1.73 to 2.49 V, 0.1 V inside that range, and reads 1.827 to 2.174 V.

## Quad

- **The quad's trough current is 3.4 uA at tt with the RF at -16 dBm, against the 20 uA we aim for.** The
  branches themselves dip only to 76 uA (Q5) and 82 uA (Q7). With the injection removed the trough is still
  7.1 uA, so the dip comes from the current that charges the capacitance at A and B as the emitters follow
  the LO crossings, not from the injection. Not fixed yet. The row quad_trough stays open with its figure.
- **At 0.6 mA a branch the trough still misses at -40 C.** The injection stayed at 38 uA a side, 6% of the
  branch, so the quad took the added current. The trough is 37.3 uA at tt, 27 C and at least 26.1 uA at
  27 and 125 C at every corner, but 11.9 uA at tt, -40 C, 8.97 uA at slow_cold, -40 C and 17.8 uA at
  fast_hot, -40 C (vce bench, 3.6 V, sign-off run). The row stays listed.

## Bias

- **vref drifted 41 to 60 mV over temperature and c drifted 35 mV.** The CTAT reference PMOS ran at 1.4 times
  the PTAT current density under the shared cascode gate and went into triode at -40 C. Drawing it twice as
  wide and retuning the Vbe resistor brought the span to 2.4 mV at tt (sandbox).
- **The vqb and vlob followers had 3.7 to 3.9 kohm output resistance.** The 32 um followers ran in strong
  inversion. At 64 um they give 2.8 to 2.9 kohm (sandbox).
- **A block bench forward-biased Q5's base-collector junction during start-up.** Ideal current sinks pulled
  vqb and vlob below ground before the bias started, and a fixed collector voltage sat above the ramping
  base. Resistor loads and a collector voltage that ramps with vdd fixed the bench.

## Rail

- **The loop could not be broken at the divider tap from a bench.** The tap and the amplifier input are one
  net inside the cell. The loop bench drives that net through 1 F and takes the divider's transfer from a
  closed copy of the rail; this agrees with a true break on a split copy within 0.1 degree (sandbox).

## IF amplifier

- **A large nulling resistor gave 0.4 to 1.5 dB of droop at 100 MHz.** The zero raised the crossing but left
  a slow closed-loop pole near it. A 0.3 kohm resistor with 0.6 pF puts the crossing near 220 MHz.
- **The first folded cascode held the crossing near 190 MHz.** Large fold PMOS drains and 0.13 mA cascodes
  put a pole near 375 MHz. The fold PMOS now carry 0.7 mA and the cascodes 0.3 mA.
- **The output clipped at 100 MHz.** A 2.8 mA output source gave 27% distortion at 1 V peak; the load needs
  1.3 mA plus 1.6 mA peak. The source is now 3.3 mA. A full 1 V peak at 100 MHz and 3.0 V is still not
  reached (1 dB compression near 0.85 V peak at slow_cold, sandbox).
- **The output current followed the PTAT iif.** At -40 C the output source fell to 2.5 mA and the gain
  dropped 1.8 dB at 0.6 V peak. The output source now runs from the flat vref/20 kohm current.
- **The first loop break overstated the output-level loop's margin (115 instead of 81 degrees).** It cancelled
  the whole gate-source transconductance of the input device. Cancelling only the gate term fixed it.
- **The output level path set most of the output noise.** At tt the frozen-state noise at if_out was
  83 nV/rtHz at 100 MHz (nf_ssb 25.7 dB). The level was a current of four times vref/20 kohm into pos, so the
  noise of vref (XPrefc, XPrefp, XRref) and of the loop that made the current (XMVI, XMA, XMB, XMPJ) reached
  the output with unit gain. vref now passes a 100 kohm, 9.6 pF filter (corner near 170 kHz) inside if_amp,
  and R2P returns to a level node that a follower loop holds at the filtered vref. The output noise is
  27.1 nV/rtHz and nf_ssb 16.1 dB at tt (noise bench, extracted core).
- **The IF output level spreads by more than 10 mV over mismatch, and the level path is not the cause.** The
  old path read 1.261 to 1.311 V (sigma 17.2 mV) on the level bench at tt, the new one 1.266 to 1.348 V (sigma
  25.6 mV), with the same ten seeds. Sandbox operating points over those samples split the spread: vref itself
  21.8 mV, of which the PTAT core's HBTs (XQcore1 against XQcore2a to XQcore2h) give most, since vref spreads
  by 8.0 mV with their mismatch off and by 19.9 mV with every bias MOS matched. The signal amplifier's input
  offset is 6.8 mV (13.5 mV at the output, 19.3 mV over 30 samples of the amplifier alone), set by its 0.45 um
  long devices (pair, fold PMOS and NMOS mirror), whose 3 nm length mismatch counts for as much as their
  threshold mismatch. The old mirror ratio added 11.7 mV and its loop 2.8 mV, the new follower loop adds 1.3
  mV, and the quad collectors differ by 3.1 mV. The old path's own errors ran against vref in these ten draws
  (correlation -0.73), which is why it read lower there. Over 30 samples of another seed (seed 2, tt) the new
  level spreads by 17.7 mV and the old one by 21.4 mV. Not fixed: the row if_level_sigma stays missed until
  the PTAT core's delta-Vbe and the amplifier's offset are made smaller, which lies in the bias and in the
  signal path.
- **The second attempt at the level spread still misses 10 mV.** A larger Nx does not help the PTAT core,
  because the kit draws one area factor (10% sigma) per npn13G2 instance, whatever its Nx. The unit and the
  eight are now 8 and 64 separate Nx=1 instances, which divides the delta-Vbe spread by sqrt(8). Over 30
  sandbox operating points vref spreads 10.4 mV at tt (23.3 mV before), and about 7.5 mV of that remains with
  every bias HBT matched. Most of the remainder comes from the vref mirror (XPrefp, XPrefc) and the CTAT
  branch, which lie outside the core. In the IF amplifier XM1/XM2, XMF1/XMF2 (with XMPF) and XMD/XMX went
  from 0.45 um to 0.9 um at the same width, which halved the amplifier's own output offset (19.4 to 9.2 mV
  over 30 sandbox samples at tt). The level bench gives these sigmas over 10 samples (extracted core, `signoff
  sim signoff/mixer.toml level --corner tt,slow_cold,fast_hot --samples 10`):

  | Level path               | tt      | slow_cold | fast_hot |
  |--------------------------|---------|-----------|----------|
  | before                   | 25.6 mV | 20.8 mV   | 33.8 mV  |
  | PTAT core only           | 16.9 mV | 15.5 mV   | 19.1 mV  |
  | PTAT core and amplifier  | 11.2 mV | 11.6 mV   | 11.7 mV  |

  The signal loop's margin fell from 59.1 to 57.6 degrees and the flatness rose from 0.09 to 0.12 dB, both at
  fast_hot. The pair's gm fell from 2.5 to 1.6 mS, and the output noise rose from 27.1 to 28.9 nV/rtHz
  (nf_ssb 16.1 to 16.6 dB, noise bench at tt). The row if_level_sigma stays missed until the vref mirror and
  the CTAT branch are matched better.
- **The third attempt at the level spread was not kept.** We tried two changes and measured each on its own
  on the level bench (extracted core, `signoff sim signoff/mixer.toml level --corner
  tt,slow_cold,fast_hot --samples 10 -j 2`):

  | Change                            | tt      | slow_cold | fast_hot |
  |-----------------------------------|---------|-----------|----------|
  | none (as recorded above)          | 11.2 mV | 11.6 mV   | 11.7 mV  |
  | larger IF pair and fold PMOS      | 11.0 mV | 11.2 mV   | 11.5 mV  |
  | larger PTAT core and CTAT mirror  | 16.7 mV | 15.8 mV   | 18.7 mV  |

  - The IF amplifier change drew XM1/XM2 at 56 um (0.9 um) and XMF1/XMF2 at 120 um by 1.8 um, with XMPF at
    7 um by 1.8 um. It cost the signal loop its margin (35.1, 36.4 and 34.7 degrees on the loop bench, run
    with the bias change in as well) and raised the flatness to 1.18, 1.12 and 1.35 dB (if_path bench), at
    tt, slow_cold and fast_hot, schematic.
  - The bias change drew the PTAT core as 16 and 128 Nx=1 instances, and the CTAT mirror (XPctatref, XPrefc,
    XPqbc, XPlbc) at l=4u and twice the width. Over sandbox operating points of the bias alone (tt, 27 C,
    3.3 V) vref spread by 7.7 mV against 10.3 mV over seeds 1 to 30, and by 8.2 mV against 10.5 mV over
    seeds 31 to 100. Nominal vref moved by at most 0.5 mV at -40, 27 and 125 C. The if_path, loop and
    startup benches held (flatness at most 0.12 dB, least margin 57.6 degrees at fast_hot).
  - The bias change still read worse on the level bench, because the 72 added instances shift every later
    mismatch draw, so the ten samples are new draws. In the worst one (tt, seed 6) vref sat
    18 mV under its nominal level and the IF amplifier's own offset took the output a further 24.6 mV down.

  Not fixed. With ten samples the sigma itself is only known to about 24%, so the true spread must lie well
  under 10 mV. That needs both vref (about 8 mV) and the amplifier's offset (about 9 mV) made smaller, and
  the larger amplifier devices then need a new compensation for the signal loop.

- **The 100 MHz peak grew to 0.18 dB at fast_hot once XMPJ left pos.** Its drain (about 50 fF) had damped the
  closed-loop peak. A 75 fF MIM on pos brought it back to 0.10 dB, but once the output source was raised for
  the swing (below) the loop had more margin and the MIM gave 0.18 dB of droop at slow_cold, so it was
  removed. Flatness is 0.03, 0.03 and 0.09 dB at tt, slow_cold and fast_hot (if_path bench).
- **The level loop ran out of room at 3.0 V.** With a 40 um follower and 8 um / 4 um loads, the follower's
  gate sat 0.35 V under vdd at slow_cold, and the level fell 12.8 mV short of vref at 125 C, 3.0 V. An 80 um
  follower and 16 um / 2 um loads leave 0.45 V and keep the error within 2.6 mV at every corner, -40 and
  125 C, 3.0 V (sandbox, if_amp alone).
- **The swing at 3.0 V was short at the top.** A 1 V peak at 100 MHz into 1 kohm and 2 pF needs about 3.6 mA
  from XMS at the crest, and the 3.3 mA source compressed by 1.1 dB at 0.83 V peak at slow_cold. XMNP now
  sets 55 uA, so XMS carries 4.5 mA (1.2 mA more from vdd). At 3.0 V and about 1.0 V peak the compression
  is 0.11 dB at tt, 0.48 dB at slow_cold and 0.11 dB at fast_hot, with the second harmonic at -24, -17.5
  and -26 dB (sandbox, if_amp alone on ideal collector currents). The swing is now inside 1 dB compression,
  but not linear at slow_cold.
- **if_flatness missed at three crossings after the level rework and the longer IF amplifier.** `make
  crossings` read 0.263 dB at ff_wcs, 125 C, 3.6 V, 0.223 dB at 3.0 V and 0.207 dB at ss_bcs, -40 C, 3.0 V,
  against 0.2 dB, with the response peaking at 100 MHz. Moving XCC either way made it worse (0.34 dB at best).
  Not mended; listed as crossing_if_flatness.
- **On the whole chain the IF gain peaked 0.202 dB above its 1 Hz value near 15 MHz at tt.** The if_path
  bench now drives the quad collectors through the real loads and takes the span from 1 Hz to 100 MHz, and
  at tt it read 0.2019 dB against 0.2 dB (`signoff sim signoff/mixer.toml if_path --corner tt`). Between the
  level loop's crossing and the corner of XCLL the level node is the follower's 1/gm, about 380 ohm, and
  R2P's signal current through it adds in phase near 15 MHz. Widening the follower and its sink threefold
  (1.2 mA, 1/gm under 140 ohm) alone gave 0.072 dB at tt but 0.406 dB at slow_cold and 0.216 dB at fast_hot,
  peaking at 95 MHz: on the bias's PTAT current the first stage's current doubles from -40 to 125 C and moves
  the 100 MHz gain. With the first stage, the fold and the tail on the flat vref/20 kohm current as well, the
  span is 0.069, 0.114 and 0.076 dB at tt, slow_cold and fast_hot (if_path at each corner). The supply power
  rises from 31.0 to 33.9 mW at tt (power bench). At the crossing ff_wcs, 125 C, 3.6 V the span grows from
  0.328 to 0.479 dB, the lowest gain now 0.41 dB under the 1 Hz value (`signoff sim crossings/crossings.toml
  if_path --corner ff_wcs --at vdd=3.6 --at temp=125`, before and after); that stays listed as
  crossing_if_flatness.
- **Away from each corner's own point the IF path is not flat.** The if_flatness row ran at the corners' own
  supply and temperature only, while the gain row runs every corner at 3.0, 3.3 and 3.6 V and -40, 27 and
  125 C. Over 3.0 and 3.6 V and the three temperatures (`signoff sim signoff/mixer.toml if_path --corner
  slow_cold,tt,fast_hot --at temp=-40,27,125 --at vdd=3.0,3.6 -j 8`) the span reaches 0.685 dB at
  slow_cold, 125 C, 3.6 V and misses at 8 of 18 points. There the amplifier itself falls 1.07 dB from 1 to
  100 MHz while the collector voltage rises 0.38 dB (sandbox, the same point): on the flat current its
  first stage loses bandwidth hot. Before the mend above the worst was 0.58 dB (slow_cold, -40 C, 3.6 V),
  with 10 of the 12 points at -40 and 125 C over 0.2 dB. Three bias mixes of the first stage, each over
  the same 18 points in a scratch copy:

  | first stage | worst span | where | points over 0.2 dB |
  |---|---|---|---|
  | tail half on the flat current, half on the PTAT current | 0.353 dB | slow_cold, 125 C, 3.6 V | 8 |
  | tail on the PTAT current, fold on the flat current | 0.599 dB | slow_cold, -40 C, 3.6 V | 11 |
  | tail on the flat current, fold on the PTAT current | 0.866 dB | slow_cold, 125 C, 3.6 V | 12 |

  None holds 0.2 dB at every point: slow corners droop at 100 MHz and fast ones peak, so the closed loop
  needs more bandwidth than this amplifier has. The half-and-half tail has the smallest worst case, but it
  misses at slow_cold's and fast_hot's own points (0.311 and 0.273 dB), where the kept circuit meets 0.2 dB,
  and it was not carried through the other rows, so the kept circuit stays. The row now runs at every supply and temperature that the
  gain row runs, and the miss is listed (signoff/pending); the IF amplifier with gate inputs that the noise
  figure asks for is to take it up.

The amplifier above was replaced by one with gate inputs on the collectors, two degenerated NMOS pairs on
one folded cascode (the second pair on if_out and vref, each lifted by a PMOS follower). The entries below
are on that amplifier.

- **The amplifier's own products reach the chain's at -20 dBm a tone.** The row if_amp_margin asks for
  10 dB between the chain's third-order product at if_out and the amplifier's own, driven alone at the
  collectors' swing. The sign-off run gives a least margin of +2.46 dB at tt, -2.35 dB at slow_cold and
  +3.46 dB at fast_hot, each at -20 dBm a tone, and 7.5, 7.2 and 4.2 dB at -30 dBm. The figures below were
  taken with the nulling resistor at 1 kohm, before the change that follows. At slow_cold the
  amplifier's products are -25.7 / -22.3 dBc at -20 dBm and grow 4.5 dB per dB, so it clips. Probed at
  slow_cold, -40 C, 3.0 V (the model bench's if_tones deck, sandbox), the follower lifts if_out by 1.04 V,
  so at the top of the 0.51 to 2.19 V swing shift_out would need 3.23 V. It stops at 2.99 V, with XMSO out
  of saturation. Pair 1 sees up to 0.77 V across its inputs against 0.68 V across its degeneration (1.5 kohm
  at 0.45 mA), so it steers fully as well. The top clip is one-sided, so the transistor chain's IIP2 falls
  to 4.0 dBm at slow_cold (20.2 dBm at tt). Five changes, each on the same deck at slow_cold:

  | change | -30 dBm a tone, lower / upper | -20 dBm a tone, lower / upper |
  |---|---|---|
  | none (kept) | -61.7 / -56.6 dBc | -25.7 / -22.3 dBc |
  | XCC 0.25 pF | -61.4 / -56.0 dBc | -23.2 / -19.5 dBc |
  | tails 0.6 mA, fold PMOS 138 um | -62.8 / -57.6 dBc | -25.1 / -21.8 dBc |
  | XR1 and XR2 2.2 kohm | -62.7 / -57.9 dBc | -28.6 / -25.9 dBc |
  | both of the last two | -63.3 / -58.4 dBc | -28.1 / -25.5 dBc |
  | XMSO and XMSR 96 um | -52.9 / -50.5 dBc | -21.8 / -19.2 dBc |

  None gains more than 3.6 dB, while the row needs about 12 dB at slow_cold. A 1.7 V peak-to-peak swing
  with its top at 2.19 V and a 1.04 V lift does not fit under 3.0 V, so the row is listed.
- **The IF signal loop kept 44.7 deg at ss, -40 C, 3.6 V.** `make crossings` read 44.7 deg at the crossing
  slow_cold_high against 45 deg, with 45.6 deg at tt in the sign-off run. The 1 kohm nulling resistor put
  the zero near 480 MHz, next to the 500 MHz crossing. We swept XRZ and XCC in copies of the tree (loop bench
  at slow_cold_high and at the sign-off corners, if_path bench at all 27 points):

  | change | margin at slow_cold_high | margin at tt | if_flatness points over 0.2 dB, worst |
  |---|---|---|---|
  | XRZ 2 kohm | 24.4 deg | 25.9 deg | not run |
  | XRZ 1.5 kohm | 32.7 deg | 34.2 deg | not run |
  | XCC 0.42 pF | 44.0 deg | 45.7 deg | not run |
  | none (XRZ 1 kohm) | 44.7 deg | 45.6 deg | 8, 0.285 dB |
  | XRZ 0.875 kohm | 48.4 deg | 48.9 deg, least of the three corners | 3, 0.223 dB |
  | XRZ 0.75 kohm (kept) | 52.5 deg | 52.3 deg | 4, 0.267 dB |
  | XRZ 0.625 kohm | 56.8 deg | 54.5 deg, least of the three corners | 8, 0.314 dB |
  | XRZ 0.5 kohm | 61.4 deg | 59.2 deg | 18, 0.363 dB |

  We kept 0.75 kohm, which holds 7 deg of margin at the crossing, where 0.875 kohm held 3.4 deg. It moves the
  flatness misses from slow_cold to the hot end of tt and fast_hot, and makes the amplifier's own products
  about 1 dB larger at slow_cold (-60.8 / -55.5 dBc at -30 dBm, -24.2 / -20.6 dBc at -20 dBm, if_tones deck,
  sandbox). In the sign-off run that followed the least margin is 52.3, 53.3 and 52.2 deg at tt, slow_cold
  and fast_hot, and iip3_error at slow_cold moved from +1.96 to +2.67 dB, so that row is listed again.
- **The IF path misses 0.2 dB at some points on every version of the amplifier with gate inputs.** It read 4
  of 27 points over 0.2 dB at 0.5 mA a branch (worst 0.240 dB) and 8 of 27 at 0.6 mA, every slow_cold point
  but 125 C, 3.0 V (worst 0.285 dB at -40 C, 3.6 V, sign-off run). At that point the collector voltage droops
  0.15 dB at 100 MHz and the amplifier 0.15 dB. At tt, 27 C, 3.3 V the collectors droop 0.22 dB and the
  amplifier peaks 0.12 dB, and at fast_hot, 125 C, 3.0 V 0.35 dB and 0.40 dB (if_path decks with both
  read out, sandbox). The amplifier's closed loop still moves with process. With the nulling resistor at
  0.75 kohm (above) the row misses at 4 of 27 points, all at 125 C: 0.267, 0.229 and 0.203 dB at fast_hot and
  0.213 dB at tt, 3.0 V (sign-off run). It stays listed.
- **The IF level's sigma rose from 11.3 to 16.1 mV.** The amplifier with gate inputs carries the offset of
  both pairs, the fold and its mirror to if_out at unity gain, where the resistor network had divided part
  of it. Over 10 samples it reads 16.1 mV at tt, 15.1 mV at slow_cold and 18.3 mV at fast_hot (level bench,
  sign-off run). No attempt on this amplifier yet; the row stays listed.
- **2.9 mW had gone to 0.2 dB of peaking.** The old amplifier's level follower ran at 1.2 mA. The amplifier
  with gate inputs has none, and the power at tt fell from 33.9 to 30.9 mW. The kept input stage then added
  0.1 mA a branch with its replica, and the supply takes 31.7 mW: the IF amplifier 21.1 mW, the LO buffer
  4.6 mW, the core 4.0 mW, the bias 1.9 mW and the rail 0.1 mW (power bench, sign-off run).

## Benches

- **The noise bench stopped with 'no data saved for Noise analysis'.** The transient's .save list applies to
  every analysis of the deck. The deck now clears it with `delete all` before the noise runs, and carries the
  transient's gain across plots in a control variable.
- **The start-up bench stopped with 'Timestep too small' at a crossing (ff, wcs passives and HBTs, 125 C,
  3.0 V).** With the default trtol of 7, ngspice stepped 0.58 ns and then 0.31 ns after the RF and LO turned on
  at 12 us, and the next point never converged (at xq4, and at xq7 once the quad's self-heating was off in a
  copy). The chain was settled and converts at that point (18.44 dB on the conversion bench). The deck now
  sets `.options trtol=1`, which keeps the steps after the turn-on at 25 ps or less. That point gives
  18.39 dB, and the sign-off corners give 19.33, 19.33 and 19.09 dB against 19.30, 19.28 and 19.01 dB before
  (`signoff sim signoff/mixer.toml startup --corner tt,slow_cold,fast_hot -j 2`, schematic).
- **The loop bench's IF signal loop read 0.7 dB of DC gain once the whole chain was added to the deck.** The
  chain's output had been wired to if_out, the node of the standalone IF amplifier. It now drives its own
  chain_out.
- **The first break of the bias's CTAT loop read 16 dB at 1 Hz, rising to 107 dB at 3.2 kHz.** A 1 F, 1 ohm
  high-pass left enough of the gate term to close a loop with over 100 dB of gain. The copy's corner is now
  at 0.16 pHz (1e12 F with 1 ohm). A 1e12 ohm resistor in its place made the slow_cold operating point fail.
- **At slow_cold the CTAT device's gm moved by 4.7e-7 between the operating point and the sweep.** The
  residual loop of 0.11 tripped the deck's guard. The deck now reads gm again after the sweep, corrects for the
  difference and fails only if gm moved by more than 1e-4.
- **The fast_hot CTAT margin first read 437 degrees.** At 3.6 V the open loop starts at 180 degrees, because
  the NMOS side of ctat_follow has a slightly negative DC conductance there. The phase at the crossing is now
  brought into -360 to 0 degrees before the margin is taken. The cause of the sign change is not known; a
  2 uA, 20 ns kick into ctat_follow at fast_hot, 3.6 V settles within 200 ns (sandbox).
- **The first break of the PTAT core's loop voided the loop bench's operating point.** The break's
  current sources ran from XPcore1's drain to xdut.xbias.vdd, and a block's port is no node of its own in
  ngspice: the name made a new node with nothing else on it, the operating point failed ('timestep too
  small') and every loop read no current. The bench now follows a port out through comet_mixer to the net it
  meets there (vdd at the deck). The PTAT loop then reads -9.96 dB at DC and no higher anywhere up to
  10 GHz (`signoff sim signoff/mixer.toml loop --corner tt`), near 1/(1 + ln 8) for a core of eight units.
- **The first isolation_floor run was voided.** `if $curplot eq ...` is no string compare in ngspice. The deck
  checks the point count instead.
- **The isolation bench's LO reading has a floor of about 0.15 uV (117 dB).** Its mean counts both ends of the
  window, so part of the 2 x LO at the RF port leaks into the LO bin. The solver's own floor is 0.52 nV
  (`make isolation-floor`, tt, schematic). Not changed: the best sample sits 14 dB above this floor and the
  limit 80 dB below it.
- **The loop bench found no figure load_heavy_ma at fast_hot.** ngspice wrote its note 'Starting dynamic
  gmin stepping' unbuffered into the same file as the printed figures, and it landed inside the line that
  prints load_heavy_ma. deck::run now writes ngspice's output to NAME.log and its messages to NAME.err, and
  checks both for error lines. The loop bench then reads a signal-loop margin of 47.38 degrees at fast_hot
  (`signoff sim signoff/mixer.toml loop --corner fast_hot`, schematic).

- **The sign-off took 33 minutes once the model bench read its tones at -30 dBm.** `make signoff` took
  33.1 minutes on 8 cores: 22.8 for the chain's rows and 10.1 for the planted faults, whose p1db fault
  runs the model bench again at three corners. The bench took 8.5 to 11.1 minutes a corner, its two-tone
  deck 4.6 minutes of that. It now starts the two-tone deck first and runs it beside the others, and the
  conversion and compression benches take 4 ps steps, which move the gain by 0.005 dB and the compression
  by 0.001 dB (tt and slow_cold, sandbox). The model bench then takes 4.1 minutes at tt with the same
  figures, and 6.2 to 7.4 minutes a corner within `make signoff`, which took 24.2 minutes in all (16.9 to
  17.8 for the chain's rows, the rest for the faults), with other runs sharing the machine for part of it.

## Layout

- **LVS saw no device in the rppd resistors.** Magic writes rppd without the EXTBlock layer (111/0). The script
  writes a small GDS of EXTBlock boxes, reads it read-only and places one over each rppd. Magic first refused
  that GDS ("Unexpected record type") because the record length left out the 4-byte header.
- **LVS: three PMOS bodies missing from port vdd.** The vdd bus stopped 0.05 um short of the tap ring's via
  stack, so the n-well floated. The bus now reaches it.
- **LVS: the 2 pF bypass's bottom plate missing from port vss.** The plate was tied to nothing. A via stack and
  a Metal5 tab join it to the input row's ring.
- **LVS: the schematic held ideal elements.** The core's cparasitic loads were still in mixer_core.spice. A
  drawn cell loses them, so they were removed.
- **DRC M2.d on the 0.5 um dummy rppd pads and M1.b where the R1/R2 dummy tie met the ring.** Metal2 is laid
  over each dummy pad, and the tie runs across the whole ring.
- **Extraction left the R1/R2 dummies on a net of their own.** The tie ended inside the ring; LVS still matched
  because shorted dummies are dropped. The tie now crosses the full ring width.
- **Magic's `plot pnm` under `-dnull` drew only contact marks.** No display styles are loaded without a
  display. `make png` runs Magic with `-d XR` under xvfb-run.
- **The sign-off merged four parallel Nx=1 units into one nx=4 device.** With Q5 written as four Nx=1
  instances on one emitter net, the extracted netlist held a single `X35 ... nx=4` instead, so the mirror's
  mismatch was one draw again and the @q probes named nothing. Each unit now has an emitter resistor of its
  own (a quarter of R1 or Re), so no two units are parallel.
- **The extracted units came back as X43 and emitter nets as `emitter_____`.** Netgen could not tell the
  interchangeable units apart. Labelling each unit's emitter net in the layout (q5ea to q7ed) lets it match
  them by name, and the units keep their schematic names.
- **DRC M2.d on the w=0.5 um rsil contacts.** The dummies and the Re quarters' vss ends had only the
  generator's small Metal2 pad. A Metal2 strap or pad now covers each.
- **Every generated device in the IF amplifier was empty.** A script procedure named `units` hid Magic's own
  command, which the kit's generators call. The procedure was renamed.
- **DRC MIM.g in the IF amplifier and the rail.** One MIM may not exceed 5625 um2, so the 80 x 80 um MIMs were
  refused. XCF and the rail's decoupling are drawn as halves, in the schematic and the layout.
- **The rail's bent divider.** Magic's bent rppd (`snake 1`) left Magic in internal units, so every later
  coordinate was read wrongly, and its second contact head failed Rppd.a/b/e, pSD.n and Sal.e. The divider is
  drawn as straight halves of the same resistance.
- **DRC in the bias: M2.b (615), LU.a (16), M1.b, and M2.b and M1.d on the w=0.45 um devices.** Full-length
  source and drain vias came within 0.15 um of the joined gate strap (vias cut to 70%), the long PMOS rows had
  P+ more than 20 um from a well tap (a tap strip under every row), a tie stopped 0.03 um short of the
  ring's Metal1, and the narrow single-finger devices are contacted on Metal1 below the diffusion.
- **DRC in the IF amplifier: V1.b, M2.b, M3.b, M1.b.** A via stack sat on an rppd's own via, pads of
  neighbouring columns were too close at l=0.45 um, and a tie wire was wider than the ring's Metal1. Each was
  moved, merged or narrowed.
- **LVS short of inp to shift_out in the IF amplifier.** The two pair lines share one gate band, and their
  gate drops lay at the same x. They are offset by 0.4 um.
- **The first extracted IF amplifier read 0.75 dB of flatness** at tt, 27 C, 3.3 V (0.105 dB on the
  schematic), with 130 fF on shift_out and about 100 fF on each tail. The followers moved next to the pairs
  in tight wells, and the pair lines share one gate band, which brought it to 0.212 dB. The row stays
  listed.
- **With every block extracted, a chain run took six to nine times as long.** Magic writes each MOS finger
  as a device of its own, so the bias came back with 545 MOS and the IF amplifier with 179, against about 50
  and 40 in the schematics, and a conversion run took 300 to 480 s in a full sign-off (about 60 s before).
  layout/fingers.tcl joins the fingers of each device into one MOS with the layout's junction areas, and
  drops dummies whose terminals are all on one net. The sign-off simulates those netlists (its `extracted`
  key), with every wiring capacitor kept. A run then took about 110 s alone, 190 s with eight at once.
- **The 1,733 wiring capacitors set most of the rest.** A shortened conversion deck (8 ns, tt, 27 C, 3.3 V)
  took 32 s with them and 13 s without. KLU in place of Sparse took it to 10.8 s with every capacitor kept,
  but in full sign-off runs (`make signoff`) KLU lost one to five runs to the operating point ("timestep too
  small"), at points that moved with the shunt we added to help it (1e12 and 1e10 ohm on every node). Four
  sets of its options (either shunt, more iterations, more stepping), each run over the operating points of
  25 of those decks, left four or more of them unsolved. We went back to Sparse. In every block but the core, a coupling capacitor under 0.3 fF now moves to ground at both of its
  ends, which keeps each net's total (layout/fingers.tcl, from `make layout`). The deck then takes 11.2 s.
  The core keeps every coupling, since it holds the RF input, the LO at the quad and the path between them.

## Model

- **The model compressed 0.3 dB at -16 dBm, where the transistors do not.** The first output limit was
  vsat tanh(v/vsat), and the IF amplifier clips much harder than a tanh: at tt its 100 MHz swing is 0.87 V for a
  linear 0.9 V and 1.01 V for a linear 1.5 V. The tanh fitted to those runs gave 19.00 dB at -16 dBm against
  19.30 dB on the transistors, and a P1dB of -12.0 dBm. The limit is now x/(1 + (x/vsat)^(2n))^(1/(2n)) with the
  sharpness n fitted as well (14 at tt).
- **A -8 dBm point misled the input stage's fit.** From -40 to -12 dBm the quad's IF current over the RF pin
  voltage stays within 1% at tt and falls 9% only at -8 dBm (sandbox), so -8 dBm was added to find the stage's
  compression. At slow_cold the stage is flat to -16 dBm, rises 5% at -12 dBm and falls 23% at -8 dBm, and a
  tanh limit with a cubic term met that only by a compromise 2% low at -40 dBm and 3% high at -16 dBm:
  gain_error_db read -0.15 dB, and the false expansion gave an IIP3 of -5.1 dBm. A quad starved by too much
  injection dips 26% by -16 dBm and recovers by -8 dBm, which no monotonic stage follows, and that fit missed
  the starvation (a P1dB of -5.9 dBm at tt against 2.3 dB of compression at -16 dBm on the transistors). The fit
  now takes -40 to -12 dBm, where the P1dB limit lies, holds gm to the -40 dBm point, and limits the stage with
  the same sharp form as the output. Beyond -12 dBm only the IF amplifier's limit compresses the model, which
  at tt gives a P1dB of -9.3 dBm, as a transistor sweep does (sandbox).
- **The model's level sweep scattered by 0.1 dB at small signal.** At reltol=1e-4 the 1.28 V output level sets
  the error bound, and the -40 dBm gain that the P1dB is taken from sat 0.1 dB above the plateau. The model
  decks run at reltol=1e-6, with a scatter within 0.01 dB.
- **The fast_hot IF path showed no pole below 200 MHz.** Its transimpedance rises from 762 ohm at 50 MHz to
  802 ohm at 200 MHz, so a one-pole least-squares fit up to 200 MHz failed. The pole is now the 3 dB point of a
  sweep to 3 GHz, and the transimpedance is set to meet the sweep at 100 MHz.
- **Three guards of the bench failed good runs.** At slow_cold the IF swing falls past the limit (0.776 V, then
  0.771 V, as the output level rises from 1.28 to 1.37 V), so a check that every larger drive gave a larger
  swing failed; only the two linear swings are compared now. At slow_cold the input's compression moved the
  RF pin at -8 dBm, then in the fit, 0.54 dB off a fixed step from -40 dBm; the steps are now checked run to
  run within 1 dB, which a drive that did not take misses by 4 dB. At fast_hot the operating point prints 'Warning: singular matrix'
  for the extracted core's dummy HBTs (every terminal on vss) before gmin stepping completes, and the log scan
  took it for a failure; it no longer matches warnings.
- **The transistor IIP3 at if_out moved by up to 1.7 dB with the start of the two-tone window.** Two
  faults lay behind it. A window cut at the nearest sample missed 50 ns by a step, which leaked the 1.3 V
  output level into the 80 MHz bin at about half the product's size. And the IF output level still settles
  after 30 ns (0.3 mV in 50 ns at -30 dBm a tone, 2 mV at -20 dBm), which leaks into the 20 and 80 MHz bins
  (sandbox, tt). Every two-tone window is now interpolated onto exactly 50 ns, and the drift is taken from
  the change of the mean over a 1 ns guard one period apart and removed. The intercepts then hold within
  0.05 dB for windows starting from 15 to 29 ns, and the IIP2 within 0.3 dB.
- **The first fit from the new runs read a constant collector current.** The .save lines for the quad's
  collector currents sat in a braced Tcl string with escaped brackets, so ngspice saved nothing under
  those names, and `let` took each device's last value. third_order_fit refused the run (a product 1.35
  times the tone). The brackets are no longer escaped.
- **After the merge the model bench fitted a model compiled from the old source.** build/model held the
  OpenVAF output of the model before its fifth-order and envelope terms, and ngspice only warned
  'unrecognized parameter (g5) - ignored' and ran without them, so the model's P1dB read -11.87 dBm at tt
  against -8.06 dBm on the transistors. The model bench now fails on that warning; `make model` rebuilt it,
  and the same fit gives -8.67 dBm.
- **With 4 ps steps the p1db fault's model run stopped at tt.** The fit's one-tone levels moved from 2 to 4 ps
  steps to shorten the bench, and a clean clone's CI then voided the injection_ten_units fault: ngspice saved
  the first point of a level run up to a step after its start, so the window held 57.978 periods of 5.8 GHz,
  which the Fourier reader refuses. Unfaulted runs had passed at all three corners. Every window of the bench
  is now cut to exactly its last whole IF periods, and the runs save from 0.1 ns ahead of it. The fault's
  model P1dB then reads -24.2, -25.2 and -18.1 dBm at tt, slow_cold and fast_hot (the bench on a patched copy,
  `signoff sim signoff/mixer.toml model --corner CORNER`), and the unfaulted figures move a little: iip3_error by 0.03 dB
  at most (+1.22 dB at tt against +1.25 dB), model_agreement from +0.009 to -0.024 dB at tt, and the model's
  P1dB by up to 0.11 dB (fast_hot, -9.04 against -9.15 dBm).
- **iip3_error misses at slow_cold.** The model's input stage carries the fifth-order term and an envelope
  term (v d(envelope)/dt, the envelope being v^2 through two poles at 100 MHz). g3 comes from the in-phase
  part of the collectors' 80 MHz product at -30 dBm a tone and the envelope term from its quadrature part,
  and g5 and the limit from the one-tone levels. Against two tones of -20 dBm at if_out
  (`signoff sim signoff/mixer.toml model --corner CORNER`, extracted core):

  | corner    | transistors | model     | iip3_error | collectors alone |
  |-----------|-------------|-----------|------------|------------------|
  | tt        | 1.88 dBm    | 3.45 dBm  | +1.57 dB   | -0.77 dBm        |
  | slow_cold | 0.82 dBm    | -5.49 dBm | -6.31 dB   | -4.01 dBm        |
  | fast_hot  | 1.46 dBm    | 2.92 dBm  | +1.46 dB   | 3.50 dBm         |

  The runs show two things that this model does not hold. The collectors' products are mostly in
  quadrature (111 deg at slow_cold, -30 dBm), with the same sign on both sides, while an envelope term
  gives the lower and upper products opposite signs. And the IF amplifier makes a quadrature product of its
  own (-101 deg at slow_cold and -94 deg at tt for two IF tones of 0.1 V into the collectors, and 10 to 11
  times larger at 0.3 V), which cancels most of the input stage's at if_out. Three further attempts, each
  fitted from the bench's transistor runs at tt and slow_cold and run as a model in ngspice (sandbox):

  | attempt | tt | slow_cold |
  |---|---|---|
  | a charge term d(q3 v^3)/dt in place of the envelope term, and a slew term ks (rate/(2 pi 100 MHz))^3 in the IF path, fitted from two IF tones of 0.1 V | +3.8 dB | -4.3 dB |
  | third and fifth order, in phase and in quadrature, from the collectors' products at -30 and -25 dBm a tone, the limit from the one-tone levels, and the slew term | -3.9 dB | -4.2 dB |
  | the model above with the slew term added | +5.7 dB | -4.2 dB |

  None was kept. The collectors' product at -20 dBm follows no low-order expansion of the runs at lower
  levels: at slow_cold its quadrature part grows 7.5 times for 10 dB, against 10 for a cubic, and its
  in-phase part changes sign. At if_out the figure is then the small difference of two large products, so an
  error of 30% in either moves it by several dB. The row stays open (signoff/pending).

  The tables above were run before the IF amplifier's first stage moved to the flat current (IF amplifier,
  above). With it, and with the fit's one-tone levels at 4 ps steps, the kept model gives
  (`signoff sim signoff/mixer.toml model --corner CORNER`):

  | corner    | transistors | model     | iip3_error | collectors alone |
  |-----------|-------------|-----------|------------|------------------|
  | tt        | 2.16 dBm    | 3.40 dBm  | +1.25 dB   | -0.77 dBm        |
  | slow_cold | -1.63 dBm   | -5.52 dBm | -3.89 dB   | -4.01 dBm        |
  | fast_hot  | 1.21 dBm    | 2.80 dBm  | +1.59 dB   | 3.51 dBm         |

  The input stage is unchanged, and the transistors' figure at if_out moved with the IF amplifier's own
  products, which the model does not hold.

- **At -30 dBm a tone the two-tone runs sit near the solver's floor.** The products lie 50 to 60 dB under
  the tones, so the -30 dBm run takes reltol 1e-5 and 25 ns of settling. Run once more at 1e-6 (the model
  bench's two_tone deck, -30 dBm only, slow_cold, -40 C, 3.0 V, core extracted, sandbox), each product moved
  by less than 0.1 dB:

  | signal | product | reltol 1e-5 | reltol 1e-6 |
  |---|---|---|---|
  | if_out | lower (80 MHz) | -4.805 dBm | -4.864 dBm |
  | if_out | upper (140 MHz) | -5.724 dBm | -5.758 dBm |
  | collectors | lower | -4.050 dBm | -4.121 dBm |
  | collectors | upper | -4.046 dBm | -4.132 dBm |

  The 1e-6 run took 4.8 minutes on one core, against 2.7 minutes for the 1e-5 run within the sign-off.
- **Steps of 4 ps on the fit's -30 dBm one-tone run moved the model's IIP3 by 1.2 dB.** To shorten the
  sign-off we tried that run at 4 ps (`signoff sim signoff/mixer.toml model --corner tt`). The chain's gain
  moves by only 0.005 dB at 4 ps, but the fit takes g5 and the current limit from gains a few hundredths of
  a dB apart: g5 went from 6.98 to -14.4, the limit from 4.9 mA to none, the model's IIP3 from -2.42 to
  -1.26 dBm and its P1dB from -10.20 to -10.60 dBm, and iip3_error_upper from +1.83 to +2.08 dB. That run
  keeps 2 ps.
- **iip3_error_upper misses at every corner, and iip3_error at slow_cold.** The model now carries the cubic, charge and
  envelope terms fitted from the magnitude and phase of both collector products at -30 dBm, and the charge
  and envelope terms come out at zero where the runs do not fix them. Against the transistors at two tones
  of -20 dBm the lower product was held at every corner with the 1 kohm nulling resistor (-0.03, +1.96 and
  +1.15 dB at tt, slow_cold and fast_hot) and is +0.10, +2.67 and +1.21 dB with 0.75 kohm, and the upper
  one is +2.21, +5.24 and +3.11 dB off (limit 2 dB, sign-off run). At slow_cold the transistors' upper
  product reads -9.28 dBm at -20 dBm against -1.81 dBm at the collectors: the IF amplifier's own product
  sets it (row if_amp_margin, -0.93 dB on that product), and the model, fitted at the collectors, does not
  hold the amplifier's clipping. No further fit was tried, and both rows are listed.

## Datasheet

- **The plot script stopped on the first full run that held the level row.** A sigma row's where field reads
  "tt, sigma of 10 samples", which values.csv quotes because of its comma, and the script split each line on
  every comma. It now reads each line with tcllib's csv package, refuses a line with an open quote, and its
  tests hold a quoted field.
