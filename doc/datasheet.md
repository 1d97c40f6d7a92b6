# comet-mixer datasheet

comet-mixer is the 5.8 GHz receive downconverter of a Doppler and FMCW radar chip in IHP SG13G2. It takes a
single-ended RF input from 50 ohm, mixes it with a 5.7 GHz LO and gives a single-ended, DC-coupled IF from DC
to 100 MHz into 1 kohm in parallel with 2 pF. A Gilbert micromixer input stage (npn13G2 with rsil resistors)
gives the broadband match and splits the RF into balanced currents. A switching quad with PMOS current
injection and rppd loads mixes them with the LO from a limiting npn13G2 buffer. A constant-gm PTAT bias with
start-up sets every current, an LDO holds the quad and LO loads at 2.6 V, and an sg13_hv CMOS amplifier turns
the differential IF into a single-ended one.

```
                 vdd 3.0-3.6 V
                  |
   +------+       +--> rail (LDO) --- vcc 2.6 V ---+----------------------+
   | bias |-------+                                |                      |
   +------+  vcb vqb vlob ilo iinj iif irail vref  R_L   R_L              R_lo R_lo
                                                   |     |                |    |
 rf --||--+--R1--Q5 (CB, base vcb)--> A --[ quad Q1-Q4 ]<--||-- lo_buffer <--||-- lop, lon
 50 ohm   |                          B --[ bases vqb   ]        (diff pair)      50 ohm each
          +--R2--Q6 (diode) => Q7 --> B       |     |
                    PMOS injection -> A, B    ifp   ifn --> if_amp --> if_out (1 kohm || 2 pF)
```

## Ports

| pin | function | level |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V, 3.3 V typical |
| vss | ground and substrate | 0 V |
| rf | single-ended RF input, 50 ohm, on-chip 4 pF MIM DC block | no DC |
| lop, lon | LO input, two 50 ohm ports driven in antiphase, on-chip DC blocks and 50 ohm terminations | no DC |
| if_out | single-ended IF output, DC-coupled | DC level given below |

## Conditions

Every figure below holds for these conditions unless its row says otherwise.

| condition | value |
|---|---|
| supply | 3.0, 3.3 and 3.6 V |
| temperature | -40, 27 and 125 C |
| process corners | tt; slow_cold (ss MOS, wcs resistors, capacitors and HBTs); fast_hot (ff MOS, bcs resistors, capacitors and HBTs) |
| RF | 5.8 GHz from a 50 ohm source, -30 dBm available power for gain |
| LO | 5.7 GHz, -12 dBm available from each of two 50 ohm sources (-9 dBm in total) |
| IF load | 1 kohm to vss in parallel with 2 pF |

## Electrical characteristics

Every figure comes from one run of `make signoff` on the tree of this datasheet, which calls `signoff run
signoff/mixer.toml` as .ci/run does. In that run mixer_core is simulated from its extracted layout
(capacitance only) and the bias, rail, LO buffer and IF amplifier from their schematics with estimated wire
loads. The sign-off labels these figures "schematic" because not every block is extracted. Model figures come
from the Verilog-A model that the same run fitted at each corner. Minimum and maximum are taken over the three
corners and every supply and temperature that the row sweeps. Typical is tt at 27 C and 3.3 V, or the row's
own point where it names one.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| S11 at the rf pin | 5.0 to 6.5 GHz, 3.0 and 3.6 V | -15.61 dB | -15.56 dB | -13.31 dB | at most -10 dB | extracted core | s11 |
| conversion gain | RF 5.8 GHz at -30 dBm, IF 100 MHz | 20.24 dB | 21.76 dB | 22.95 dB | at least 15 dB | extracted core | conversion |
| gain spread | all corners, supplies and temperatures | | 2.71 dB | | at most 4 dB | extracted core | conversion |
| gain after start-up | 10 us supply ramp, each corner's own point | 20.99 dB | 21.68 dB | 22.14 dB | at least 15 dB | extracted core | startup |
| LO-to-RF isolation | 5.7 GHz, 10 mismatch samples a corner | 67.2 dB | 68.8 dB (worst sample) | 88.6 dB | at least 35 dB | extracted core | isolation |
| peak Vce of any npn13G2 | 3.6 V, RF -16 dBm, LO on | 1.362 V | 1.381 V | 1.420 V | at most 1.5 V | extracted core | vce |
| supply power | 3.3 V, 27 C, tt, LO on, RF off | | 31.7 mW | | at most 40 mW | extracted core | power |
| phase margin, least of every loop | each corner's own point | 52.2 deg | 52.3 deg | 53.3 deg | at least 45 deg | extracted core | loop |
| input P1dB | each corner's own point | -12.32 dBm | -10.27 dBm | -9.10 dBm | at least -16 dBm | model | model |
| model gain less transistor gain | -30 dBm | -0.027 dB | -0.024 dB | -0.022 dB | within 1 dB | model and extracted core | model |
| IIP3 (stretch) | 5.80 and 5.82 GHz, -30 dBm a tone, worse product | -4.07 dBm | -2.37 dBm | 2.82 dBm | at least -4 dBm (missed) | model | model |
| SSB noise figure (stretch, estimate) | quad frozen in each state, LO buffer noise left out | 14.62 dB | 15.70 dB | 17.10 dB | at most 15 dB (missed) | extracted core | noise |

