Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation. The table keeps each
finding, its severity, the fix as built and the run that shows it. Runs are rows or printed figures of
``signoff run signoff/mixer.toml`` unless named otherwise. The R rows were first shown on the schematic, the
cells with estimated wire loads. Since mixer_core is drawn, "extracted core" marks figures from runs that
simulate its extracted netlist with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - R1
     - high
     - Injection starves the quad at -16 dBm when the class-AB branch dips.
     - Injection is 30 uA a side (8% of the branch), three PMOS copies of the bias's 10 uA.
     - Not closed. The vce bench prints the trough: 3.4 uA at tt, 27 C, 3.6 V, and -0.7 uA at -40 C, against
       20 uA (row quad_trough, pending). The branches dip only to 76 and 82 uA at tt, and the trough is
       7.1 uA with no injection, so the displacement current at A and B sets it, not the injection. With
       the core extracted, 4.8 uA at tt, 27 C and 0.23 uA at slow_cold, -40 C; see C1.
   * - R2
     - high
     - Q7's peak Vce reaches 1.5 V at -40 C; a PTAT level shift fails hot.
     - vqb = Vbe(quad) + Vbe(Q7) + 0.40 V, the 0.40 V from the flat current in rppd; Q5-Q7 at Nx=4, quad at
       Nx=2.
     - vce bench, tt, 27 C, 3.6 V: Q7 peaks at 1.339 V, every npn13G2 at 1.378 V. Row vce_peak at all three
       corners and temperatures: worst 1.420 V.
   * - R3
     - high
     - The rail drops out at ss, 3.0 V, 125 C, full load.
     - PMOS pass device of 240/0.45 um sized for that case; load range 1.4-3.5 mA in the loop bench.
     - Row gain at slow_cold, 3.0 V, 125 C: 18.4 dB. Rail dropout 0.18 V at ss, 125 C, 3.5 mA in a block
       sandbox run; the sign-off's loop bench checks both load extremes.
   * - R4
     - medium
     - An NMOS follower cannot swing the IF output at 3.0 V.
     - Common-source NMOS output with a PMOS current source, closed in a four-resistor difference amplifier.
     - if_path bench at every corner; the 100 MHz full-scale swing at 3.0 V, slow_cold, is still short of
       1.0 V (compression near 0.85 V peak in a block sandbox run) and is left for the corner work.
   * - R5
     - medium
     - The IF amplifier's input common-mode floor has no margin hot.
     - Input common-mode range 1.9-2.45 V.
     - Row if_input_cm: 2.17 V at tt, 27 C; 2.05 to 2.24 V over the corners (conversion bench).
   * - R6
     - high
     - The branch budget left out r_E, r_B/beta and the mirror's Re.
     - R1 and R2 from the branch equation, Nx=4 for Q5-Q7, Re on Q6 and Q7, trimmed on the s11 bench.
     - conversion bench at tt, 27 C, 3.3 V: Q5 carries 0.366 mA and Q7 0.371 mA. s11 at tt: -14.2 dB.
   * - R7
     - high
     - Q5's base had no RF ground.
     - 2 pF MIM on Q5's base, fed from vcb through about 1 kohm of rppd.
     - Rows s11 (worst -12.4 dB) and lo_rf_isolation (worst 69.9 dB over 30 samples). The ripple on vcb is
       not printed yet.
   * - R8
     - medium
     - The compression budget exceeded the IF amplifier's swing.
     - IF amplifier sized for 1 V peak; P1dB is a row of the model.
     - Not shown yet: the model bench is later work (rows p1db and model_agreement pending).
   * - R9
     - high
     - The gain spread left out the IF amplifier.
     - IF gain from a matched rppd ratio; droop below 0.2 dB at 100 MHz.
     - Rows if_gain (-0.07 dB at tt, within 0.005 dB over corners) and if_flatness (0.03 dB at tt, worst
       0.08 dB); gain spread 1.75 dB over all corners (schematic run of the first cut).
   * - R10
     - high
     - The start-up bench could not finish within CI.
     - One transient: 10 us ramp at a 1 ns maximum step, RF and LO switched on at 12 us, a 10 ns window.
     - startup bench at tt: 19.30 dB against 19.41 dB from the conversion bench, 0.11 dB apart. Each
       start-up run takes under a minute.

