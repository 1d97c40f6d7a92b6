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

Every figure comes from one run of `.ci/run` on a clean clone of the tree of this datasheet, which calls
`signoff run signoff/mixer.toml -j 8`. In that run mixer_core is simulated from its extracted layout
(capacitance only) and the bias, rail, LO buffer and IF amplifier from their schematics with estimated wire
loads. The sign-off labels these figures "schematic" because not every block is extracted. Model figures come
from the Verilog-A model that the same run fitted at each corner. Minimum and maximum are taken over the three
corners and every supply and temperature that the row sweeps. Typical is tt at 27 C and 3.3 V, or the row's
own point where it names one.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| S11 at the rf pin | 5.0 to 6.5 GHz, 3.0 and 3.6 V | -15.09 dB | -14.80 dB | -13.11 dB | at most -10 dB | extracted core | s11 |
| conversion gain | RF 5.8 GHz at -30 dBm, IF 100 MHz | 17.83 dB | 19.48 dB | 20.37 dB | at least 15 dB | extracted core | conversion |
| gain spread | all corners, supplies and temperatures | | 2.54 dB | | at most 4 dB | extracted core | conversion |
| gain after start-up | 10 us supply ramp, each corner's own point | 19.08 dB | 19.41 dB | 19.50 dB | at least 15 dB | extracted core | startup |
| LO-to-RF isolation | 5.7 GHz, 10 mismatch samples a corner | 67.8 dB | 69.4 dB (worst sample) | 88.0 dB | at least 35 dB | extracted core | isolation |
| peak Vce of any npn13G2 | 3.6 V, RF -16 dBm, LO on | 1.364 V | 1.377 V | 1.417 V | at most 1.5 V | extracted core | vce |
| supply power | 3.3 V, 27 C, tt, LO on, RF off | | 33.9 mW | | at most 40 mW | extracted core | power |
| phase margin, least of every loop | each corner's own point | 56.6 deg | 57.1 deg | 58.5 deg | at least 45 deg | extracted core | loop |
| input P1dB | each corner's own point | -9.04 dBm | -8.68 dBm | -7.74 dBm | at least -16 dBm | model | model |
| model gain less transistor gain | -30 dBm | -0.024 dB | -0.024 dB | -0.023 dB | within 1 dB | model and extracted core | model |
| IIP3 (stretch) | 5.80 and 5.82 GHz, -20 dBm a tone | -5.52 dBm | 3.38 dBm | 3.38 dBm | at least -4 dBm (missed) | model | model |
| SSB noise figure (stretch, estimate) | quad frozen in each state, LO buffer noise left out | 15.45 dB | 16.60 dB | 18.17 dB | at most 15 dB (missed) | extracted core | noise |

The project adds rows of its own, judged in the same run.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| gain compression | -16 dBm gain less -30 dBm gain, 3.0 V | -0.25 dB | -0.09 dB | +0.17 dB | at least -1 dB | extracted core | compression |
| quad trough current | least current at A and B, RF -16 dBm, 3.6 V | 0.25 uA | 4.85 uA | 23.3 uA | at least 20 uA (missed) | extracted core | vce |
| quad collector common mode | during conversion | 2.048 V | 2.170 V | 2.246 V | 1.9 to 2.45 V | extracted core | conversion |
| IF amplifier gain | differential collectors to if_out, 1 MHz, whole chain | -0.023 dB | -0.018 dB | -0.016 dB | within 0.3 dB | extracted core | if_path |
| IF path flatness | span from 1 Hz to 100 MHz, current at the quad collectors to if_out, whole chain | 0.068 dB | 0.069 dB | 0.685 dB | at most 0.2 dB (missed at 12 of 27 points) | extracted core | if_path |
| IF output level, sigma | 10 mismatch samples, LO on, RF off | 11.3 mV | 11.3 mV | 11.8 mV | at most 10 mV (missed) | extracted core | level |
| model IIP3 less transistor IIP3 | 5.80 and 5.82 GHz, -20 dBm a tone | -3.89 dB | +1.22 dB | +1.61 dB | within 2 dB (missed) | model and extracted core | model |
| transistor IIP3 (stretch) | 5.80 and 5.82 GHz, -20 dBm a tone | -1.63 dBm | 2.16 dBm | 2.16 dBm | at least -4 dBm | extracted core | model |

