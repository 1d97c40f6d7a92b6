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
signoff/mixer.toml` as .ci/run does. In that run every block is simulated from its extracted layout
(capacitance only, each MOS's fingers joined, couplings under 0.3 fF moved to ground outside the core), and
only the routes between blocks are estimates. Model figures come from the Verilog-A model that the same run
fitted at each corner. Minimum and maximum are taken over the three corners and every supply and temperature
that the row sweeps. Typical is tt at 27 C and 3.3 V, or the row's own point where it names one.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| S11 at the rf pin | 5.0 to 6.5 GHz, 3.0 and 3.6 V | -15.17 dB | -15.06 dB | -13.05 dB | at most -10 dB | extracted chain | s11 |
| conversion gain | RF 5.8 GHz at -30 dBm, IF 100 MHz | 20.45 dB | 21.86 dB | 22.99 dB | at least 15 dB | extracted chain | conversion |
| gain spread | all corners, supplies and temperatures | | 2.55 dB | | at most 4 dB | extracted chain | conversion |
| conversion gain sigma | 10 mismatch samples, tt | | 0.223 dB | | at most 0.3 dB | extracted chain | conversion |
| gain after start-up | 10 us supply ramp, each corner's own point | 21.13 dB | 21.78 dB | 22.24 dB | at least 15 dB | extracted chain | startup |
| LO-to-RF isolation | 5.7 GHz, 10 mismatch samples a corner | 67.5 dB | 69.2 dB (worst sample) | 95.6 dB | at least 35 dB | extracted chain | isolation |
| peak Vce of any npn13G2 | 3.6 V, RF -16 dBm, LO on | 1.367 V | 1.385 V | 1.423 V | at most 1.5 V | extracted chain | vce |
| supply power | 3.3 V, 27 C, tt, LO on, RF off | | 31.6 mW | | at most 40 mW | extracted chain | power |
| phase margin, least of every loop | each corner's own point | 46.1 deg | 47.3 deg | 49.0 deg | at least 45 deg | extracted chain | loop |
| input P1dB | each corner's own point | -11.78 dBm | -9.80 dBm | -9.11 dBm | at least -16 dBm | model | model |
| model gain less transistor gain | -30 dBm | -0.020 dB | -0.017 dB | -0.015 dB | within 1 dB | model and extracted chain | model |
| IIP3 (stretch) | 5.80 and 5.82 GHz, -30 dBm a tone, worse product | -4.22 dBm | -2.73 dBm | 1.96 dBm | at least -4 dBm (missed) | model | model |
| SSB noise figure (stretch, estimate) | quad frozen in each state, LO buffer noise left out | 14.69 dB | 15.75 dB | 17.15 dB | at most 15 dB (missed) | extracted chain | noise |

The project adds rows of its own, judged in the same run.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| gain compression | -16 dBm gain less -30 dBm gain, 3.0 V | -0.14 dB | +0.26 dB | +0.63 dB | at least -1 dB | extracted chain | compression |
| quad trough current | least current at A and B, RF -16 dBm, 3.6 V | 9.34 uA | 32.8 uA | 142 uA | at least 20 uA (missed at -40 C) | extracted chain | vce |
| quad collector common mode | during conversion | 1.833 V | 2.043 V | 2.177 V | 1.73 to 2.49 V | extracted chain | conversion |
| IF amplifier gain | differential collectors to if_out, 1 MHz, whole chain | -0.028 dB | -0.017 dB | +0.163 dB | within 0.3 dB | extracted chain | if_path |
| IF path flatness | span from 1 Hz to 100 MHz, current at the quad collectors to if_out, whole chain | 0.074 dB | 0.239 dB | 0.437 dB | at most 0.2 dB (missed at 19 of 27 points) | extracted chain | if_path |
| IF output level, sigma | 10 mismatch samples, LO on, RF off | 13.1 mV | 13.8 mV | 15.6 mV | at most 10 mV (missed) | extracted chain | level |
| model IIP3 less transistor IIP3, 80 MHz product | 5.80 and 5.82 GHz, -20 dBm a tone | -0.46 dB | -0.46 dB | +2.08 dB | within 2 dB (missed) | model and extracted chain | model |
| model IIP3 less transistor IIP3, 140 MHz product | 5.80 and 5.82 GHz, -20 dBm a tone | +1.86 dB | +1.86 dB | +5.00 dB | within 2 dB (missed) | model and extracted chain | model |
| transistor IIP3 (stretch) | 5.80 and 5.82 GHz, -30 dBm a tone, worse product | -5.83 dBm | -2.90 dBm | -0.67 dBm | at least -4 dBm (missed) | extracted chain | model |
| IF amplifier product margin | chain's product less the amplifier's own, least of both products at -30 and -20 dBm | -3.95 dB | +1.51 dB | +3.39 dB | at least 10 dB (missed) | extracted chain | model |

The IF path rows run at 3.0, 3.3 and 3.6 V and -40, 27 and 125 C at every corner. With the IF amplifier drawn
the flatness misses at 19 of 27 points, 0.437 dB at worst (fast_hot, 125 C, 3.0 V). The drawn amplifier's
wiring on shift_out, the tails and the fold nodes droops the path at 100 MHz (doc/layout.md).

The five blocks take 222,822 um2 together: mixer_core 17,609, lo_buffer 9,335, rail 42,759, if_amp 64,119 and
bias 89,010 um2 (doc/layout.md). Area is reported only.

## Supply current

The power bench meters each block's supply. At tt, 27 C and 3.3 V, LO on and RF off:

| block | power |
|---|---|
| IF amplifier | 21.02 mW |
| LO buffer | 4.57 mW |
| mixer core (input stage, quad, injection) | 3.97 mW |
| bias | 1.86 mW |
| rail | 0.14 mW |
| total | 31.55 mW |

The input stage runs at 0.6 mA a branch for IIP3, which costs about 0.7 mW against 0.5 mA. The IF amplifier's
output source takes 3.6 mA of flat current so that a 1 V peak at 100 MHz reaches 1 kohm and 2 pF at 3.0 V.

## IF output level

if_out sits at 1.298 V at tt, 27 C and 3.3 V during conversion, 1.302 V at slow_cold and 1.288 V at fast_hot
(conversion bench, each corner's own point). The level is the bias's vref, filtered in the IF amplifier by
100 kohm and 9.6 pF. The amplifier's second input pair compares if_out with vref, both lifted by matched PMOS
followers, and no capacitor sits in the signal path.

Over 10 mismatch samples (level bench) the level spans 1.284 to 1.320 V at tt, 1.286 to 1.323 V at slow_cold and
1.269 to 1.312 V at fast_hot, a sigma of 13.8, 13.1 and 15.6 mV. The project's limit is 10 mV, so that three
sigma stays within 3% of the IF amplifier's 1.0 V linear swing and a DC-coupled back end needs no trim. The row
is missed. The amplifier carries the offset of both pairs, the fold and its mirror to if_out at unity gain.

## Noise

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench freezes the quad in
each switching state with a DC split of its bases, runs .noise at 100 MHz in both, and takes the conversion gain
from a running chain. The LO buffer's own noise is left out. The output noise is 33.5 nV/rtHz at tt, 31.1 at
slow_cold and 37.1 at fast_hot, and the five largest contributors, averaged in power over the two states, are
below. The bench names each by its instance, model and nets, as extraction renumbers devices, and sums a
device's parallel parts.

| device | printed as | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| XMF2 (if_amp fold) | xiff sg13_hv_pmos vdd pfold fold_drive vdd | 9.27 | 8.48 | 10.44 |
| XMF1 (if_amp fold) | xiff sg13_hv_pmos fold_mirror pfold vdd vdd | 9.04 | 8.31 | 9.99 |
| a unit of Q7 (mixer_core), three of four | xcoref npn13g2 b q6c q7ea vss and the like | 6.48 | 6.55 | below the fifth |
| XMT2B, XMT1A, XMT2A (if_amp tails) | xiff sg13_hv_nmos ... iif ... | below the fifth | below the fifth | 7.50, 7.45, 7.08 |

All figures are nV/rtHz at if_out, from the sign-off run. Q7's four units are separate devices on their own
emitters, so the bench lists each, where it listed Q7 whole before. The IF amplifier's fold and the input
stage's mirror set the figure: nf_ssb is 15.75, 14.69 and 17.15 dB at tt, slow_cold and fast_hot, up to
2.2 dB above the stretch limit of 15 dB.

## Model

model/comet_mixer.va is a Verilog-A model for OpenVAF with these terms: the RF and LO ports' input resistances,
the input stage's transconductance with third- and fifth-order terms, a charge term d(q3 v^3)/dt, an envelope
term and a smooth limit, tanh switching of the quad with a fitted switching voltage, one IF pole with the IF
transimpedance, and the IF amplifier's output limit around its output level. The envelope term is the RF
voltage times the rate of change of v^2 through two poles at 100 MHz, so it acts on the beat of two tones and
leaves a single tone alone. The charge term puts both third-order products in quadrature with one sign, the
envelope term with opposite signs.

The model bench (benches/model.tcl) fits one parameter set a corner from runs of the transistor chain at that
corner, with every block extracted. The cubic, charge and envelope terms come from the magnitude and phase of
both of the quad collectors' third-order products under two tones of -30 dBm at 5.80 and 5.82 GHz. gm, the
fifth-order term and the limit come from the collectors' IF current for one tone at -30 to -12 dBm, and a term
that these runs do not fix is left at its neutral value (the bench names it). The switching voltage comes from
the LO at -24 and -12 dBm, the IF pole from an .ac run of the IF path and the output limit from large 100 MHz
swings. The model is compared with the transistor chain on the gain at -30 dBm and on IIP3 at two tones of
-20 dBm, a level the fit never sees, on each product.

| parameter | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| rin | 51.3 | 51.7 | 52.3 | ohm |
| rlo | 65.1 | 57.8 | 74.9 | ohm |
| gm | 18.81 | 18.43 | 18.64 | mA/V |
| g3 | -0.239 | -0.449 | -0.087 | A/V3 |
| g5 | 9.18 | 8.41 | -11.9 | A/V5 |
| gq | -7.12 | -11.8 | -3.09 | pA s/V3 |
| ge | not fixed (0) | not fixed (0) | -49.4 | pA s/V2 |
| isat | 5.01 | not fixed (unlimited) | not fixed (unlimited) | mA |
| nin | 1 | 2 | 2 | |
| vsw | 28.0 | 25.4 | 33.4 | mV |
| zt | -1065 | -1147 | -1002 | V/A |
| fp | 492 | 465 | 465 | MHz |
| vsat | 1.157 | 0.955 | 1.230 | V |
| nout | 100 | 100 | 100 | |
| vout | 1.298 | 1.302 | 1.288 | V |

These come from the model bench of the sign-off run, each corner's own supply and temperature. Where the runs
do not fix a term the bench leaves it at its neutral value and says so. At -16 dBm the model gives 21.52, 21.89
and 21.07 dB against the transistor chain's 21.59, 22.21 and 21.08 dB (tt, slow_cold, fast_hot).

The same runs give the transistor chain's own two-tone figures, beside the model's, in dBm. The slope is the
growth of the product against the tone between -30 and -20 dBm, 3 dB per dB for a cubic.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| transistors at if_out: IIP3 at -30 dBm, 80 / 140 MHz product | -1.88 / -2.90 | -4.62 / -5.83 | 0.64 / -0.67 |
| transistors at if_out: IIP3 at -20 dBm, 80 / 140 MHz product | -1.71 / -3.97 | -6.26 / -9.12 | 0.79 / -1.18 |
| transistors at if_out: slope, dB per dB | 2.96 / 3.21 | 3.36 / 3.67 | 2.97 / 3.10 |
| transistors at the collectors: IIP3 at -30 dBm | -1.56 / -1.60 | -4.19 / -4.22 | 2.12 / 2.07 |
| transistors at the collectors: IIP3 at -20 dBm | -0.78 / -0.78 | -1.87 / -1.86 | 2.13 / 2.13 |
| model: IIP3 at -30 dBm | -2.73 / -2.66 | -4.22 / -4.17 | 2.09 / 1.96 |
| model: IIP3 at -20 dBm | -2.17 / -2.11 | -4.18 / -4.12 | 1.43 / 1.36 |
| transistors: IIP2, 20 MHz beat at -20 dBm | 19.4 | 4.0 | 31.2 |

At slow_cold the chain's products at if_out are worse than the collectors' and steeper than a cubic, because
the IF amplifier clips at the top of its swing at 3.0 V: driven alone at the collectors' swing, its own
products lie only 6.6 dB under the chain's at -30 dBm and 4.0 dB over them at -20 dBm on the worse product
(doc/failures.md). The one-sided clip also sets the low IIP2 there. The model, fitted at the collectors, holds
the 80 MHz product at -20 dBm within 2 dB at tt and fast_hot, and the 140 MHz product at tt only.

IIP2 over mismatch and the P1dB of the transistor chain are make targets outside CI. They were run on the tree
before the blocks were drawn (mixer_core extracted, the other blocks schematics), not again on this one:
over 10 mismatch samples at tt the transistor chain's IIP2 spans 17.0 to 25.0 dBm, with a sigma of 2.45 dB
(`make iip2`, the two_tone bench at -20 dBm a tone), against 20.2 dBm without mismatch. The same samples give
an IIP3 at -20 dBm of -3.27 to -1.67 dBm on the 80 MHz product and -5.62 to -3.60 dBm on the 140 MHz product.
The input P1dB from a transistor level sweep (-20 to -4 dBm, each corner's own point, `make p1db-sweep`)
stands beside the model's:

| P1dB | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| transistors, level sweep | -9.98 | -11.87 | -8.92 | dBm |
| model, sign-off run before the blocks were drawn | -10.27 | -12.32 | -9.10 | dBm |
| model, this sign-off run | -9.80 | -11.78 | -9.11 | dBm |

Both are set by the IF output clipping, and the model lies 0.2 to 0.5 dB under the transistors. Past -6 dBm
the fast_hot model's gain folds over, because its fifth-order term is negative there and the runs fix no
current limit; that lies outside the -30 to -12 dBm that the fit reads.

![gain against RF input power](compression.png)

## Curves

![conversion gain against temperature](gain_temperature.png)

![S11 against frequency](s11_frequency.png)

Every block's layout is shown in doc/layout.md.

## Open items

These stand in signoff/pending, which CI prints, with their figures.

- quad_trough misses at -40 C (9.34 uA at slow_cold against 20 uA). The current that charges the emitter
  capacitance at A and B at each LO crossing sets it, and the compression row holds the -16 dBm gain within
  0.63 dB of the -30 dBm gain.
- if_flatness misses at 19 of 27 points with the IF amplifier drawn (0.437 dB at worst, 0.239 dB at tt,
  27 C, 3.3 V).
- if_level_sigma reads 13.1 to 15.6 mV against 10 mV.
- if_amp_margin misses at every corner (-3.95 to +3.39 dB against 10 dB), iip3_error at slow_cold (+2.08 dB
  against 2 dB) and iip3_error_upper at slow_cold and fast_hot (+5.00 and +2.54 dB).
- The stretch rows iip3 (-4.22 dBm from the model) and iip3_transistor (-5.83 dBm) miss at slow_cold, and
  nf_ssb misses at tt and fast_hot (up to 17.15 dB).
- The crossings (`make crossings`, outside CI, doc/crossings.md) were last run before the blocks were drawn.
  There if_flatness read 0.333 dB and the IF gain +0.47 dB at ss_bcs, 125 C, 3.0 V, and quad_trough missed at
  -40 C.
