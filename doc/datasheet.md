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

Every figure comes from one run, `signoff run signoff/mixer.toml -j 6 --out build/full-mixer2`, on the tree of
this datasheet. In that run mixer_core is simulated from its extracted layout (capacitance only) and the bias,
rail, LO buffer and IF amplifier from their schematics with estimated wire loads. The sign-off labels these
figures "schematic" because not every block is extracted. Model figures come from the Verilog-A model that the
same run fitted at each corner. Minimum and maximum are taken over the three corners and every supply and
temperature that the row sweeps. Typical is tt at 27 C and 3.3 V, or the row's own point where it names one.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| S11 at the rf pin | 5.0 to 6.5 GHz, 3.0 and 3.6 V | -15.09 dB | -14.80 dB | -13.11 dB | at most -10 dB | extracted core | s11 |
| conversion gain | RF 5.8 GHz at -30 dBm, IF 100 MHz | 18.18 dB | 19.46 dB | 20.28 dB | at least 15 dB | extracted core | conversion |
| gain spread | all corners, supplies and temperatures | | 2.09 dB | | at most 4 dB | extracted core | conversion |
| gain after start-up | 10 us supply ramp, each corner's own point | 19.16 dB | 19.38 dB | 19.38 dB | at least 15 dB | extracted core | startup |
| LO-to-RF isolation | 5.7 GHz, 10 mismatch samples a corner | 67.8 dB | 69.4 dB (worst sample) | 88.0 dB | at least 35 dB | extracted core | isolation |
| peak Vce of any npn13G2 | 3.6 V, RF -16 dBm, LO on | 1.364 V | 1.377 V | 1.417 V | at most 1.5 V | extracted core | vce |
| supply power | 3.3 V, 27 C, tt, LO on, RF off | | 31.0 mW | | at most 40 mW | extracted core | power |
| phase margin, least of every loop | each corner's own point | 57.6 deg | 57.9 deg | 58.9 deg | at least 45 deg | extracted core | loop |
| input P1dB | each corner's own point | -10.26 dBm | -8.92 dBm | -8.92 dBm | at least -16 dBm | model | model |
| model gain less transistor gain | -30 dBm | -0.011 dB | -0.011 dB | +0.004 dB | within 1 dB | model and extracted core | model |
| IIP3 (stretch) | 5.80 and 5.82 GHz, -20 dBm a tone | -5.49 dBm | 3.45 dBm | 3.45 dBm | at least -4 dBm | model | model |
| SSB noise figure (stretch, estimate) | quad frozen in each state, LO buffer noise left out | 15.69 dB | 16.63 dB | 18.02 dB | at most 15 dB | extracted core | noise |

The project adds rows of its own, judged in the same run.

| parameter | condition | min | typ | max | limit | netlist | bench |
|---|---|---|---|---|---|---|---|
| gain compression | -16 dBm gain less -30 dBm gain, 3.0 V | -0.23 dB | -0.09 dB | +0.16 dB | at least -1 dB | extracted core | compression |
| quad trough current | least current at A and B, RF -16 dBm, 3.6 V | 0.25 uA | 4.85 uA | 23.3 uA | at least 20 uA (missed) | extracted core | vce |
| quad collector common mode | during conversion | 2.048 V | 2.170 V | 2.246 V | 1.9 to 2.45 V | extracted core | conversion |
| IF amplifier gain | differential collectors to if_out, 1 MHz | -0.019 dB | -0.015 dB | -0.014 dB | within 0.3 dB | schematic | if_path |
| IF amplifier droop | 1 to 100 MHz | 0.015 dB | 0.068 dB | 0.117 dB | at most 0.2 dB | schematic | if_path |
| IF output level, sigma | 10 mismatch samples, LO on, RF off | 11.2 mV | 11.2 mV | 11.7 mV | at most 10 mV (missed) | extracted core | level |
| model IIP3 less transistor IIP3 | 5.80 and 5.82 GHz, -20 dBm a tone | -6.31 dB | +1.57 dB | +1.57 dB | within 2 dB (missed) | model and extracted core | model |
| transistor IIP3 (stretch) | 5.80 and 5.82 GHz, -20 dBm a tone | 0.82 dBm | 1.88 dBm | 1.88 dBm | at least -4 dBm | extracted core | model |

The drawn core measures 187.7 by 93.2 um (17,529 um2). Area is reported only.

## IF output level

