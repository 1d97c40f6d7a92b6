# Crossings

The sign-off corners move process, passives, supply and temperature together: tt, slow_cold (ss with wcs
resistors, capacitors and HBTs, 3.0 V, -40 C) and fast_hot (ff with bcs, 3.6 V, 125 C). The specification's
ranges also allow the crossings of these, and we run each block's shortest bench at them once, outside CI.
The first pass below ran on the schematic with estimated wire loads, before mixer_core was drawn. The last
section repeats it with the core extracted and the CTAT loop broken, as `make crossings` runs it now.

| crossing | MOS | res, cap, hbt | vdd | temp |
|---|---|---|---|---|
| fast_hot_low | ff | bcs | 3.0 V | 125 C |
| slow_cold_high | ss | wcs | 3.6 V | -40 C |
| ss_bcs | ss | bcs | 3.0 and 3.6 V | -40 and 125 C |
| ff_wcs | ff | wcs | 3.0 and 3.6 V | -40 and 125 C |

The two mixed crossings are swept over all four supply and temperature extremes, since a whole pass of
`make crossings` takes about 11 minutes on two cores. 27 C was not run at the crossings.

## How they run

The corners are defined in crossings/crossings.toml, which includes signoff/mixer.toml and adds the four
crossings as [[corner]] entries. The benches, cells, [spice] options, locked limits and project rows all come
from the sign-off configuration, so `signoff sim` judges each figure against the same rows. The file sits
outside signoff/, so CI does not run it, and `signoff validate crossings/crossings.toml` accepts it.
`make crossings` runs these four commands, keeps going after a miss and exits non-zero if any of them missed:

| run | command |
|---|---|
| A | `signoff sim crossings/crossings.toml s11 vce conversion startup loop if_path --corner fast_hot_low --at vdd=3.0 --at temp=125 --out build/crossings/fast_hot_low -j 2` |
| B | `signoff sim crossings/crossings.toml s11 vce conversion startup loop if_path --corner slow_cold_high --at vdd=3.6 --at temp=-40 --out build/crossings/slow_cold_high -j 2` |
| C | `signoff sim crossings/crossings.toml s11 vce conversion startup loop if_path --corner ss_bcs --at vdd=3.0,3.6 --at temp=-40,125 --out build/crossings/ss_bcs -j 2` |
| D | `signoff sim crossings/crossings.toml s11 vce conversion startup loop if_path --corner ff_wcs --at vdd=3.0,3.6 --at temp=-40,125 --out build/crossings/ff_wcs -j 2` |

`make crossings` exits non-zero today because quad_trough misses at the crossings. The `--at` options take
the place of each row's own supply and temperature list. The vce bench therefore
runs at the crossing's supply, including 3.0 V, although the vce_peak and quad_trough rows are defined at
3.6 V only.

## Benches

| block | bench | why it is the shortest that shows the block working |
|---|---|---|
| mixer_core | s11 | one .ac sweep of the whole chain, so the input stage is biased from the real vcb replica and must match 50 ohm |
| mixer_core | vce | one IF period at -16 dBm with the LO on, which shows the quad's headroom (peak Vce of every npn13G2, the trough current at A and B, the collector common mode) |
| lo_buffer, chain | conversion | one IF period after 30 ns; the buffer has no bench of its own, and gain appears only if it switches the quad |
| bias | startup | the bias is the self-biased block, and only a supply ramp from 0 V shows that it leaves its zero-current state |
| rail, if_amp | loop | .ac only: the rail at both load extremes and the IF amplifier's signal and level loops |
| rail, if_amp | if_path | .ac only: the IF amplifier's gain and flatness into 1 kohm in parallel with 2 pF |

Note that the loop and if_path benches feed the rail and the IF amplifier from a fixed vref, vcc and a 20 uA
iif, so the bias's own spread at a crossing reaches these two blocks only in the conversion and start-up runs.

## Results

### Mixer core