A second review of the plan found one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - S1
     - high
     - The rows that the specification sets on extracted transistors (S11, gain, spread, isolation) would be
       judged on the schematic, because the only configuration is of kind models and a drawn cell loses its
       wire loads.
     - mixer_core is drawn and takes its layout key from signoff/cells.toml, which both configurations
       include (see D4). Every chain row of signoff/mixer.toml simulates its extracted netlist, and a missing
       GDS voids every run. signoff/mixer_core.toml, of kind analog, checks DRC, LVS and extraction and holds
       the S11 row on the core.
     - ``signoff run signoff/mixer_core.toml``: DRC clean, LVS matched, capacitance extracted. Its S11 row
       stays open (pending row mixer_core:spec:s11) because the s11 bench runs the whole chain and the other
       blocks are not drawn. Its item s11/schematic, on the extracted core, is -13.15 dB at worst.

The review of the first cut read the landed cells at all three corners and found five more cases. C1 to C4
are closed here. C5, the IF amplifier's level path, is rebuilt, but its row on the level's spread is still
missed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - C1
     - medium
     - slow_cold, -40 C, 3.6 V, -16 dBm: Q5's least current is 30 uA against 21 uA of injection, and the
       charge of the emitter capacitance at the LO crossings takes the quad's collector sum at A below zero.
       The trough row measures that, not the starvation.
     - quad_trough stays a listed miss with this cause. The compression bench runs the chain at -30 and
       -16 dBm and prints the difference of the gains, judged by the row compression (at least -1 dB, 3.0 V,
       -40, 27 and 125 C, every corner). The vce bench takes the injection from KCL at A and B over the
       window and prints the feed of Q5 and Q7 above it as feed_margin_ua.
     - Row compression, extracted core: -0.20 to +0.17 dB at all nine points. feed_margin_ua at 3.6 V:
       8.3 uA at slow_cold, -40 C, 46 uA at tt, 27 C (vce bench). The KCL figure agrees with probes of the
       injection PMOS within 0.03 uA (sandbox, schematic, slow_cold, -40 C).
   * - C2
     - medium
     - The bias's CTAT loop was broken by no bench. With XCctat lost it crosses at 1.15 GHz with -4.5 deg of
       margin (sandbox, tt), while phase_margin_deg still read the rail's and the IF amplifier's margins.
     - The loop bench holds a whole comet_mixer and breaks the CTAT loop at XNfollow's gate, the way the IF
       amplifier's loops are broken. phase_margin_deg is the least of the rail, IF and CTAT margins. The bias
       is unchanged.
     - Row stability, extracted core: CTAT margin 79.3, 80.8 and 77.0 deg at tt, slow_cold and fast_hot
       (loop bench); 77.0 to 80.8 deg over 3.0 and 3.6 V and -40 and 125 C at every corner (schematic).
   * - C3
     - low
     - The LO drive at the quad bases is 9 to 10 VT, below the plan's cold floor.
     - The conversion bench prints lo_drive_v, the peak differential LO at the quad bases, at every corner.
       We keep the drive: 9 VT is enough for the gain, and the gain is highest when cold.
     - Extracted core, 3.3 V: 0.178 V at slow_cold, -40 C (9.1 VT) to 0.349 V at fast_hot, 125 C. Cold gain
       at slow_cold, -40 C: 19.39 dB on the schematic, the highest of that corner. An ideal tanh pair at
       9.1 VT loses 0.19 dB against a square LO. The noise estimate is 24.6 dB at slow_cold and 25.7 dB at
       tt, but it freezes the quad and cannot see noise during the crossings, so it does not settle the
       noise side.
   * - C4
     - low
     - The best isolation samples (103 dB, 0.77 uV of LO at the RF port) looked limited by vntol.
     - The isolation_floor bench runs the nominal chain at the sign-off's tolerances and again at
       reltol 1e-6, vntol 1e-9, abstol 1e-15, chgtol 1e-18 and a 0.5 ps step, and splits the floor into the
       solver's and the detector's parts. It runs outside CI (``make isolation-floor``).
     - Schematic, tt, 27 C, 3.3 V: nominal 115.9 dB at both tolerances, the solver floor 0.52 nV (167 dB),
       the detector floor 0.15 uV (117 dB) from the window's end points. The best sample sits 14 dB above
       the detector floor, the limit 80 dB below it. The detector is left as signed off.
   * - C5
     - medium
     - At tt the frozen-state noise at if_out was 83 nV/rtHz at 100 MHz, about 53 of it from the level loop
       and 54 from vref carried into the level current (nf_ssb 25.7 dB). Over 10 samples the IF output's
       DC level spread by 38 mV sigma while the quad collectors differed by at most 6 mV.
     - vref passes a 100 kohm, 9.6 pF filter in if_amp, and R2P returns to a level node that a follower
       loop holds at the filtered vref, so no current enters the gain network and the IF stays DC-coupled.
       The loop bench breaks the new loop at XMLB's gate. The noise bench ranks its five largest
       contributors. Row if_level_sigma holds the level's sigma over 10 samples to 10 mV.
     - First rebuild (noise bench, extracted core): 27.1 nV/rtHz at tt, nf_ssb 16.1 dB, with the
       level's sigma at 25.6, 20.8 and 33.8 mV (level bench). With the PTAT core split into separate
       HBTs and the IF amplifier's pair, fold and mirror lengthened, ``signoff run signoff/mixer.toml
       --out build/full-mixer2`` gives 28.9 nV/rtHz and nf_ssb 16.6 dB at tt (15.7 to 18.0 dB over the
       corners), led by Q7 and Q6 (10.4 and 10.1 nV/rtHz) and R2N, R2P and R1P of the gain network (9.1,
       9.1 and 7.6 nV/rtHz). Row if_level_sigma reads 11.2, 11.6 and 11.7 mV and stays missed after
       three recorded attempts (doc/failures.md). Row stability: IF signal loop 57.6 to 58.9 deg, level
       loop 77.0 to 77.5 deg, output current loop 80.2 to 88.8 deg. if_flatness 0.12 dB and if_gain
       -0.02 dB at worst.

