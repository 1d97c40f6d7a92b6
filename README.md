# comet-mixer

comet-mixer is the 5.8 GHz receive downconverter of a Doppler and FMCW radar chip in IHP SG13G2. A Gilbert
micromixer input stage (npn13G2, rsil) takes 50 ohm single-ended RF. A current-injected switching quad with
rppd loads mixes it with a -9 dBm, 5.7 GHz LO from a limiting npn13G2 buffer. A constant-gm PTAT bias with
start-up sets every current, an LDO holds the quad and LO loads at 2.6 V, and an sg13_hv CMOS amplifier gives
a DC-coupled single-ended IF (DC to 100 MHz) into 1 kohm || 2 pF. The supply is 3.0 to 3.6 V, 3.3 V typical.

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

## Results

Every row of the specification, from one run of `make signoff` on the tree as committed, which calls
`signoff run signoff/mixer_core.toml` and `signoff run signoff/mixer.toml` as .ci/run does (bench, corner and
point named in the table). mixer_core is drawn (layout/mixer_core.tcl) and every bench of that run simulates
its extracted netlist, with capacitance only. The bias, rail, LO buffer and IF amplifier stay schematics with
estimated wire loads, and the wire loads outside the core sit in comet_mixer.spice. The sign-off's table
therefore labels each figure "schematic", because not every block of the run is extracted. Model rows come
from the Verilog-A model that the same run fitted at each corner. `make tt` repeats the tt runs of the
transistor benches. doc/datasheet.md gives minimum, typical and maximum of every row.

| row | limit | tt figure | status | netlist | bench and point |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -15.56 dB | met at every corner (worst -13.31 dB) | extracted core | s11, tt, 27 C, 3.0 and 3.6 V |
| gain | at least 15 dB | 21.76 dB | met at every corner (worst 20.24 dB) | extracted core | conversion, tt, 27 C, 3.3 V |
| gain spread | at most 4 dB | 2.71 dB over all corners | met | extracted core | gain and gain_peak rows |
| lo_rf_isolation | at least 35 dB | 68.8 dB, worst of 10 samples | met at every corner (worst 67.2 dB) | extracted core | isolation, tt, mismatch samples 1-10 |
| vce_peak | at most 1.5 V | 1.381 V | met at every corner (worst 1.420 V) | extracted core | vce, tt, 27 C, 3.6 V |
| p1db | at least -16 dBm | -10.27 dBm | met at every corner (worst -12.32 dBm) | model | model, tt, 27 C, 3.3 V |
| model_agreement | within 1 dB | -0.024 dB | met at every corner (-0.027 to -0.022 dB) | model against extracted core | model, tt, 27 C, 3.3 V, -30 dBm |
| power | at most 40 mW | 31.7 mW | met | extracted core | power, tt, 27 C, 3.3 V |
| startup | at least 15 dB | 21.68 dB | met at every corner (worst 20.99 dB) | extracted core | startup, tt, 27 C, 3.3 V |
| function_tt | at least 15 dB | 21.76 dB | met | extracted core | conversion, tt, 27 C, 3.3 V |
| function | at least 15 dB | 21.76 dB | met at every corner (worst 21.09 dB) | extracted core | conversion, each corner's own supply and temperature |
| stability | at least 45 deg | 52.3 deg | met at every corner (worst 52.2 deg) | extracted core | loop, tt, 27 C, 3.3 V |
| iip3 (stretch) | at least -4 dBm | -2.37 dBm | missed at slow_cold (-4.07 dBm) | model | model, tt, 27 C, 3.3 V, two tones of -30 dBm, worse product |
| nf_ssb (stretch) | at most 15 dB | 15.70 dB (estimate) | missed at tt and fast_hot (14.62 to 17.10 dB) | extracted core | noise, tt, 27 C, 3.3 V |

