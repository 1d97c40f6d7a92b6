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
point named in the table). Every block is drawn (layout/NAME.tcl), and every bench of that run simulates all
five blocks extracted: Magic's extraction, capacitance only, with each MOS's fingers joined into one device
and, outside the core, coupling capacitors under 0.3 fF moved to ground at both ends (layout/fingers.tcl,
doc/failures.md, Layout). Only the routes between the blocks are estimates, in comet_mixer.spice. Model rows
come from the Verilog-A model that the same run fitted at each corner. `make tt` repeats the tt runs of the
transistor benches. doc/datasheet.md gives minimum, typical and maximum of every row.

| row | limit | tt figure | status | netlist | bench and point |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -15.06 dB | met at every corner (worst -13.05 dB) | extracted chain | s11, tt, 27 C, 3.0 and 3.6 V |
| gain | at least 15 dB | 21.86 dB | met at every corner (worst 20.45 dB) | extracted chain | conversion, tt, 27 C, 3.3 V |
| gain spread | at most 4 dB | 2.55 dB over all corners | met | extracted chain | gain and gain_peak rows |
| lo_rf_isolation | at least 35 dB | 69.2 dB, worst of 10 samples | met at every corner (worst 67.5 dB) | extracted chain | isolation, tt, mismatch samples 1-10 |
| vce_peak | at most 1.5 V | 1.385 V | met at every corner (worst 1.423 V) | extracted chain | vce, tt, 27 C, 3.6 V |
| p1db | at least -16 dBm | -9.80 dBm | met at every corner (worst -11.78 dBm) | model | model, tt, 27 C, 3.3 V |
| model_agreement | within 1 dB | -0.017 dB | met at every corner (-0.020 to -0.015 dB) | model against extracted chain | model, tt, 27 C, 3.3 V, -30 dBm |
| power | at most 40 mW | 31.6 mW | met | extracted chain | power, tt, 27 C, 3.3 V |
| startup | at least 15 dB | 21.78 dB | met at every corner (worst 21.13 dB) | extracted chain | startup, tt, 27 C, 3.3 V |
| function_tt | at least 15 dB | 21.86 dB | met | extracted chain | conversion, tt, 27 C, 3.3 V |
| function | at least 15 dB | 21.86 dB | met at every corner (worst 21.21 dB) | extracted chain | conversion, each corner's own supply and temperature |
| stability | at least 45 deg | 47.3 deg | met at every corner (worst 46.1 deg) | extracted chain | loop, tt, 27 C, 3.3 V |
| iip3 (stretch) | at least -4 dBm | -2.73 dBm | missed at slow_cold (-4.22 dBm) | model | model, tt, 27 C, 3.3 V, two tones of -30 dBm, worse product |
| nf_ssb (stretch) | at most 15 dB | 15.75 dB (estimate) | missed at tt and fast_hot (14.69 to 17.15 dB) | extracted chain | noise, tt, 27 C, 3.3 V |

The drawn blocks have a configuration of their own, signoff/mixer_core.toml: all five DRC clean (the kit's
KLayout deck) and LVS matched, capacitance extracted, the layout fault caught, and its S11 row judged on the
whole chain with every block extracted (met, worst -13.05 dB at slow_cold, 125 C). The blocks are mixer_core
17,609 um2, lo_buffer 9,335 um2, rail 42,759 um2, if_amp 64,119 um2 and bias 89,010 um2 (reported only).
doc/layout.md has each block's picture, matching and centroid table and the extracted capacitance against the
estimates it replaced.

The same run catches both planted circuit faults (tests/faults), each drawn as a slip in layout/bias.tcl with
its schematic line edited to match. A start-up pull-up whose gate strap is drawn to vdd leaves the chain off
after the supply ramp and fails the startup row. The bias's injection NMOS drawn with twenty fingers instead
of two starves the quad at large signal, so the fitted model's P1dB fails the p1db row.

The project adds its own rows in signoff/mixer.toml, judged in the same run:

| row | limit | tt figure | status | netlist | bench and point |
|---|---|---|---|---|---|
| if_flatness | at most 0.2 dB | 0.239 dB | missed at 19 of 27 points (worst 0.437 dB at fast_hot, 125 C, 3.0 V) | extracted chain | if_path, tt, 27 C, 3.3 V |
| if_gain | within 0.3 dB | -0.017 dB | met at every point (-0.028 to +0.163 dB) | extracted chain | if_path, tt, 27 C, 3.3 V |
| if_input_cm | 1.73 to 2.49 V | 2.04 V | met at every point (1.83 to 2.18 V) | extracted chain | conversion, tt, 27 C, 3.3 V |
| compression | at least -1 dB | +0.26 dB | met at every point (-0.14 to +0.63 dB) | extracted chain | compression, tt, 27 C, 3.0 V |
| quad_trough | at least 20 uA | 32.8 uA | missed at -40 C (9.34 uA at slow_cold) | extracted chain | vce, tt, 27 C, 3.6 V |
| if_level_sigma | at most 10 mV | 13.8 mV | missed (13.1 to 15.6 mV) | extracted chain | level, tt, mismatch samples 1-10 |
| gain_sigma | at most 0.3 dB | 0.223 dB | met | extracted chain | conversion, tt, 27 C, 3.3 V, mismatch samples 1-10 |
| iip3_error | within 2 dB | -0.46 dB | missed at slow_cold (+2.08 dB; +0.64 dB at fast_hot) | model against extracted chain | model, tt, 27 C, 3.3 V, two tones of -20 dBm, 80 MHz product |
| iip3_error_upper | within 2 dB | +1.86 dB | missed at slow_cold and fast_hot (worst +5.00 dB at slow_cold) | model against extracted chain | model, tt, 27 C, 3.3 V, two tones of -20 dBm, 140 MHz product |
| iip3_transistor (stretch) | at least -4 dBm | -2.90 dBm | missed at slow_cold (-5.83 dBm) | extracted chain | model, tt, 27 C, 3.3 V, two tones of -30 dBm, worse product |
| if_amp_margin | at least 10 dB | +1.51 dB | missed at every corner (-3.95 to +3.39 dB) | extracted chain | model, tt, 27 C, 3.3 V, least of both products at -30 and -20 dBm |

The IF path rows and if_input_cm run at every supply and temperature that the gain row runs, 27 points.
Beside the rows the benches print figures that no row judges, at tt, 27 C unless named: the LO drive at the
quad bases (0.243 V peak differential at 3.3 V), the IF output level (1.298 V), the five largest noise
contributors, named by instance, model and nets (the IF amplifier's two fold PMOS, then units of Q7), the
model's gain at -16 dBm beside the transistor chain's, each block's share of the supply power (the IF
amplifier 21.0 mW, the LO buffer 4.6 mW, the core 4.0 mW, the bias 1.9 mW, the rail 0.1 mW), the transistor
chain's IIP2 (19.4 dBm), the IIP3 of each product at -30 and -20 dBm a tone with the slope between, for the
transistors at if_out, the collectors and the model, and the margin of each loop, each broken inside the whole
chain at a device found by its nets (IF signal 47.3 deg, IF output current 80.1 deg, rail 75.5 deg at 1.4 mA
and 79.0 deg at 3.5 mA, CTAT 69.6 deg), with the PTAT core's loop of positive feedback at -9.96 dB at most.
The isolation bench reads down to about 117 dB, where the end points of its window leak twice the LO
frequency into the LO bin, and the solver's own floor is near 167 dB (`make isolation-floor`, tt, 27 C, 3.3 V,
on the schematics before the blocks were drawn), so every isolation figure above lies well clear of both.

Open items, with their figures or reasons, are listed in signoff/pending, which CI prints. The crossings of
process, passives, supply and temperature outside the three corners are run by `make crossings`, outside CI.
doc/crossings.md holds their figures from the tree before the blocks were drawn, and they were not run again on
this tree. doc/port_note.md says what changed from the original design.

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

`make tt` exits non-zero while a row that it runs is missed. With every block extracted, if_flatness misses at
tt, 27 C (0.239 dB), so it does.
`make signoff` runs the model bench too, which takes 8 to 11 minutes a corner on at most two cores with every
block extracted (it prints its own minutes).
`.ci/run` runs the tests, builds the layout and the model, runs `signoff run` on every configuration in
signoff/, prints the open items and its elapsed minutes: 45 on a clean clone with every block extracted,
over the 30 that CI aims at (listed as ci_minutes). The IP holds no logic, so there is no logic bench, no Verilog and no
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