The plan of the drawn core was reviewed once more before drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - D1
     - high
     - Probes inside a nested core name nothing once it is extracted, so every conversion and vce point
       would be voided.
     - mixer_core is one flat subcircuit holding the input stage's and the quad's devices under section
       labels. The benches probe xdut.xcore.NET and @q.xdut.xcore.xq5.qnpn13g2[ic].
     - conversion and vce benches on the extracted core at every corner: every probe resolves, Q5 0.366 mA
       and Q7 0.372 mA at tt, 27 C (schematic 0.366 and 0.371 mA). The flat schematic gave every tt figure
       of the chain unchanged (``make tt``).
   * - D2
     - medium
     - The estimated loads of wires outside the core would vanish with the drawing, and S11 would read about
       1.8 dB better than the silicon.
     - The pad and its wire on rf (35 fF), the IF routes (30 fF each) and the LO routes (15 fF each) sit in
       comet_mixer.spice. The core's own estimates went once it was drawn.
     - doc/layout.md compares the extracted capacitance with the estimates it replaced (rf 30.6 fF against
       25 fF, a 19.6 fF and b 19.8 fF against 20 fF). S11 at tt, 27 C: -14.8 dB on the extracted core,
       -14.2 dB on the schematic.
   * - D3
     - medium
     - The DC-block MIM was netlisted top plate first on rf, the other way round from the drawing.
     - ``xcdc x_in rf cap_cmim``, bottom plate on the pin. The LO buffer's input blocks now put the bottom
       plate on the pin and its coupling MIMs put it on the buffer's collector.
     - LVS of mixer_core matches (26 devices, 11 ports).
   * - D4
     - medium
     - Only S11 was bound to the extracted core. Without the layout key, the other chain rows would pass on
       a core that had lost its wire loads.
     - signoff/cells.toml holds [library] and the core's [[cell]] with its layout key, and both
       configurations include it. .ci/run builds the GDS first.
     - A missing GDS voids every chain run ("there is no file build/gds/mixer_core.gds", seen once when the
       GDS was being rewritten during a run). The run folders' cells.spice hold the extracted core.
   * - D5
     - medium
     - The loop bench never opened the CTAT loop.
     - As C2.
     - As C2.