The IF path rows run at 3.0, 3.3 and 3.6 V and -40, 27 and 125 C at every corner. The flatness is met at each
corner's own point (0.069, 0.114 and 0.076 dB at tt, slow_cold and fast_hot) and misses hot on the slow
corners (0.685 dB at slow_cold, 125 C, 3.6 V), where the IF amplifier droops at 100 MHz, and cold on the fast
one (0.223 dB at fast_hot, -40 C, 3.0 V), where it peaks.

The drawn core measures 187.7 by 93.2 um (17,529 um2). Area is reported only.

## IF output level

if_out sits at 1.297 V at tt, 27 C and 3.3 V during conversion, 1.299 V at slow_cold and 1.290 V at fast_hot
(conversion bench, each corner's own point). The level is the bias's vref, filtered in the IF amplifier by
100 kohm and 9.6 pF and copied by a follower loop onto the return of the p-side gain resistor. No current enters
the gain network, and no capacitor sits in the signal path.

Over 10 mismatch samples (level bench) the level spans 1.281 to 1.319 V at tt, 1.281 to 1.320 V at slow_cold and
1.277 to 1.314 V at fast_hot, a sigma of 11.3, 11.5 and 11.8 mV. The project's limit is 10 mV, so that three sigma
stays within 3% of the IF amplifier's 1.0 V linear swing and a DC-coupled back end needs no trim. The row is
missed after three recorded attempts. What remains is vref's own spread (its PMOS mirror and the CTAT branch)
and the IF amplifier's offset, each near 8 to 9 mV.

## Noise

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench freezes the quad in
each switching state with a DC split of its bases, runs .noise at 100 MHz in both, and takes the conversion gain
from a running chain. The LO buffer's own noise is left out. The output noise is 28.8 nV/rtHz at tt, 25.9 at
slow_cold and 33.1 at fast_hot, and the five largest contributors, averaged in power over the two states, are
below. The bench names each by its instance, model and nets, as extraction renumbers devices, and sums a
device's parallel parts.

| device | printed as | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Q7 (mixer_core) | xcoref npn13g2 b q6c q7e vss | 10.43 | 10.03 | 11.01 |
| Q6 (mixer_core) | xcoref npn13g2 q6c q6c q6e vss | 10.13 | 9.67 | 10.75 |
| R2N (if_amp gain network) | xiff rppd neg out vss | 9.18 | 8.34 | 10.20 |
| R2P (if_amp gain network) | xiff rppd pos level vss | 9.03 | 8.22 | 10.02 |
| R1N (if_amp gain network) | xiff rppd inn neg vss | 7.67 | 6.97 | |
| XMX (if_amp output mirror) | xiff sg13_hv_nmos drive mirror vss vss | | | 8.68 |

All figures are nV/rtHz at if_out, from the sign-off run. The input stage's mirror and the 5 kohm units of the
difference amplifier set the figure: nf_ssb is 16.60, 15.45 and 18.17 dB at tt, slow_cold and fast_hot, 0.45 to
3.2 dB above the stretch limit of 15 dB.

## Model

model/comet_mixer.va is a Verilog-A model for OpenVAF with these terms: the RF and LO ports' input resistances,
the input stage's transconductance with third- and fifth-order terms, an envelope term and a smooth limit,
tanh switching of the quad with a fitted switching voltage, one IF pole with the IF transimpedance, and the IF
amplifier's output limit around its output level. The envelope term is the RF voltage times the rate of change
of v^2 through two poles at 100 MHz, so it acts on the beat of two tones and leaves a single tone alone.

The model bench (benches/model.tcl) fits one parameter set a corner from runs of the transistor chain at that
corner, with mixer_core extracted. The third-order term and the envelope term come from the in-phase and
quadrature parts of the quad collectors' 80 MHz product under two tones of -30 dBm at 5.80 and 5.82 GHz. gm,
the fifth-order term and the limit come from the collectors' IF current for one tone at -30 to -12 dBm, and a
term that these runs do not fix is left at its neutral value (the bench names it). The switching voltage comes
from the LO at -24 and -12 dBm, the IF pole from an .ac run of the IF path and the output limit from large
100 MHz swings. The model is compared with the transistor chain on the gain at -30 dBm and on IIP3 at two
tones of -20 dBm, a level the fit never sees.

| parameter | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| rin | 53.7 | 56.3 | 52.1 | ohm |
| rlo | 66.1 | 58.7 | 76.1 | ohm |
| gm | 17.73 | 16.64 | 18.53 | mA/V |
| g3 | -0.221 | 0.00006 | -0.230 | A/V3 |
| g5 | 79.9 | 30.9 | 67.0 | A/V5 |
| ge | -1.34 | -8.92 | 1.62 | nA s/V3 |
| isat | 1.73 | not fixed (unlimited) | 1.76 | mA |
| nin | 2.54 | | 2.46 | |
| vsw | 23.9 | 21.7 | 28.8 | mV |
| zt | -891 | -961 | -830 | V/A |
| fp | 282 | 275 | 267 | MHz |
| vsat | 1.067 | 0.951 | 1.138 | V |
| nout | 100 | 100 | 8.8 | |
| vout | 1.297 | 1.299 | 1.290 | V |

These come from the model bench of the sign-off run, each corner's own supply and temperature. At slow_cold
the one-tone levels do not fix a current limit, so the bench leaves isat at its neutral value and says so. At
-16 dBm the model gives 19.37, 19.61 and 19.02 dB against the transistor chain's 19.38, 19.63 and 19.03 dB (tt,
slow_cold, fast_hot).