| crossing | temp (C) | vdd (V) | s11_max_db | vce_peak_v | vce_q7_v | trough_ua | vcm_if_v at -16 dBm | run |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 125 | 3.0 | -14.77 | 1.382 | 1.278 | 19.07 | 1.982 | A |
| slow_cold_high | -40 | 3.6 | -13.43 | 1.370 | 1.370 | -0.71 | 2.102 | B |
| ss_bcs | -40 | 3.0 | -14.31 | 1.367 | 1.367 | -0.10 | 2.093 | C |
| ss_bcs | -40 | 3.6 | -14.31 | 1.368 | 1.368 | -0.12 | 2.095 | C |
| ss_bcs | 125 | 3.0 | -14.77 | 1.376 | 1.282 | 19.33 | 1.981 | C |
| ss_bcs | 125 | 3.6 | -14.77 | 1.377 | 1.283 | 19.35 | 1.983 | C |
| ff_wcs | -40 | 3.0 | -13.43 | 1.374 | 1.368 | -0.83 | 2.104 | D |
| ff_wcs | -40 | 3.6 | -13.43 | 1.375 | 1.368 | -0.85 | 2.104 | D |
| ff_wcs | 125 | 3.0 | -12.44 | 1.424 | 1.279 | 11.32 | 2.022 | D |
| ff_wcs | 125 | 3.6 | -12.44 | 1.424 | 1.280 | 11.30 | 2.022 | D |

The highest Vce at ff_wcs and 125 C belongs to the LO buffer's pair (lon_c and lop_c to the tail), not to the
quad. We read this from the vce vector of run D's 3.6 V, 125 C deck, printed element by element.

### Chain, LO buffer and bias

| crossing | temp (C) | vdd (V) | conversion gain_db | i_q5_ma | i_q7_ma | vcm_if_v | if_dc_v | startup gain_db | run |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 125 | 3.0 | 19.18 | 0.539 | 0.547 | 2.046 | 1.271 | 19.10 | A |
| slow_cold_high | -40 | 3.6 | 19.37 | 0.258 | 0.262 | 2.244 | 1.282 | 19.31 | B |
| ss_bcs | -40 | 3.0 | 20.10 | 0.317 | 0.323 | 2.221 | 1.271 | 20.01 | C |
| ss_bcs | -40 | 3.6 | 20.08 | 0.317 | 0.323 | 2.221 | 1.273 | 19.99 | C |
| ss_bcs | 125 | 3.0 | 19.16 | 0.539 | 0.547 | 2.046 | 1.273 | 19.08 | C |
| ss_bcs | 125 | 3.6 | 19.16 | 0.539 | 0.547 | 2.047 | 1.274 | 19.08 | C |
| ff_wcs | -40 | 3.0 | 19.46 | 0.258 | 0.262 | 2.245 | 1.278 | 19.40 | D |
| ff_wcs | -40 | 3.6 | 19.43 | 0.258 | 0.262 | 2.245 | 1.280 | 19.37 | D |
| ff_wcs | 125 | 3.0 | 18.44 | 0.430 | 0.434 | 2.093 | 1.286 | 18.39 | D |
| ff_wcs | 125 | 3.6 | 18.42 | 0.430 | 0.434 | 2.094 | 1.288 | 18.38 | D |

### Rail and IF amplifier

| crossing | temp (C) | vdd (V) | rail margin (deg) | IF signal loop (deg) | IF level loop (deg) | vcc, 1.4 mA (V) | vcc, 3.5 mA (V) | if_gain_db | flatness_db | run |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 125 | 3.0 | 80.7 | 57.1 | 77.0 | 2.603 | 2.600 | -0.090 | 0.110 | A |
| slow_cold_high | -40 | 3.6 | 78.8 | 61.1 | 85.2 | 2.602 | 2.600 | -0.064 | 0.056 | B |
| ss_bcs | -40 | 3.0 | 79.2 | 56.5 | 81.4 | 2.602 | 2.599 | -0.071 | 0.084 | C |
| ss_bcs | -40 | 3.6 | 78.5 | 57.3 | 81.5 | 2.602 | 2.600 | -0.060 | 0.060 | C |
| ss_bcs | 125 | 3.0 | 81.3 | 58.5 | 76.7 | 2.603 | 2.599 | -0.093 | 0.072 | C |
| ss_bcs | 125 | 3.6 | 79.9 | 59.0 | 76.7 | 2.603 | 2.600 | -0.073 | 0.047 | C |
| ff_wcs | -40 | 3.0 | 79.0 | 58.6 | 86.3 | 2.602 | 2.600 | -0.071 | 0.017 | D |
| ff_wcs | -40 | 3.6 | 78.4 | 59.5 | 86.3 | 2.602 | 2.600 | -0.063 | 0.016 | D |
| ff_wcs | 125 | 3.0 | 80.9 | 60.3 | 79.1 | 2.603 | 2.600 | -0.092 | 0.054 | D |
| ff_wcs | 125 | 3.6 | 79.8 | 60.9 | 79.1 | 2.603 | 2.600 | -0.078 | 0.090 | D |

The loop bench's phase_margin_deg is the least of the three margins, and the stability row judges it.

## Against the rows

