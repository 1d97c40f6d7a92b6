# Port note

comet-mixer is a port of the SiGe micromixer described in "A SiGe Micromixer for 2.4/5.2/5.7-GHz Multiband
WLAN Applications" (Microwave and Optical Technology Letters, vol. 41, 2004). The original was built in a
0.8 um SiGe BiCMOS process and measured on wafer at 3.3 V (Section 3). We keep its signal path: the
single-to-differential input stage of Q5, Q6 and Q7 with series resistors R1 and R2, current injection into
the quad, a CMOS amplifier that turns the differential IF into a single-ended one, a 100 MHz IF and a -9 dBm
LO (Sections 2 and 3). The port targets one band at 5.8 GHz, a 3.0 to 3.6 V supply and -40 to 125 C in IHP
SG13G2, and most of the changes below follow from that range.

## Input stage

The input stage keeps the original's topology and its resistive match, where each branch is its series
resistor plus 1/gm. The article uses R1 = R2 = 24 ohm with 1/gm = 69 ohm (Section 2). That leaves the stage
nearly undegenerated, and our IIP3 target is 2 dB above the article's figure, so we run each branch at
0.6 mA (1/gm about 43 ohm at 27 C) and give the resistors the larger share. We count the npn13G2's own emitter
resistance (about 7 ohm at Nx=4) and r_B/beta (about 3 ohm) in each 100 ohm branch, so R1 is about 47 ohm of
rsil. Q6 and Q7 carry matched emitter resistors Re (about 30 ohm), which degenerate the mirror's noise, and
R2 = R1 - Re (about 17 ohm). Q5's base has a 2 pF MIM to ground, fed from vcb through about 1 kohm of rppd,
and the rf pin has a 4 pF MIM DC block. The branch current is PTAT, so 1/gm holds over temperature, while the
rsil share brings rsil's corner and tempco into the match and the gain (gain spread 2.71 dB against 4 dB).

## Supply and headroom

The original ran from 3.3 V alone. Our supply spans 3.0 to 3.6 V, and every npn13G2 must stay at or below
1.5 V collector-emitter, the specification's limit. Q7 sits under the quad, and its Vce is the quad emitter
level plus the LO ripple at A and B. Q5 needs about 0.36 V of Vce to keep its base-collector junction below
0.5 V forward. By hand calculation this leaves a window of 50 to 70 mV at -40 C for the quad emitter level,
so that level must track Vbe with a flat offset (see Bias).

The quad and LO loads hang from a 2.6 V rail rather than from vdd. With the loads on vdd, the 0.6 V supply
range would move every quad collector by 0.6 V, which this window cannot take. The sg13_hv MOS devices take
the rest of vdd: the injection sources, the rail's pass device, the bias mirrors and the IF amplifier. The
highest Vce of any npn13G2 is 1.423 V (vce bench, slow_cold, 125 C, 3.6 V, RF at -16 dBm, extracted chain).

## Bias

The article does not describe its bias network. Ours is a constant-gm PTAT core, with the delta-Vbe of a
unit and an 8x npn13G2 across an rppd resistor, 10 uA a branch at 27 C, and cascoded sg13_hv PMOS mirrors.
A weak PMOS pull-up (below 1 uA) kicks the core out of its zero-current state, and the core's own NMOS
mirror then shuts the kick off. The startup row shows the chain converting after a 10 us supply ramp
(21.13 dB worst, fast_hot, extracted chain).

The signal path runs on PTAT currents, so gm holds over temperature. Q5 carries 0.417 mA at slow_cold, -40 C,
0.592 mA at tt, 27 C and 0.872 mA at fast_hot, 125 C (conversion bench, each corner's own supply, extracted
core). A Vbe-over-rppd CTAT current, held by a local loop, is added to PTAT units to give a temperature-flat
current. That flat current sets vref (1.30 V), the level shifts and the IF output level.

Three replicas set the bias voltages.

- vcb comes from a quarter-scale copy of the Q5, R1, R2, Q6 and Re stack (one Nx=1 device for each Nx=4
  device, four resistors in series for each one), fed by 15 PTAT units, so it tracks both Vbe drops and the
  PTAT current. A fixed
  vcb cut the diode branch off at -40 C on an early block bench (doc/failures.md).
- vqb is Vbe(quad) + Vbe(Q7) + 0.40 V, where the 0.40 V is the flat current in rppd. A PTAT offset would
  reach 0.57 V at 125 C and put Q7 at 1.6 V.