The same runs give the transistor chain's own two-tone figures at if_out, two tones of -20 dBm, beside the
model's:

| figure | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| transistors: IIP3, 80 MHz product against the 100 MHz tone | 2.16 | -1.63 | 1.21 | dBm |
| transistors: IIP3, 140 MHz product against the 120 MHz tone | 4.24 | 0.41 | 0.08 | dBm |
| transistors: IIP2, 20 MHz beat against the 100 MHz tone | 30.1 | 33.6 | 25.8 | dBm |
| transistors: IIP3 at the quad collectors, 80 MHz | -0.77 | -4.01 | 3.51 | dBm |
| model: IIP3, 80 MHz | 3.38 | -5.52 | 2.82 | dBm |
| model: IIP3, 140 MHz | 3.72 | -5.12 | 3.21 | dBm |

The model's IIP3 is within 2 dB of the transistors' at tt and fast_hot and 3.9 dB low at slow_cold. The
input stage's products are mostly in quadrature with the tones, and the IF amplifier makes quadrature
products of its own that cancel most of them at if_out, which the model does not hold (doc/failures.md).

Over 10 mismatch samples at tt the transistor chain's IIP2 spans 19.7 to 45.9 dBm, worst 19.68 dBm, with a
sigma of 8.62 dB (`make iip2`, the two_tone bench at -20 dBm a tone), against 30.1 dBm without mismatch: a
mismatched quad sets the beat that the DC-coupled IF passes. The same samples give an IIP3 of 0.80 to
2.87 dBm.

The input P1dB from the model and from a transistor level sweep (-20 to -4 dBm, each corner's own point,
`signoff sim signoff/mixer.toml level_sweep --corner CORNER`, as `make p1db-sweep` runs it):

| P1dB | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| transistors, level sweep | -8.06 | -9.14 | -7.49 | dBm |
| model, sign-off run | -8.68 | -7.74 | -9.04 | dBm |

The transistor chain's gain rises by up to 0.36 dB before it compresses (slow_cold, -12 dBm), and its P1dB is
set by the IF output clipping. The model's is set by its input-stage terms and the IF amplifier's output
limit together, and lies 0.6 to 1.6 dB from the transistors'.

![gain against RF input power](compression.png)

## Curves

![conversion gain against temperature](gain_temperature.png)

![S11 against frequency](s11_frequency.png)

The layout of mixer_core is shown in doc/layout.md.

## Open items

These stand in signoff/pending, which CI prints.

- quad_trough: 4.8 uA at tt, 27 C and 0.25 uA at slow_cold, -40 C against 20 uA. The current that charges the
  emitter capacitance at A and B at each LO crossing sets it, and the compression row holds the -16 dBm gain
  within 0.25 dB of the -30 dBm gain.
- if_level_sigma: 11.3 to 11.8 mV against 10 mV, after three attempts.
- if_flatness: 0.685 dB at worst, missed at 12 of 27 points away from the corners' own points, after three
  attempts.
- iip3_error: -3.89 dB at slow_cold against 2 dB, after three attempts; the stretch row iip3 misses there too
  (-5.52 dBm from the model, -1.63 dBm on the transistors).
- The S11 row of the drawn core's own configuration is not judged, because the s11 bench runs the whole chain
  and the other blocks are not drawn. The same S11 on the extracted core is met (worst -13.11 dB).
- nf_ssb (stretch): 15.45 to 18.17 dB against 15 dB.
- if_flatness at the crossing ff_wcs, 125 C: 0.48 dB (`make crossings`, outside CI).