| row | limit | worst at the crossings | where | status |
|---|---|---|---|---|
| s11 | at most -10 dB | -12.44 dB | ff_wcs, 125 C, 3.0 V | met |
| gain, function | at least 15 dB | 18.42 dB | ff_wcs, 125 C, 3.6 V | met |
| gain_peak (stretch) | at most 40 dB | 20.10 dB | ss_bcs, -40 C, 3.0 V | met |
| vce_peak | at most 1.5 V | 1.424 V | ff_wcs, 125 C, 3.6 V | met |
| startup | at least 15 dB | 18.38 dB | ff_wcs, 125 C, 3.6 V | met, after the bench change below |
| stability | at least 45 deg | 56.5 deg | ss_bcs, -40 C, 3.0 V | met |
| if_flatness | at most 0.2 dB | 0.110 dB | fast_hot_low | met |
| if_gain | -0.3 to 0.3 dB | -0.093 dB | ss_bcs, 125 C, 3.0 V | met |
| if_input_cm | 1.9 to 2.45 V | 2.046 V | ss_bcs, 125 C, 3.0 V | met |
| quad_trough | at least 20 uA | -0.85 uA | ff_wcs, -40 C, 3.6 V | missed at every point |

The crossings span 18.42 to 20.10 dB of conversion gain. This lies inside the 18.37 to 20.12 dB of the three
sign-off corners over their nine supply and temperature points (`signoff sim signoff/mixer.toml conversion
--out build/crossings-check-conv -j 2`), so the spread stays 1.75 dB against the 4 dB goal.
The row function_tt is printed by `signoff sim` at every crossing because `--corner` replaces each row's own
corners. Its figures are those of the gain row.

## What missed

- **The start-up bench stopped at ff_wcs, 125 C, 3.0 V.** Run D with the bench as it was gave "Timestep too
  small" at 12.0004 us, 0.4 ns after the RF and LO turn on, with xq4 in trouble. With the quad's self-heating
  turned off in a copy of the run the trouble moved to xq7, so the trouble lies at node B rather than in one device.
  The chain was settled at 12 us (vcc 2.620 V, vqb 1.803 V, A and B at 1.100 V), and the conversion bench
  converts at the same point (18.44 dB). ngspice stepped 0.58 ns across the turn-on and 0.31 ns after it,
  3.3 and 1.8 LO periods, and could not converge from there. A 0.9 ns maximum step failed the same way and a
  0.5 ns one passed, so the failure is numerical. We set `.options trtol=1` in the start-up deck, which keeps
  every step after the turn-on at 25 ps or less in a copy of the same run. The same point now gives 18.39 dB
  (run D), and the three sign-off corners give the figures in the next table.
- **quad_trough misses at every crossing.** The row is already pending, with the displacement current at A and
  B as its cause, and mixer_core is left as it is. Cold, the trough is -0.1 to -0.85 uA at every crossing.
  Hot, it is 19.1 to 19.4 uA with bcs passives and 11.3 uA at ff_wcs. Swapping one model library at a time in
  run D's 3.6 V, 125 C deck shows that the resistors set this. With bcs resistors alone the trough is
  19.0 uA, with bcs capacitors alone 11.3 uA and with bcs HBTs alone 10.2 uA. With wcs rppd the PTAT current,
  and with it the branch current, is lower (Q5 at 0.430 mA against 0.539 mA), so the same dip cuts deeper.

| start-up bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| before, default trtol | 19.30 dB | 19.28 dB | 19.01 dB |
| after, trtol=1 | 19.33 dB | 19.33 dB | 19.09 dB |

Both rows come from `signoff sim signoff/mixer.toml startup --corner tt,slow_cold,fast_hot -j 2`, with
`--out build/crossings-check-before` for the bench as it was and `--out build/crossings-check` for the new
one. The conversion bench gives 19.41 dB at tt, 27 C, 3.3 V (`signoff sim signoff/mixer.toml conversion
--corner tt --at vdd=3.3 --at temp=27 -j 1`), so start-up and conversion agree within 0.07 dB, against the
0.5 dB that the plan asks for. The planted start-up fault (tests/faults/startup_pullup_gate.patch, applied to
a copy) still takes the start-up row to -37.5 dB at all three corners with the new deck.

## Not run

- The isolation bench, which needs ten mismatch samples at each point, and the power bench, whose row holds at
  tt, 3.3 V and 27 C only.
- The noise bench (a stretch estimate) and the model, which is not built yet.
- The bias's CTAT loop in the first pass, because no bench broke it then (findings C2 and D5 of the design
  review). The second pass below covers it.
- 27 C and 3.3 V at the crossings, and vce at 3.6 V for fast_hot_low, which at 3.6 V is the fast_hot sign-off
  corner.