- vlob is one Vbe plus 1.20 V of flat drop. It biases the LO pair's bases through their 50 ohm
  terminations.

vqb and vlob are driven by PMOS followers whose gate-source voltage is cancelled by a replica follower.
The rail is an LDO with a 240/0.45 um sg13_hv PMOS pass device and an NMOS-input error amplifier. It holds
vcc at twice vref with an rppd divider of equal halves, and has 38 pF of MIM decoupling. The pass device is
sized for ss, 125 C, 3.0 V and 3.5 mA of load, where it is weakest.

## Resistors

The article does not name its resistor types. We use two of the kit's.

- rsil (7 ohm/sq, about +3100 ppm/K) for R1, R2, Re, their copies in the vcb replica and the 50 ohm LO
  terminations. Its low sheet resistance keeps these small resistors short and adds little capacitance at
  the rf pin. The replica uses the same rsil, so vcb follows the branch drops.
- rppd (260 ohm/sq, about +170 ppm/K) for the quad loads R_L (about 1 kohm), the LO buffer loads, the level
  shifts, the bias and rail resistors and the IF amplifier's degeneration and filter. Its low tempco keeps
  the load drop and the level shifts flat.

## Current injection

The original feeds part of the input stage's DC current from two diode-connected transistors, Q8 and Q9, so
the quad's current can drop and its loads Rx and Ry can grow (Section 2). We inject with sg13_hv PMOS on
vdd, mirrored from the bias's 12.5 uA, three copies a side. That gives 38 uA into each of A and B, 6% of the
branch (37.5 uA at tt, 27 C, 3.6 V, vce bench, extracted chain). PMOS sources need no HBT headroom, which the
window above has already spent.

The injection is kept small because the class-AB input branch dips at large signal, and the review of the
plan showed that 20% injection starves the quad at -16 dBm (R1 in doc/design_review.rst). The quad's trough
current meets the 20 uA we aim for at 27 and 125 C but not at -40 C (row quad_trough, 37.3 uA at tt, 27 C
and 8.97 uA at slow_cold, -40 C). The trough comes from the current that charges the emitter capacitance at
the LO crossings, not from the injection, and the compression row holds the -16 dBm gain within 0.58 dB of
the -30 dBm gain at every corner.

## IF stage

The original converts the differential IF to single-ended in a CMOS differential amplifier (Section 2). The
companion upconverter in "A Monolithic 5.2-GHz Single-Ended Input and Single-Ended Output GaInP/GaAs HBT
Upconversion Gilbert Mixer with Integrated Oscillator" does it with a passive LC current combiner (Section
2). That works only near its resonance, and our IF reaches down to DC, so we keep an active stage.

if_amp is an sg13_hv CMOS differential-difference amplifier. Two NMOS pairs, each degenerated by 1.5 kohm
of rppd between its tails, share one folded cascode and a common-source NMOS output with a PMOS current
source. The first pair takes the quad collectors on its gates, so no resistor loads them and R_L alone sets
the core's gain. The second takes if_out and vref, each lifted by about 1 V by matched PMOS followers, since
its gates would otherwise sit below an NMOS threshold at the bottom of the swing. The loop sets the second
pair's input equal to the first's, so the gain is the ratio of two matched pairs, 0 dB, and their curvature
cancels. The tails run on 0.45 mA of PTAT current, and the output source on 3.6 mA of flat current. The path
is DC-coupled from the quad collectors to if_out, with no capacitor in it, and drives 1 kohm in parallel with
2 pF.

The output level is the bias's vref (1.30 V), filtered by 100 kohm and 9.6 pF inside the amplifier. The
output sits at 1.296 V at tt, 27 C. Its sigma over 10 mismatch samples is 15.1 to 18.3 mV over the corners
(level bench), against the project's 10 mV, since the amplifier carries its pairs' and fold's offset to
if_out at unity gain. The quad collectors sit at 1.83 to 2.17 V over all 27 points, and a DC sweep puts the
amplifier's input range at 1.62 to 2.59 V at worst (row if_input_cm, 1.73 to 2.49 V).