if_out sits at 1.297 V at tt, 27 C and 3.3 V during conversion, 1.300 V at slow_cold and 1.288 V at fast_hot
(conversion bench, each corner's own point). The level is the bias's vref, filtered in the IF amplifier by
100 kohm and 9.6 pF and copied by a follower loop onto the return of the p-side gain resistor. No current enters
the gain network, and no capacitor sits in the signal path.

Over 10 mismatch samples (level bench) the level spans 1.282 to 1.319 V at tt, 1.283 to 1.322 V at slow_cold and
1.275 to 1.309 V at fast_hot, a sigma of 11.2, 11.6 and 11.7 mV. The project's limit is 10 mV, so that three sigma
stays within 3% of the IF amplifier's 1.0 V linear swing and a DC-coupled back end needs no trim. The row is
missed after three recorded attempts. What remains is vref's own spread (its PMOS mirror and the CTAT branch)
and the IF amplifier's offset, each near 8 to 9 mV.

## Noise

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench freezes the quad in
each switching state with a DC split of its bases, runs .noise at 100 MHz in both, and takes the conversion gain
from a running chain. The LO buffer's own noise is left out. The output noise at tt is 28.9 nV/rtHz, and the
five largest contributors, averaged in power over the two states, are:

| device | tt | slow_cold | fast_hot |
|---|---|---|---|
| Q7 (mixer_core) | 10.4 | 9.64 | 11.21 |
| Q6 (mixer_core) | 10.1 | 9.29 | 10.95 |
| R2N (if_amp gain network) | 9.15 | 8.01 | 10.37 |
| R2P (if_amp gain network) | 9.06 | 7.95 | 10.29 |
| R1P (if_amp gain network) | 7.64 | 6.70 (R1N) | 8.70 |

All figures are nV/rtHz at if_out. The input stage's mirror and the 5 kohm units of the difference amplifier
now set the figure, which sits 0.7 to 3 dB above the stretch limit of 15 dB.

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
| gm | 17.72 | 16.64 | 18.53 | mA/V |
| g3 | -0.224 | -0.0053 | -0.233 | A/V3 |
| g5 | 89.4 | 42.6 | 74.6 | A/V5 |
| ge | -1.34 | -8.92 | 1.62 | nA s/V3 |
| isat | 1.70 | 1.46 | 1.72 | mA |
| vsw | 23.9 | 21.6 | 28.8 | mV |
| zt | -891 | -954 | -832 | V/A |
| fp | 276 | 219 | 308 | MHz |
| vsat | 1.051 | 0.787 | 1.191 | V |
| vout | 1.297 | 1.300 | 1.288 | V |

These come from `signoff sim signoff/mixer.toml model --corner CORNER`, each corner's own supply and
temperature. At -16 dBm the model gives 19.35, 19.30 and 19.19 dB against the transistor chain's 19.36, 19.23
and 19.21 dB (tt, slow_cold, fast_hot). Its P1dB is set by the IF amplifier's output limit.

The same runs give the transistor chain's own two-tone figures at if_out, two tones of -20 dBm:

| figure | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| IIP3, 80 MHz product against the 100 MHz tone | 1.88 | 0.82 | 1.46 | dBm |
| IIP3, 140 MHz product against the 120 MHz tone | 4.50 | 1.43 | 0.49 | dBm |
| IIP2, 20 MHz beat against the 100 MHz tone | 18.7 | 18.0 | 17.0 | dBm |
| IIP3 at the quad collectors, 80 MHz | -0.77 | -4.01 | 3.50 | dBm |
| model IIP3, 80 MHz | 3.45 | -5.49 | 2.92 | dBm |

The model's IIP3 is within 2 dB of the transistors' at tt and fast_hot and 6.3 dB low at slow_cold. The
input stage's products are mostly in quadrature with the tones, and the IF amplifier makes quadrature
products of its own that cancel most of them at if_out, which the model does not hold (doc/failures.md).

![gain against RF input power](compression.png)

## Curves

![conversion gain against temperature](gain_temperature.png)

![S11 against frequency](s11_frequency.png)

The layout of mixer_core is shown in doc/layout.md.

## Open items

These stand in signoff/pending, which CI prints.

- quad_trough: 4.8 uA at tt, 27 C and 0.25 uA at slow_cold, -40 C against 20 uA. The current that charges the
  emitter capacitance at A and B at each LO crossing sets it, and the compression row holds the -16 dBm gain
  within 0.23 dB of the -30 dBm gain.
- if_level_sigma: 11.2 to 11.7 mV against 10 mV, after three attempts.
- The S11 row of the drawn core's own configuration is not judged, because the s11 bench runs the whole chain
  and the other blocks are not drawn. The same S11 on the extracted core is met (worst -13.11 dB).
- nf_ssb (stretch): 15.7 to 18.0 dB against 15 dB.