The review of the drawn core and the model (E) and the review of the plan for linearity and drawing (F) found
the cases below. E2 to E5, F1, F3 and F5 are worked here. F4 follows with the noise figure, and E1, E6, E7
and F2 with the drawing of every block, in the tables after this one. Each "shown by" names its run; "sign-off run" is
``signoff run signoff/mixer.toml -j 8`` as .ci/run calls it on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - E2
     - high
     - Two tones at 5.80 and 5.82 GHz, -25 dBm each, gave a transistor IIP3 of +0.2 dBm at tt and -3.3 dBm at
       slow_cold, where the model said 18.2 and 1.2 dBm: its cubic was fitted from one-tone compression,
       which the chain does not show below -10 dBm.
     - The model's third-order and envelope terms are fitted from the in-phase and quadrature parts of the
       quad collectors' 80 MHz product under two tones of -30 dBm. The model bench runs the transistor chain
       at two tones of -20 dBm, a level the fit never sees, prints iip3_transistor_dbm, the 140 MHz
       product's figure and iip2_transistor_dbm, runs the model at the same tones and prints iip3_error_db.
       Project rows iip3_error (within 2 dB) and iip3_transistor (stretch, at least -4 dBm).
     - Sign-off run: transistors 2.16, -1.63 and 1.21 dBm, model 3.38, -5.52 and 2.82 dBm at tt,
       slow_cold and fast_hot; iip3_error +1.22, -3.89 and +1.61 dB. The row misses at slow_cold after three recorded attempts and is listed
       (doc/failures.md, Model). iip3_transistor is met at every corner.
   * - E3
     - medium
     - The model's P1dB had no transistor point (-7.38 dBm from the model at tt, about -8.1 dBm on the
       transistors).
     - ``make p1db-sweep`` runs the level_sweep bench, the transistor chain from -20 to -4 dBm at each
       corner's own point, outside CI. The datasheet gives its P1dB beside the model's.
     - level_sweep at tt, slow_cold and fast_hot (``signoff sim signoff/mixer.toml level_sweep --corner
       CORNER``, the commands that ``make p1db-sweep`` runs): -8.06, -9.14 and -7.49 dBm. Model, sign-off
       run: -8.68, -7.74 and -9.04 dBm.
   * - E4
     - medium
     - The IF path bench ran the amplifier alone on ideal vcc, vref and iif and read 1 and 100 MHz only. On
       the whole chain the IF gain peaked 0.20 dB above its 1 Hz value near 15 MHz.
     - if_path drives AC current into the quad collectors of the whole chain through the real loads, and
       if_flatness is the span of the gain from 1 Hz to 100 MHz. It then read 0.202 dB at tt. The level
       follower is three times wider (1/gm under 140 ohm at the level node), and the IF amplifier's first
       stage, fold and tail run on the flat current (doc/failures.md, IF amplifier).
     - Sign-off run: if_flatness 0.069, 0.114 and 0.076 dB at the corners' own points; supply power
       33.9 mW at tt (31.0 mW before). The row now runs at every supply and temperature of the gain row and
       misses at 12 of 27 points (0.685 dB at slow_cold, 125 C, 3.6 V), after three recorded attempts;
       listed. At the crossing ff_wcs, 125 C, 3.6 V the span is 0.479 dB (listed as crossing_if_flatness).
   * - E5
     - medium
     - A DC-coupled IF passes the second-order beat of two tones, and no bench printed it.
     - The model bench prints iip2_transistor_dbm from the 20 MHz beat at every corner. ``make iip2`` runs the
       two_tone bench over 10 mismatch samples at tt and prints the worst and the sigma, outside CI.
     - Sign-off run: IIP2 30.1, 33.6 and 25.8 dBm at tt, slow_cold and fast_hot. ``make iip2``: worst 19.68 dBm,
       sigma 8.62 dB over 10 samples at tt.
   * - F1
     - high
     - A memoryless cubic cannot hold both the chain's one-tone flatness and its two-tone IM3.
     - The input stage gains a fifth-order term and an envelope term, the RF voltage times the rate of change
       of v^2 through two poles at 100 MHz, which acts on the beat of two tones and leaves one tone alone.
       g3 and the envelope term come from the collectors' two-tone current at -30 dBm; gm, g5 and the limit
       from one tone at -30 to -12 dBm, by tcllib's math::optimize (min_bound_1d and nelderMead).
     - Sign-off run: at -16 dBm the model gives 19.37, 19.61 and 19.02 dB against the transistors' 19.38,
       19.63 and 19.03 dB at tt, slow_cold and fast_hot; model_agreement -0.024 dB at every corner. IIP3 as E2;
       P1dB as E3.
   * - F3
     - high
     - Probes by device name die with extraction, and the loop bench ran the rail's and the IF amplifier's
       loops on standalone copies.
     - benches/loop.tcl writes one deck of the whole chain and breaks every loop in it at a device that it
       finds by its gate, drain and source nets in $SIGNOFF_NETLIST: the IF signal, level and output current
       loops, the bias's CTAT loop, the rail at 1.4 and 3.5 mA through its pass device (made by loading vcc),
       and the PTAT core's loop of positive feedback, whose largest gain it prints. The noise bench names its
       contributors by instance, model and nets and sums a device's parallel parts.
     - Sign-off run: least margin 57.1, 58.5 and 56.6 deg at tt, slow_cold and fast_hot (IF signal loop);
       the PTAT loop's largest gain -9.96, -9.94 and -10.00 dB, at DC. Noise contributors printed as instance,
       model and nets at every corner.
   * - F5
     - medium
     - A separate two-tone deck and more model runs would overrun the 30-minute CI.
     - The transistor two-tone runs live in the model bench; the fit's one-tone levels take 4 ps steps;
       .ci/run prints its elapsed minutes.
     - .ci/run on a clean clone: 22 minutes on 8 cores (about 29 before); the model bench 287, 399 and
       341 s at tt, slow_cold and fast_hot within it.