The project adds rows of its own, judged in the same run.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| gain compression | -16 dBm gain less -30 dBm gain, 3.0 V | -0.12 dB | +0.23 dB | +0.58 dB | at least -1 dB | extracted core | compression |
| quad trough current | least current at A and B, RF -16 dBm, 3.6 V | 8.97 uA | 37.3 uA | 161 uA | at least 20 uA (missed at -40 C) | extracted core | vce |
| quad collector common mode | during conversion | 1.827 V | 2.039 V | 2.174 V | 1.73 to 2.49 V | extracted core | conversion |
| IF amplifier gain | differential collectors to if_out, 1 MHz, whole chain | -0.027 dB | -0.016 dB | +0.159 dB | within 0.3 dB | extracted core | if_path |
| IF path flatness | span from 1 Hz to 100 MHz, current at the quad collectors to if_out, whole chain | 0.064 dB | 0.105 dB | 0.267 dB | at most 0.2 dB (missed at 4 of 27 points) | extracted core | if_path |
| IF output level, sigma | 10 mismatch samples, LO on, RF off | 15.1 mV | 16.1 mV | 18.3 mV | at most 10 mV (missed) | extracted core | level |
| model IIP3 less transistor IIP3, 80 MHz product | 5.80 and 5.82 GHz, -20 dBm a tone | +0.10 dB | +0.10 dB | +2.67 dB | within 2 dB (missed) | model and extracted core | model |
| model IIP3 less transistor IIP3, 140 MHz product | 5.80 and 5.82 GHz, -20 dBm a tone | +2.21 dB | +2.21 dB | +5.24 dB | within 2 dB (missed) | model and extracted core | model |
| transistor IIP3 (stretch) | 5.80 and 5.82 GHz, -30 dBm a tone, worse product | -5.87 dBm | -2.92 dBm | 0.32 dBm | at least -4 dBm (missed) | extracted core | model |
| IF amplifier product margin | chain's product less the amplifier's own, least of both products at -30 and -20 dBm | -2.35 dB | +2.46 dB | +3.46 dB | at least 10 dB (missed) | extracted core | model |

The IF path rows run at 3.0, 3.3 and 3.6 V and -40, 27 and 125 C at every corner. The flatness is met at every
slow_cold point and at 27 and -40 C, and misses at 125 C at fast_hot (0.267 dB at worst, 3.0 V) and at tt,
3.0 V (0.213 dB), where the collectors droop at 100 MHz more than the IF amplifier peaks.

The drawn core measures 187.7 by 93.2 um (17,529 um2). Area is reported only.

## Supply current

The power bench meters each block's supply. At tt, 27 C and 3.3 V, LO on and RF off:

| block | power |
|---|---|
| IF amplifier | 21.14 mW |
| LO buffer | 4.57 mW |
| mixer core (input stage, quad, injection) | 3.98 mW |
| bias | 1.86 mW |
| rail | 0.14 mW |
| total | 31.67 mW |

The input stage runs at 0.6 mA a branch for IIP3, which costs about 0.7 mW against 0.5 mA. The IF amplifier's
output source takes 3.6 mA of flat current so that a 1 V peak at 100 MHz reaches 1 kohm and 2 pF at 3.0 V.

## IF output level

