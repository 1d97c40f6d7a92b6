# Design failures

Each entry is a failure met while building the first cut: what failed, the cause and the fix.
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

## Quad

- **The quad's trough current is 3.4 uA at tt with the RF at -16 dBm, against the 20 uA we aim for.** The
  branches themselves dip only to 76 uA (Q5) and 82 uA (Q7). With the injection removed the trough is still
  7.1 uA, so the dip comes from the current that charges the capacitance at A and B as the emitters follow
  the LO crossings, not from the injection. Not fixed yet. The row quad_trough stays open with its figure.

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

## Benches

- **The noise bench stopped with 'no data saved for Noise analysis'.** The transient's .save list applies to
  every analysis of the deck. The deck now clears it with `delete all` before the noise runs, and carries the
  transient's gain across plots in a control variable.