The review of the linearity and loops on the chain (H) and the review of the plan for noise and
linearity (J), with F4 from the review before, led to the reworked input stage and the IF amplifier with
gate inputs. "Sign-off run" is ``make signoff`` on the finished tree (mixer_core extracted, the other
blocks schematics); "sandbox" marks a copy of a bench's deck run on its own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - F4
     - medium
     - The noise levers at hand could not take fast_hot under 15 dB, and the IF amplifier's 5 kohm units on
       the collectors were among the largest contributors.
     - The IF amplifier takes the collectors on gates, so no resistor loads them. The input stage runs at
       0.6 mA a branch with Re at 30 ohm.
     - Not closed. Sign-off run: nf_ssb 15.70, 14.62 and 17.10 dB at tt, slow_cold and fast_hot (estimate),
       led by Q7, Q6, the amplifier's fold PMOS and Re7. Listed after three recorded attempts.
   * - H1
     - high
     - The IIP3 rows read two tones of -20 dBm, where the products grow at about 2.2 dB per dB.
     - iip3 and iip3_transistor read the worse product at -30 dBm a tone. The -20 dBm figures and the
       slope between the levels are printed beside them, per product, for the transistors, the collectors
       and the model.
     - Sign-off run: transistor slopes 2.99 to 3.68 dB per dB at if_out. iip3 -2.37, -4.07 and +2.82 dBm
       (model), iip3_transistor -2.92, -5.87 and +0.32 dBm at tt, slow_cold and fast_hot. Both miss at
       slow_cold and are listed.
   * - H2
     - high
     - The chain's IIP3 rested on the IF amplifier's products cancelling the input stage's.
     - The model bench drives the IF amplifier alone with two IF tones at the collectors' swing for -30 and
       -20 dBm a tone and prints its products, their slope and the margin to the chain's (row
       if_amp_margin, 10 dB).
     - Not closed. Sign-off run: least margin +2.46, -2.35 and +3.46 dB at tt, slow_cold and fast_hot; at
       slow_cold the amplifier's second pair clips at the top of the swing (doc/failures.md). Listed.
   * - H3
     - high
     - 1/gm was 70 of each branch's 100 ohm, so the input stage had no linearity margin.
     - 0.6 mA a branch, 1/gm about 43 ohm, R1 47 ohm, R2 17 ohm, Re 30 ohm, the vcb replica on 15 PTAT
       units.
     - Sign-off run: collectors' IIP3 at -30 dBm -1.21, -4.06 and +2.93 dBm at tt, slow_cold and fast_hot
       (was -4.39 at slow_cold at 0.5 mA). Every locked row met at every corner; S11 worst -13.31 dB.
   * - H4
     - medium
     - 2.9 mW went to 0.2 dB of IF peaking.
     - The amplifier with gate inputs has no level follower. The power bench prints each block's share.
     - Sign-off run: 31.7 mW at tt (33.9 before), of which the IF amplifier takes 21.1 mW; the input
       stage's added current costs about 0.7 mW.
   * - H5
     - medium
     - The IF path was flat only at the corners' own points (12 of 27 points missed).
     - The amplifier's gain is the ratio of two matched pairs, and its tails run on PTAT current so the
       pairs' gm holds over temperature.
     - Not closed. Sign-off run: if_flatness misses at 4 of 27 points, all at 125 C, worst 0.267 dB at
       fast_hot, 3.0 V; every slow_cold point met. Listed.
   * - J1
     - high
     - The injection cannot take the added branch current off the quad without cutting it off at -16 dBm.
     - The injection stays at 38 uA a side, 6% of the branch, so the quad carries 0.56 mA a side at tt,
       27 C. if_input_cm takes the amplifier's input range from a DC sweep at all 27 points (1.62 to
       2.59 V) less 0.1 V each side.
     - Sign-off run: compression -0.12 to +0.58 dB; collectors at 1.827 to 2.174 V. quad_trough meets at
       27 and 125 C and misses at -40 C (8.97 uA worst), listed.
   * - J2
     - high
     - A larger rsil share of the branch brings rsil's corner and tempco into the gain spread.
     - The spread was run at all 27 points before the 0.6 mA stage was kept.
     - Sign-off run: gain 20.24 to 22.95 dB, spread 2.71 dB against 4 dB (2.58 dB at 0.5 mA, 2.81 dB at
       0.6 mA before the IF amplifier's nulling resistor changed).
   * - J3
     - high
     - At -30 dBm a tone the products sit near the benches' numerical floor.
     - The -30 dBm two-tone run takes reltol 1e-5 and 25 ns of settling, as the -20 dBm run does. The model
       bench prints its minutes.
     - Recorded once at slow_cold (sandbox): 1e-5 and 1e-6 agree within 0.09 dB on each product at if_out
       and at the collectors (doc/failures.md). Model bench 6.2 to 7.4 minutes a corner within the sign-off run.
   * - J4
     - medium
     - The IF amplifier's margin was set at a level other than the row's.
     - The margin is read at both levels, with IF tones at the collectors' swing for each, and the
       amplifier's slope is printed.
     - Sign-off run: amplifier slope 3.3 to 4.6 dB per dB; worse-product margin 7.5, 7.2 and 4.2 dB at
       -30 dBm and +2.5, -2.4 and +3.5 dB at -20 dBm.
   * - J5
     - medium
     - A cubic with a charge term gives two equal products, while the transistors' differ.
     - Cubic, charge and envelope terms fitted from the magnitude and phase of both collector products at
       -30 dBm; a term that the runs do not fix stays at zero. iip3_error and iip3_error_upper judge each
       product at -20 dBm.
     - Not closed. Sign-off run: iip3_error +0.10, +2.67 and +1.21 dB and iip3_error_upper +2.21, +5.24
       and +3.11 dB at tt, slow_cold and fast_hot, both listed: the amplifier's own products, which the
       model does not hold, set the transistors' figures at -20 dBm, most of all at slow_cold.

The drawing of every block closes E1, E6, E7 and F2. "Sign-off run" is ``make signoff`` on the finished tree
with every block extracted (Magic's extraction, MOS fingers joined, couplings under 0.3 fF moved to ground
outside the core, doc/layout.md).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - E1
     - high
     - The quad was drawn Q1 Q3 over Q4 Q2 with each device's units side by side, which cancels a vertical
       gradient only.
     - Top row Q1 Q2 Q3 Q4, bottom row Q4 Q3 Q2 Q1, a dummy at each row end. The emitters group by half rows
       and A and B cross at the centre as before. The collectors pair by column, ifp outside and ifn inside.
       The bases form a checkerboard with a near and a far bus below each row, lop_q fed from the right and
       lon_q from the left as mirror images, lop_q's trunk 0.8 um further out so both reach every base over
       the same length. Q6 and Q7 interleaved Q6 Q7 Q7 Q6 Q6 Q7 Q7 Q6. The script prints each matched
       device's centroid.
     - Centroid table (doc/layout.md): Q1 to Q4 all at (124.950, 68.500) um, Q6 and Q7 both at
       (137.550, 44.000) um. The layout fault, the collector risers sent to the wrong buses, is caught by
       LVS.
   * - E6
     - low
     - The drawn configuration's S11 row could not be judged while four blocks were schematics.
     - lo_buffer, rail, if_amp and bias drawn (layout/NAME.tcl), each with its matching and centroid lines;
       signoff/cells.toml gives all five their layout keys, and the routes between blocks are estimated in
       comet_mixer.spice.
     - Sign-off run: all five DRC clean and LVS matched; mixer_core:spec:s11 met at every point, worst
       -13.05 dB at slow_cold, 125 C, 3.0 V; the row's pending entry is removed.
   * - E7
     - medium
     - Q6 and Q7 were each one Nx=4 instance with one mismatch draw, so the gain spanned 18.93 to 20.95 dB over
       10 samples at tt (sigma 0.60 dB).
     - Q5, Q6 and Q7 are four Nx=1 units each, drawn unit by unit, each on an emitter resistor of its own (a
       quarter of R1 or Re). The sign-off merges parallel units into one nx=4 device, so separate emitters
       keep them apart, and each unit's emitter net is labelled so that the extracted units keep their
       names. The benches' probes sum the units. Project row gain_sigma, at most 0.3 dB.
     - Sign-off run: gain_sigma 0.223 dB at tt, the gain 21.54 to 22.20 dB over the 10 samples; 0.142 dB with
       every block a schematic (``signoff sim signoff/mixer.toml conversion --corner tt --samples 10``).
   * - F2
     - high
     - Both planted circuit faults edited cells/bias.spice only, so with the bias drawn neither would move a
       row.
     - Each is a slip drawn in layout/bias.tcl with its schematic line edited to match: the start-up
       pull-up's gate strap on vdd, and the injection NMOS drawn with twenty fingers instead of two. Both
       faults build with ``make layout``.
     - .ci/run on a clean clone: both caught (startup and p1db rows, the faults check 648 s); the patched
       layouts pass LVS. A tt run of the startup bench with the pull-up fault gives -31.4 dB against 15 dB.