The drawn core has a configuration of its own, signoff/mixer_core.toml: DRC clean (the kit's KLayout deck), LVS
matched, capacitance extracted, and the layout fault caught. Its S11 row is open, because the s11 bench runs
the whole chain and the other blocks are not drawn. The same S11 on the extracted core is -15.56 dB at tt,
27 C and -13.31 dB at worst. The core is 187.7 x 93.2 um (17,529 um2, reported only). doc/layout.md has the
floorplan, the matching and the extracted capacitance against the estimates it replaced.

The same run catches both planted circuit faults (tests/faults). A start-up pull-up whose gate is tied the
wrong way leaves the chain off after the supply ramp and fails the startup row. The bias's injection mirror
drawn as ten units instead of one starves the quad at large signal, so the fitted model's P1dB fails the
p1db row.

The project adds its own rows in signoff/mixer.toml, judged in the same run:

| row | limit | tt figure | status | netlist | bench and point |
|---|---|---|---|---|---|
| if_flatness | at most 0.2 dB | 0.105 dB | missed at 4 of 27 points, all at 125 C (worst 0.267 dB at fast_hot, 3.0 V) | extracted core | if_path, tt, 27 C, 3.3 V |
| if_gain | within 0.3 dB | -0.016 dB | met at every point (-0.027 to +0.159 dB) | extracted core | if_path, tt, 27 C, 3.3 V |
| if_input_cm | 1.73 to 2.49 V | 2.04 V | met at every point (1.83 to 2.17 V) | extracted core | conversion, tt, 27 C, 3.3 V |
| compression | at least -1 dB | +0.23 dB | met at every point (-0.12 to +0.58 dB) | extracted core | compression, tt, 27 C, 3.0 V |
| quad_trough | at least 20 uA | 37.3 uA | missed at -40 C (8.97 uA at slow_cold) | extracted core | vce, tt, 27 C, 3.6 V |
| if_level_sigma | at most 10 mV | 16.1 mV | missed (15.1 to 18.3 mV) | extracted core | level, tt, mismatch samples 1-10 |
| iip3_error | within 2 dB | +0.10 dB | missed at slow_cold (+2.67 dB; +1.21 dB at fast_hot) | model against extracted core | model, tt, 27 C, 3.3 V, two tones of -20 dBm, 80 MHz product |
| iip3_error_upper | within 2 dB | +2.21 dB | missed at every corner (worst +5.24 dB at slow_cold) | model against extracted core | model, tt, 27 C, 3.3 V, two tones of -20 dBm, 140 MHz product |
| iip3_transistor (stretch) | at least -4 dBm | -2.92 dBm | missed at slow_cold (-5.87 dBm) | extracted core | model, tt, 27 C, 3.3 V, two tones of -30 dBm, worse product |
| if_amp_margin | at least 10 dB | +2.46 dB | missed at every corner (-2.35 to +3.46 dB) | extracted core | model, tt, 27 C, 3.3 V, least of both products at -30 and -20 dBm |

The IF path rows and if_input_cm run at every supply and temperature that the gain row runs, 27 points.
Beside the rows the benches print figures that no row judges, at tt, 27 C unless named: the LO drive at the
quad bases (0.250 V peak differential at 3.3 V, 0.178 V at slow_cold, -40 C and 0.348 V at fast_hot, 125 C),
the IF output level (1.296 V), the five largest noise contributors, named by instance, model and nets (Q7 and
Q6 of the core, then the IF amplifier's fold PMOS and Re7), the model's gain at -16 dBm beside the transistor
chain's, each block's share of the supply power (the IF amplifier 21.1 mW, the LO buffer 4.6 mW, the core
4.0 mW, the bias 1.9 mW, the rail 0.1 mW), the transistor chain's IIP2 (20.2 dBm; 4.0 dBm at slow_cold), the
IIP3 of each product at -30 and -20 dBm a tone with the slope between, for the transistors at if_out, the
collectors and the model, and the margin of each loop, each broken inside the whole chain at a device found by
its nets (IF signal 52.3 deg, IF output current 84.4 deg, rail 75.9 deg at 1.4 mA and 79.5 deg at 3.5 mA, CTAT
79.3 deg), with the PTAT core's loop of positive feedback at -9.96 dB at most. The isolation bench reads down to
about 117 dB, where the end points of its window leak twice the LO frequency into the LO bin, and the solver's
own floor is near 167 dB (`make isolation-floor`, tt, 27 C, 3.3 V, schematic), so every isolation figure above
lies well clear of both.

Open items, with their figures or reasons, are listed in signoff/pending, which CI prints. The crossings of
process, passives, supply and temperature outside the three corners are run by `make crossings`, outside CI,
and doc/crossings.md holds their figures. On this tree every crossing meets the locked rows; if_flatness
(0.333 dB) and if_gain (+0.47 dB) miss at ss_bcs, 125 C, 3.0 V and quad_trough at -40 C, which are listed as
crossing_if_flatness, crossing_if_gain and crossing_quad_trough. doc/port_note.md says what changed from the original
design.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI, Magic, KLayout, netgen,
tclsh 8.6 and `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make tt               # the layouts, then the whole chain at the typical corner, every bench, figures printed
make test             # the project's own tests
make gds              # build/gds/NAME.gds for every block, from layout/NAME.tcl
make layout           # the GDS, then the sign-off's extraction with each MOS's fingers joined (build/joined)
make signoff          # the model, then both configurations, the drawn core's and the chain's
make crossings        # the blocks' shortest benches at the corner crossings, outside CI
make input-range      # the IF amplifier's input common-mode range at all 27 points, outside CI
make isolation-floor  # the isolation bench's numerical floor, outside CI
make iip2             # IIP2 of two -20 dBm tones over 10 mismatch samples at tt, worst and sigma, outside CI
make p1db-sweep       # the transistor chain's P1dB at each corner's own point, outside CI
make png              # redraws every block's picture, doc/NAME_layout.png
make model            # build/model/comet_mixer.osdi from model/comet_mixer.va (OpenVAF)
make plots            # redraws the datasheet's plots from a sign-off run (PLOT_RUN=build/signoff/mixer)
```

`make tt` exits non-zero while a row that it runs is missed; at tt, 27 C every one of them is met.
`make signoff` runs the model bench too, which takes 4 to 7.5 minutes a corner on at most two cores (it prints its own
minutes).
`.ci/run` runs the tests, builds the layout and the model, runs `signoff run` on every configuration in
signoff/, prints the open items and its elapsed minutes. The IP holds no logic, so there is no logic bench, no Verilog and no
OpenROAD flow.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block: mixer_core (input stage and quad, flat), lo_buffer, bias, rail, if_amp, comet_mixer |
| layout | the Magic script of each block and the procedures they share (draw.tcl), the plot script, the script that joins MOS fingers in an extracted netlist (fingers.tcl) and the one that sums a net's wiring capacitance (wiring.tcl) |
| benches | ngspice decks, one for each row of the specification, the IF path, the IF level, compression, the isolation floor, two tones and the transistor level sweep; ports.inc, gain.inc and two_tone.inc, which they share; the command benches for the loops (loop.tcl) and the model (model.tcl); the noise bench's ranking script; the netlist reader that finds devices by their nets (netlist.tcl) and the one ngspice run that the command benches share (deck.tcl) |
| model | the Verilog-A model (comet_mixer.va) and the arithmetic of its fit (fit.tcl) |
| signoff | the configurations, the cells they share, the locked limits (equal copies) and the pending list |
| crossings | the corner crossings, a configuration that CI does not run |
| tests | netlist and deck checks, planted faults and their cases |
| doc | the datasheet and its plots (plots.tcl draws them), the port note, the design review table, the design failures, the layout notes and the crossings |

## Ports

| pin | function | level |
|---|---|---|
| vdd, vss | supply and substrate | 3.0 to 3.6 V |
| rf | single-ended RF input, 50 ohm, on-chip 4 pF MIM DC block | DC-free |
| lop, lon | LO, two 50 ohm sources in antiphase, -12 dBm each at 5.7 GHz, on-chip DC blocks and 50 ohm terminations | DC-free |
| if_out | single-ended IF, DC-coupled, into 1 kohm to vss in parallel with 2 pF | 1.30 V DC |