if_out sits at 1.296 V at tt, 27 C and 3.3 V during conversion, 1.301 V at slow_cold and 1.285 V at fast_hot
(conversion bench, each corner's own point). The level is the bias's vref, filtered in the IF amplifier by
100 kohm and 9.6 pF. The amplifier's second input pair compares if_out with vref, both lifted by matched PMOS
followers, and no capacitor sits in the signal path.

Over 10 mismatch samples (level bench) the level spans 1.267 to 1.316 V at tt, 1.275 to 1.322 V at slow_cold and
1.252 to 1.305 V at fast_hot, a sigma of 16.1, 15.1 and 18.3 mV. The project's limit is 10 mV, so that three
sigma stays within 3% of the IF amplifier's 1.0 V linear swing and a DC-coupled back end needs no trim. The row
is missed. The amplifier carries the offset of both pairs, the fold and its mirror to if_out at unity gain.

## Noise

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench freezes the quad in
each switching state with a DC split of its bases, runs .noise at 100 MHz in both, and takes the conversion gain
from a running chain. The LO buffer's own noise is left out. The output noise is 32.9 nV/rtHz at tt, 30.5 at
slow_cold and 36.4 at fast_hot, and the five largest contributors, averaged in power over the two states, are
below. The bench names each by its instance, model and nets, as extraction renumbers devices, and sums a
device's parallel parts.

| device | printed as | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Q7 (mixer_core) | xcoref npn13g2 b q6c q7e vss | 12.85 | 12.96 | 12.94 |
| Q6 (mixer_core) | xcoref npn13g2 q6c q6c q6e vss | 12.50 | 12.54 | 12.63 |
| XMF2 (if_amp fold) | xiff sg13_hv_pmos fold_drive pfold vdd vdd | 9.23 | 8.41 | 10.37 |
| XMF1 (if_amp fold) | xiff sg13_hv_pmos fold_mirror pfold vdd vdd | 8.95 | 8.20 | 9.86 |
| Re7 (mixer_core) | xcoref rsil q7e vss vss | 8.59 | 7.40 | 10.04 |

All figures are nV/rtHz at if_out, from the sign-off run. The input stage's mirror sets the figure, and the
IF amplifier's fold follows: nf_ssb is 15.70, 14.62 and 17.10 dB at tt, slow_cold and fast_hot, up to 2.1 dB
above the stretch limit of 15 dB.

## Model

model/comet_mixer.va is a Verilog-A model for OpenVAF with these terms: the RF and LO ports' input resistances,
the input stage's transconductance with third- and fifth-order terms, a charge term d(q3 v^3)/dt, an envelope
term and a smooth limit, tanh switching of the quad with a fitted switching voltage, one IF pole with the IF
transimpedance, and the IF amplifier's output limit around its output level. The envelope term is the RF
voltage times the rate of change of v^2 through two poles at 100 MHz, so it acts on the beat of two tones and
leaves a single tone alone. The charge term puts both third-order products in quadrature with one sign, the
envelope term with opposite signs.

The model bench (benches/model.tcl) fits one parameter set a corner from runs of the transistor chain at that
corner, with mixer_core extracted. The cubic, charge and envelope terms come from the magnitude and phase of
both of the quad collectors' third-order products under two tones of -30 dBm at 5.80 and 5.82 GHz. gm, the
fifth-order term and the limit come from the collectors' IF current for one tone at -30 to -12 dBm, and a term
that these runs do not fix is left at its neutral value (the bench names it). The switching voltage comes from
the LO at -24 and -12 dBm, the IF pole from an .ac run of the IF path and the output limit from large 100 MHz
swings. The model is compared with the transistor chain on the gain at -30 dBm and on IIP3 at two tones of
-20 dBm, a level the fit never sees, on each product.

| parameter | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| rin | 51.4 | 51.8 | 52.4 | ohm |
| rlo | 66.1 | 58.7 | 76.1 | ohm |
| gm | 18.90 | 18.54 | 18.70 | mA/V |
| g3 | -0.211 | -0.418 | -0.081 | A/V3 |
| g5 | 6.97 | 4.24 | -11.4 | A/V5 |
| gq | -6.72 | -11.9 | -2.35 | pA s/V3 |
| ge | not fixed (0) | not fixed (0) | not fixed (0) | |
| isat | 4.91 | not fixed (unlimited) | not fixed (unlimited) | mA |
| nin | 1.00 | | | |
| vsw | 27.1 | 24.6 | 32.3 | mV |
| zt | -1046 | -1125 | -981 | V/A |
| fp | 498 | 463 | 475 | MHz |
| vsat | 1.049 | 0.860 | 1.143 | V |
| nout | 100 | 100 | 100 | |
| vout | 1.296 | 1.301 | 1.285 | V |

These come from the model bench of the sign-off run, each corner's own supply and temperature. Where the runs
do not fix a term the bench leaves it at its neutral value and says so. At -16 dBm the model gives 21.43, 21.80
and 20.94 dB against the transistor chain's 21.50, 22.08 and 20.95 dB (tt, slow_cold, fast_hot).

The same runs give the transistor chain's own two-tone figures, beside the model's, in dBm. The slope is the
growth of the product against the tone between -30 and -20 dBm, 3 dB per dB for a cubic.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| transistors at if_out: IIP3 at -30 dBm, 80 / 140 MHz product | -2.02 / -2.92 | -4.76 / -5.87 | 1.90 / 0.32 |
| transistors at if_out: IIP3 at -20 dBm, 80 / 140 MHz product | -2.03 / -4.09 | -6.77 / -9.28 | 0.78 / -1.05 |
| transistors at if_out: slope, dB per dB | 2.99 / 3.23 | 3.42 / 3.68 | 3.22 / 3.27 |
| transistors at the collectors: IIP3 at -30 dBm | -1.21 / -1.18 | -4.06 / -4.05 | 2.93 / 2.89 |
| transistors at the collectors: IIP3 at -20 dBm | -0.63 / -0.62 | -1.83 / -1.81 | 2.61 / 2.63 |
| model: IIP3 at -30 dBm | -2.37 / -2.33 | -4.07 / -4.04 | 2.82 / 2.93 |
| model: IIP3 at -20 dBm | -1.93 / -1.88 | -4.10 / -4.04 | 2.00 / 2.06 |
| transistors: IIP2, 20 MHz beat at -20 dBm | 20.2 | 4.0 | 31.5 |

At slow_cold the chain's products at if_out are worse than the collectors' and steeper than a cubic, because
the IF amplifier clips at the top of its swing at 3.0 V: driven alone at the collectors' swing, its own
products lie only 7.2 dB under the chain's at -30 dBm and 2.4 dB over them at -20 dBm (doc/failures.md). The
one-sided clip also sets the low IIP2 there. The model, fitted at the collectors, holds the 80 MHz product at
-20 dBm within 2 dB at tt and fast_hot, and the 140 MHz product at no corner.

IIP2 over mismatch and the P1dB of the transistor chain are make targets outside CI, run on this tree:
over 10 mismatch samples at tt the transistor chain's IIP2 spans 17.0 to 25.0 dBm, with a sigma of 2.45 dB
(`make iip2`, the two_tone bench at -20 dBm a tone), against 20.2 dBm without mismatch. The same samples give
an IIP3 at -20 dBm of -3.27 to -1.67 dBm on the 80 MHz product and -5.62 to -3.60 dBm on the 140 MHz product.
The input P1dB from a transistor level sweep (-20 to -4 dBm, each corner's own point, `make p1db-sweep`)
stands beside the model's:

| P1dB | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| transistors, level sweep | -9.98 | -11.87 | -8.92 | dBm |
| model, sign-off run | -10.27 | -12.32 | -9.10 | dBm |

Both are set by the IF output clipping, and the model lies 0.2 to 0.5 dB under the transistors. Past -6 dBm
the fast_hot model's gain folds over, because its fifth-order term is negative there and the runs fix no
current limit; that lies outside the -30 to -12 dBm that the fit reads.

![gain against RF input power](compression.png)

## Curves

![conversion gain against temperature](gain_temperature.png)

![S11 against frequency](s11_frequency.png)

The layout of mixer_core is shown in doc/layout.md.

## Open items

These stand in signoff/pending, which CI prints, with their figures.

- quad_trough misses at -40 C (8.97 uA at slow_cold against 20 uA). The current that charges the emitter
  capacitance at A and B at each LO crossing sets it, and the compression row holds the -16 dBm gain within
  0.58 dB of the -30 dBm gain.
- if_flatness misses at 4 of 27 points, all at 125 C (0.267 dB at worst).
- if_level_sigma reads 15.1 to 18.3 mV against 10 mV.
- if_amp_margin misses at every corner (-2.35 to +3.46 dB against 10 dB), iip3_error at slow_cold (+2.67 dB
  against 2 dB) and iip3_error_upper at every corner (+2.21 to +5.24 dB).
- The stretch rows iip3 (-4.07 dBm from the model) and iip3_transistor (-5.87 dBm) miss at slow_cold, and
  nf_ssb misses at tt and fast_hot (up to 17.10 dB).
- The S11 row of the drawn core's own configuration is not judged, because the s11 bench runs the whole chain
  and the other blocks are not drawn. The same S11 on the extracted core is met (worst -13.31 dB).
- The quad is not yet the common-centroid quad that the specification asks for; it is redrawn with every
  block.
- At the crossings (`make crossings`, outside CI, doc/crossings.md) if_flatness reads 0.333 dB and the IF gain
  +0.47 dB at ss_bcs, 125 C, 3.0 V, and quad_trough misses at -40 C.