- The compression bench, which is a chain row rather than a block's shortest bench.

## With the core extracted

We ran `make crossings` again once mixer_core was drawn. The four commands are the same, and every bench now
simulates the extracted core with the other blocks as schematics. The loop bench now holds the whole chain
and breaks the bias's CTAT loop as well. Every row is met at every crossing except quad_trough.

| row | limit | worst at the crossings | where |
|---|---|---|---|
| s11 | at most -10 dB | -13.15 dB | ff_wcs, 125 C, 3.0 V |
| gain, function | at least 15 dB | 18.43 dB | ff_wcs, 125 C, 3.6 V |
| gain_peak (stretch) | at most 40 dB | 20.06 dB | ss_bcs, -40 C, 3.0 V |
| vce_peak | at most 1.5 V | 1.424 V | ff_wcs, 125 C, 3.6 V |
| startup | at least 15 dB | 18.37 dB | ff_wcs, 125 C, 3.6 V |
| stability | at least 45 deg | 56.5 deg (IF signal loop) | ss_bcs, -40 C, 3.0 V |
| if_flatness | at most 0.2 dB | 0.110 dB | fast_hot_low |
| if_gain | -0.3 to 0.3 dB | -0.093 dB | ss_bcs, 125 C, 3.0 V |
| if_input_cm | 1.9 to 2.45 V | 2.048 V | ss_bcs, 125 C, 3.0 V |
| quad_trough | at least 20 uA | 0.12 uA | ff_wcs, -40 C, 3.6 V, missed at seven of the ten points |

The CTAT loop's margin lies between 76.9 and 80.8 deg at the ten points, and the rail's between 78.4 and
81.3 deg. The LO drive at the quad bases runs from 0.178 V (slow_cold_high) to 0.349 V (fast_hot_low). The
feed margin of Q5 and Q7 above the injection is 8.2 uA at ff_wcs, -40 C, and 8.3 uA at slow_cold_high, the
least of the crossings. quad_trough meets its limit hot with bcs passives (23.3 to 23.6 uA) and misses cold
everywhere and hot at ff_wcs (13.4 uA).


## With the quiet level path

The IF amplifier's level path was rebuilt (C5), the PTAT core was split into separate HBTs and the IF
amplifier's pair, fold and mirror were lengthened, so we ran the same four commands once more, each at `-j 2`
with the four in parallel (output in build/crossings). The core is extracted and the other blocks are
schematics. Two rows now miss at crossings where the sign-off corners meet them.

| row | limit | worst at the crossings | where |
|---|---|---|---|
| s11 | at most -10 dB | -13.11 dB | ff_wcs, 125 C, 3.0 V |
| gain, function | at least 15 dB | 18.38 dB | ff_wcs, 125 C, 3.6 V |
| gain_peak (stretch) | at most 40 dB | 20.19 dB | ss_bcs, -40 C, 3.0 V |
| vce_peak | at most 1.5 V | 1.421 V | ff_wcs, 125 C, 3.6 V |
| startup | at least 15 dB | 18.32 dB | ff_wcs, 125 C, 3.6 V |
| stability | at least 45 deg | 55.5 deg | ss_bcs, -40 C, 3.0 V |
| if_flatness | at most 0.2 dB | 0.263 dB, missed | ff_wcs, 125 C, 3.6 V (also 0.223 dB at 3.0 V and 0.207 dB at ss_bcs, -40 C, 3.0 V) |
| if_gain | -0.3 to 0.3 dB | -0.021 dB | ff_wcs, 125 C, 3.6 V |
| if_input_cm | 1.9 to 2.45 V | 2.047 V | ss_bcs, 125 C, 3.0 V |
| quad_trough | at least 20 uA | 0.14 uA | ff_wcs, -40 C, 3.6 V, missed at seven of the ten points |

The IF amplifier's response rises by up to 0.26 dB from 1 to 100 MHz at these crossings: it peaks rather than
droops. A sweep of its compensation capacitor XCC (about 0.49, 0.54, 0.73 and 0.86 pF against 0.6 pF, if_path bench
only, in a scratch copy) moved the worst flatness to 0.46, 0.34, 1.02 and 1.88 dB, so no capacitor alone
mends it. The miss stays listed in signoff/pending as crossing_if_flatness, and the sign-off corners meet the
row (0.117 dB at worst).

## Fourth pass: the IF path and the loops on the whole chain

