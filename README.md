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

Every row of the specification, at the typical corner (tt, 27 C), from the schematic with estimated wire
loads. No cell is drawn yet, so no figure comes from an extracted layout. Each figure comes from one run of
`signoff run signoff/mixer.toml` (bench, corner and point named in the table); `make tt` repeats the tt runs.

| row | limit | tt figure | status | bench and point |
|---|---|---|---|---|
| s11 | at most -10 dB | -14.2 dB | met at every corner (worst -12.4 dB) | s11, tt, 27 C, 3.0 and 3.6 V |
| gain | at least 15 dB | 19.4 dB | met at every corner (worst 18.4 dB) | conversion, tt, 27 C, 3.3 V |
| gain spread | at most 4 dB | 1.75 dB over all corners | met | gain and gain_peak rows |
| lo_rf_isolation | at least 35 dB | 71.1 dB, worst of 10 samples | met at every corner (worst 69.9 dB) | isolation, tt, mismatch samples 1-10 |
| vce_peak | at most 1.5 V | 1.378 V | met at every corner (worst 1.420 V) | vce, tt, 27 C, 3.6 V |
| p1db | at least -16 dBm | not built | open: the model is later work | model |
| model_agreement | within 1 dB | not built | open: the model is later work | model |
| power | at most 40 mW | 27.0 mW | met | power, tt, 27 C, 3.3 V |
| startup | at least 15 dB | 19.3 dB | met at every corner (worst 19.0 dB) | startup, tt, 27 C, 3.3 V |
| function_tt | at least 15 dB | 19.4 dB | met | conversion, tt, 27 C, 3.3 V |
| function | at least 15 dB | 19.4 dB | met at every corner (worst 19.2 dB) | conversion, each corner's own supply and temperature |
| stability | at least 45 deg | 58.7 deg | met at every corner (worst 57.6 deg) | loop, tt, 27 C, 3.3 V |
| iip3 (stretch) | at least -4 dBm | not built | open: the model is later work | model |
| nf_ssb (stretch) | at most 15 dB | 25.7 dB (estimate) | missed | noise, tt, 27 C, 3.3 V |

The project adds its own rows in signoff/mixer.toml:

| row | limit | tt figure | status | bench and point |
|---|---|---|---|---|
| if_flatness | at most 0.2 dB | 0.03 dB | met at every corner | if_path, tt, 27 C, 3.3 V |
| if_gain | within 0.3 dB | -0.07 dB | met at every corner | if_path, tt, 27 C, 3.3 V |
| if_input_cm | 1.9 to 2.45 V | 2.17 V | met at every corner (2.05 to 2.24 V) | conversion, tt, 27 C, 3.3 V |
| quad_trough | at least 20 uA | 3.4 uA | missed (-0.7 uA at -40 C) | vce, tt, 27 C, 3.6 V |

Open items, with their figures or reasons, are listed in signoff/pending, which CI prints. The corner figures
above come from the same sign-off run; the crossings outside the three corners have not been run yet.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI, tclsh 8.6 and `signoff`, the
project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

```
make tt      # the whole chain at the typical corner, every bench, figures printed
make test    # the project's own tests
```

`make tt` exits non-zero while a row that it runs is missed; today that is quad_trough from the vce bench.
`make signoff` runs the whole sign-off (about 8 minutes on 8 cores), and `.ci/run` runs the tests, the
sign-off and prints the open items.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block: input_stage, quad, mixer_core, lo_buffer, bias, rail, if_amp, comet_mixer |
| benches | ngspice decks, one for each row of the specification and for the IF path |
| signoff | the configuration, the locked limits (an equal copy) and the pending list |
| tests | netlist and deck checks, planted faults and their cases |
| doc | the design review table and the design failures |

## Ports

| pin | function | level |
|---|---|---|
| vdd, vss | supply and substrate | 3.0 to 3.6 V |
| rf | single-ended RF input, 50 ohm, on-chip 4 pF MIM DC block | DC-free |
| lop, lon | LO, two 50 ohm sources in antiphase, -12 dBm each at 5.7 GHz, on-chip DC blocks and 50 ohm terminations | DC-free |
| if_out | single-ended IF, DC-coupled, into 1 kohm to vss in parallel with 2 pF | 1.28 V DC |