On the whole chain, from a current at the quad collectors, the IF gain is -0.016 dB, and the span of the IF
path from 1 Hz to 100 MHz is 0.105 dB at tt and within 0.2 dB at 23 of 27 points, but reaches 0.267 dB at
fast_hot, 125 C, 3.0 V (if_path bench, sign-off run). At slow_cold and 3.0 V the second pair's level shift runs
out of room at the top of a large swing, so at two tones of -20 dBm the amplifier's own products reach the
chain's (row if_amp_margin, doc/failures.md).

## LO buffer

The original drives its quad through a single-to-differential stage of the same kind as the RF input
(Section 2). Our LO arrives as two 50 ohm sources in antiphase at -12 dBm each (-9 dBm in total, the
original's LO level), with on-chip 1 pF DC blocks and 50 ohm rsil terminations to vlob. A resistively
loaded npn13G2 pair with about 200 ohm rppd loads on the rail and a 1.5 mA PTAT tail limits the LO and feeds
the quad bases through 1 pF MIMs. The bases are biased from vqb through 2 kohm of rppd.

The drive at the quad bases is PTAT so the switching stays alike cold and hot. It is 0.173 V peak
differential at slow_cold, -40 C, 0.243 V at tt, 27 C and 0.337 V at fast_hot, 125 C (conversion bench,
each corner's own supply, extracted chain). 0.173 V is about 9 VT, and an ideal tanh pair at that drive loses about 0.2 dB
against a square LO.

## Figures

The original's figures are the article's measurements (Section 3, LO -9 dBm, IF 100 MHz). Ours come from
one run of `make signoff` (`signoff run signoff/mixer.toml`), in which every block is simulated from its
extracted layout (capacitance only, MOS fingers joined, couplings under 0.3 fF moved to ground outside the
core) and only the routes between blocks are estimates. P1dB and IIP3 come
from the Verilog-A model that the same run fitted at each corner with its model bench, which also runs the
transistor chain with two tones.

| figure | original, 0.8 um SiGe | comet-mixer | bench and point |
|---|---|---|---|
| RF and IF | 5.7 GHz to 100 MHz (also 2.4 and 5.2 GHz) | 5.8 GHz to 100 MHz | |
| conversion gain | 25 dB at 5.7 GHz | 21.86 dB, 20.45 to 22.99 dB over all points | conversion, tt, 27 C, 3.3 V, and the gain row |
| S11 | below -18 dB, DC to 20 GHz | -15.06 dB (highest over 5.0 to 6.5 GHz), -13.05 dB at the worst point | s11, tt, 27 C, and slow_cold, 125 C, 3.0 V |
| input P1dB | -14 dBm | -9.8 dBm, -11.8 dBm at the worst corner (model) | model, tt and slow_cold |
| IIP3 | -6 dBm | -2.7 dBm, -4.2 dBm at the worst corner (model); -2.9 and -5.8 dBm on the transistors | model, tt and slow_cold, two tones of -30 dBm, worse product |
| SSB noise figure | not given | 15.8 dB (estimate), 14.7 to 17.1 dB over corners | noise, tt, 27 C, 3.3 V, quad frozen in each state |
| LO-RF isolation | 47 dB at 5.7 GHz | 69.2 dB, 67.5 dB at the worst corner | isolation, worst of 10 mismatch samples, tt and fast_hot |
| supply | 3.3 V | 3.0 to 3.6 V | |
| power | not given | 31.6 mW | power, tt, 27 C, 3.3 V, LO on, RF off |
| LO level | -9 dBm | -9 dBm (-12 dBm a side) | |

The gain falls by 1.7 dB from -40 to 125 C at each corner (3.3 V), and moves by up to 0.36 dB with the
supply, most at 125 C (doc/gain_temperature.png). Our P1dB is set by the IF amplifier's output swing, not by the input
stage. The IIP3 rows read two tones of -30 dBm at 5.80 and 5.82 GHz, where the products grow as a cubic's,
and take the worse of the two products. At slow_cold the transistor chain's figure is lower than the
model's, because the IF amplifier adds products of its own there.

The gap in gain is not split here, because the article gives neither its load resistors nor its IF
amplifier's gain. Ours follows from R_L of about 1 kohm on the 2.6 V rail and a 0 dB IF amplifier. Our S11
is set mostly by the shunt capacitance at the pad, the DC block's bottom plate and the diode branch
(doc/failures.md). Its curves over frequency are in doc/s11_frequency.png. The noise estimate is led by the
IF amplifier's fold PMOS, then the units of the input stage's Q7.