The IF path bench now drives the quad collectors of the whole chain and takes the span from 1 Hz, the loop
bench breaks every loop inside the chain (the PTAT core's as well), and the IF amplifier's level follower and
first stage changed (doc/failures.md, IF amplifier). We ran the four commands of the table above once more,
A at `-j 2` on its own and B, C and D in parallel at `-j 2`, `-j 3` and `-j 3` (output in build/crossings). The
core is extracted and the other blocks are schematics.

| row | limit | worst at the crossings | where |
|---|---|---|---|
| s11 | at most -10 dB | -13.11 dB | ff_wcs, 125 C, 3.0 V |
| gain, function | at least 15 dB | 18.05 dB | ff_wcs, 125 C, 3.6 V |
| gain_peak (stretch) | at most 40 dB | 20.31 dB | ss_bcs, -40 C, 3.0 V |
| vce_peak | at most 1.5 V | 1.421 V | ff_wcs, 125 C, 3.6 V |
| startup | at least 15 dB | 17.98 dB | ff_wcs, 125 C, 3.6 V |
| stability | at least 45 deg | 52.9 deg | ss_bcs, -40 C, 3.0 V |
| if_flatness | at most 0.2 dB | 0.479 dB, missed | ff_wcs, 125 C, 3.6 V (also 0.441 dB at 3.0 V) |
| if_gain | -0.3 to 0.3 dB | -0.025 dB | ff_wcs, 125 C, 3.6 V |
| if_input_cm | 1.9 to 2.45 V | 2.047 V | ss_bcs, 125 C, 3.0 V |
| quad_trough | at least 20 uA | 0.14 uA | ff_wcs, -40 C, 3.6 V, missed at seven of the ten points |

Against the third pass the gain and start-up fall by about 0.3 dB and the least margin by 2.6 deg at their
worst crossings. The flatness at ff_wcs, 125 C, 3.6 V rises from 0.263 dB (the amplifier alone) to 0.479 dB
(the whole chain). The earlier amplifier on the whole-chain bench read 0.328 dB there, so the bench accounts
for part and the first stage on the flat current, which loses bandwidth hot, for the rest. ss_bcs now meets
the flatness (0.176 dB at worst). The miss stays
listed as crossing_if_flatness; the sign-off run itself now runs the flatness row at every supply and
temperature of each corner and lists that miss too (mixer:spec:if_flatness).


## Fifth pass: the reworked input stage and the IF amplifier with gate inputs

The input stage now runs at 0.6 mA a branch and the IF amplifier takes the collectors on its gates. We ran
`make crossings` on that tree (output in build/crossings), the core extracted and the other blocks
schematics. Its first run, with the amplifier's nulling resistor at 1 kohm, read 44.7 deg at slow_cold_high
and was stopped there; the resistor went to 0.75 kohm (doc/failures.md, IF amplifier), and the table is from
the run after that change.

| row | limit | worst at the crossings | where |
|---|---|---|---|
| s11 | at most -10 dB | -13.31 dB | ff_wcs, 125 C, 3.0 V |
| gain, function | at least 15 dB | 20.16 dB | ff_wcs, 125 C, 3.6 V |
| gain_peak (stretch) | at most 40 dB | 22.99 dB | ss_bcs, -40 C, 3.0 V |
| vce_peak | at most 1.5 V | 1.424 V | ff_wcs, 125 C, 3.6 V |
| startup | at least 15 dB | 20.07 dB | ff_wcs, 125 C, 3.6 V |
| stability | at least 45 deg | 50.8 deg | ss_bcs, 125 C, 3.6 V |
| if_flatness | at most 0.2 dB | 0.333 dB, missed | ss_bcs, 125 C, 3.0 V (also 0.267 dB at fast_hot_low and 0.243 dB at ss_bcs, 125 C, 3.6 V) |
| if_gain | -0.3 to 0.3 dB | +0.470 dB, missed | ss_bcs, 125 C, 3.0 V |
| if_input_cm | 1.73 to 2.49 V | 1.826 V | ss_bcs, 125 C, 3.0 V |
| quad_trough | at least 20 uA | 8.75 uA | ff_wcs, -40 C, 3.6 V, missed at every -40 C point |

Every crossing meets the locked rows. ff_wcs now meets the flatness (0.173 dB at worst), and the misses move
to ss MOS with bcs passives, hot. There the IF gain at 1 MHz also reads +0.47 dB, against +0.16 dB at worst
over the sign-off corners (slow_cold, 125 C, 3.0 V): the amplifier's closed-loop gain rests on the two pairs
and the level shift of the second pair tracking, and they part hot on ss MOS. We have not yet found which
device sets it. The three misses are listed as crossing_if_flatness, crossing_if_gain and
crossing_quad_trough.
