Design review findings
======================

The plan had one review round before any design work started. Three reviewers each
took one kind of failure and followed it through the whole design: ordinary operation,
limits and mode changes, and the budgets. They worked by reading, by calculation and with
stand-in ngspice decks at schematic level without parasitics, and no limit was eased. The
figures below come from that review, not from runs of this repository, unless a row names
a run. A step is a step of the order of work in the plan (AQUIT architecture, section
Order of work).

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 8 30 30 26 12

   * - id
     - severity
     - failing case
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - DR-1
     - high
     - The ring as planned is not current-limited. Frequency grows only as I^0.30 to
       I^0.45, and at equal current ff_cold is 1.36 to 1.49 times faster than ss_hot.
       Over the planned span of 8.3 to 14.7 uA, f255 at ss_hot reaches only 0.85 to 0.90
       of f0 at ff_cold, while the two range rows together need 1.133. The stand-ins gave
       2.50 GHz at ff_cold code 0 and 2.08 GHz at ss_hot code 255.
     - Make the ring current-limited, with a small node between each starving source and
       its switch or with the sources on the output side. Measure the exponent (target
       0.6 or more) and set I_base and I_unit from the measured f(I) curves. Acceptance
       at schematic level is f0 at ff_cold of at most 2.20 GHz, f255 at ss_hot of at
       least 2.60 GHz and a largest systematic step of at most 8 MHz.

       Layout part: the starved-stage generator draws the node between each starving
       source and its switch as shared diffusion with no contact. The gate heads hang
       away from it and the inner pair of fingers shares one poly bar, so no head widens
       it: it is Gat.b (0.18 um) long where source and switch are equally wide, and
       0.30 um (Act.c plus Gat.d) where the wider source steps down to the switch. The
       starving source can be placed on either side of the switch.
     - Step 3: the ring study (run ring-study-2026-12-21) measures the exponent and the
       spread on a stand-in ring; the tune bench on the aquit_lo schematic holds the
       acceptance conditions at all five corners (run lo-2026-12-21).

       Layout part (step 1): ``tests/test_cells.py::test_stage_internal_node_uncontacted``
       and ``test_stage_order_moves_the_starving_gate``, and the cell aquit_lo_stage in
       ``signoff/lo.toml`` (DRC and LVS).
     - Met at schematic level (run lo-2026-12-21): f at code 0 at ff_cold 2.155 GHz,
       f at code 255 at ss_hot 2.823 GHz, largest step 7.91 MHz. The exponent stays at
       0.53 to 0.61 from 80 to 160 uA but falls to 0.33 to 0.44 above, so the target
       a >= 0.6 holds only at the low end; the plan closes through wide sources, long
       masters and a current ratio of 2.45 (see the oscillator notes). Layout rows open
       (step 5).
   * - DR-2
     - high
     - With the MSB tap halved, f255 at ss_hot drops by only 1.8 to 5.5 % because the
       curve flattens at high current. The fault passes range_high whenever that row's
       margin is larger than the drop.
     - The wider span of DR-1 gives the MSB a larger share of the code-255 current. A
       second fault entry fails carry_monotonic_mc, where code 127 to 128 drops by about
       63 LSB. A fault that still escapes stays a listed miss, and the design is not made
       weaker to expose it.
     - Step 3: schematic run at ss_hot, code 255, with the MSB tap cut to 64 units.
       Step 5: both fault entries under signoff.
     - Schematic check done (run msb-halved-2026-12-21): f at code 255 at ss_hot falls
       from 2.823 to 2.712 GHz, still above 2.55 GHz, so the range_high entry would escape
       and will be a listed miss. The step into code 128 becomes -265 MHz, which the
       monotonic and carry rows catch. Fault entries open (step 5).
   * - DR-3
     - high
     - A ring started from its DC operating point stays at the balanced point. All nodes
       sat at 0.61 V for 30 ns at tt code 0 and at ss_hot code 255. At ff_cold the ring
       started after 4 ns and read about one LSB off.
     - Each oscillator run begins at an operating point solved with EN low. EN rises at
       t = 0, and the measurement covers at least 10 periods after a fixed settling time.
     - Step 3: a unit case at codes 0 and 255 on every corner, in which the short run
       matches a long run within 0.2 LSB.
     - Met at schematic level by ``tests/test_lo_settle.py`` with 10 ns of settling;
       5 ns read about one LSB high at ss_hot. To be repeated on the extracted netlist.
   * - DR-4
     - high
     - One code needs 13 ns of simulated time, which costs 3 to 4.5 s for the bare ring
       and 42 to 57 s with the 281 to 612 idle unit devices left unmerged. An lo run has
       about 1,866 transients, or 29 CPU-hours, against a slot of 20 minutes.
     - Merge the taps in our own extraction. The kit scales mismatch with 1/sqrt(m W L),
       which leaves the statistics unchanged. Run all codes in one ngspice session with
       an adaptive step, start runs of about 6 ns with EN and set OMP_NUM_THREADS=1.
       Measure the cost on the first extracted netlist. If the full sweep still does not
       fit, CI runs a stated short form and the full sweep runs outside CI for each
       release. The faults use the carry bench.
     - Steps 3, 5 and 6: before the benches are frozen, one code of the tune deck is
       timed on the extracted aquit_lo and scaled by the number of runs.
     - Schematic part done: one code costs about 3.5 CPU-seconds with grouped taps, a
       fixed 10 ps step and one thread (``set num_threads=1``, since ngspice ignores
       OMP_NUM_THREADS). The full sweep is about 15 CPU-minutes a corner, so CI runs the
       short form and the full sweep is the bench tune_full outside CI. The premise that
       merging leaves the statistics unchanged is wrong for this kit (finding P-1).
       Extracted timing open (steps 5 and 6).
   * - DR-5
     - medium
     - At 2.36 GHz the ring and masters of the stand-ins draw 119 to 138 uA, against
       76 uA in the plan. With a buffer chain of 257 uA the total is 395 to 399 uA
       against the 400 uA row.
     - Run the masters at about 5 uA with a larger mirror ratio M, and size the buffers
       for the smallest switched capacitance with which the duty rows still pass. The
       target is 320 uA.
     - Step 4: power bench at schematic level.
     - Open. The DAC's 0.1 uA units (DR-6) fix its span at 25 uA and the frequency plan
       needs a base of 17 uA, so the master carrying the DAC output runs at 17 to 42 uA
       and the second master copies it; masters near 5 uA are not reachable without
       smaller units. The power bench (step 4) decides whether the 400 uA row holds.
   * - DR-6
     - medium
     - DAC units at 25 nA run in weak inversion, with a sigma of 1.1 to 1.25 % for PMOS
       of 0.5 to 1 x 20 um. The MSB carry then has a sigma of 0.20 to 0.24 LSB, which
       leaves 2.1 sigma at ff_cold and about 2 % of parts with a step above 10 MHz. The
       planned carry Monte Carlo at tt would not show it.
     - Units at about 0.1 uA with a sigma of at most 0.9 % (PMOS near 1 x 30 um). The
       carry Monte Carlo rows run at ss_hot and ff_cold.
     - Step 2: mirror bench with 20 samples (run primitives-2026-12-21). Step 3: carry
       rows under signoff.
     - Mirror part met: the extracted array with 1 x 30 um units gives a smallest DNL of
       -0.171 LSB over 20 samples at tt, with a sigma of 0.041 LSB (run
       primitives-2026-12-21). Carry rows open (step 3).
   * - DR-7
     - medium
     - If PG is low for less than about 0.69 RC (100 ns at tt), the delayed PG stays
       high and the read pulse never fires. CODE stays at 0, VALID stays low and the LO
       sits far below the window.
     - A switch clears the delay node for as long as PG is low.
     - Step 7: read bench with PG low for 5 ns and for 50 ns and then high, at ss_cold
       1.14 V and ff_hot 1.26 V. Code and VALID must be correct within 1 us.
     - open
   * - DR-8
     - medium
     - At ff_hot and 1.26 V the gate leakage of a MOS capacitor at VDD is 230 nA per pF,
       and 16 sense PMOS at minimum length add 330 nA. The total comes to 0.8 to 1 uA
       against the 1 uA row.
     - The delay capacitor is placed so that its oxide sees no voltage once the read is
       over. The sense PMOS get L >= 0.5 um, and the always-powered NMOS stay at minimum
       length. The leakage budget is below 0.5 uA.
     - Step 7: static current of the read-path schematic at ff_hot and 1.26 V, before
       layout.
     - open
   * - DR-9
     - medium
     - When one RD edge both removes the sense current and clocks the comparator, the
       collapse of the sense nodes (tau 6 to 15 ps) races the latch (50 to 100 ps). Only
       a few mV (1 to 2 sigma) are left at the comparator over 320 comparisons.
     - The comparator fires while sense current still flows, and the sources are
       switched off only once VALID is high.
     - Step 7: read bench with 40 samples at ss_cold and ff_hot, 1.14 V, repeated with
       the sources turned off 50 ps earlier.
     - open

Findings of our own work
------------------------

.. list-table:: Findings made while building the blocks
   :header-rows: 1
   :widths: 6 8 30 30 26 12

   * - id
     - severity
     - failing case
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - P-1
     - high
     - The kit scales Vt and mobility mismatch with 1/sqrt(m W L) but draws one width and
       one length error (4 nm and 2 nm) for a whole instance. A tap merged into one
       instance of m = 128 units therefore shares one width error of 0.4 %, where the
       layout's 128 units draw their own. With merged taps the carry bench at ff_cold gave
       MSB carry steps from 1.7 to 11.6 MHz over 10 samples, about ten times the spread the
       mirror bench measures on the extracted array.
     - The DAC schematics keep taps in instances of at most 8 units, which leaves a shared
       width error at most sqrt(8) times the layout's. Our own extraction (step 6) must not
       merge taps further than that.
     - Carry bench under signoff (run lo-2026-12-21); mirror bench on the extracted array
       (run primitives-2026-12-21).
     - Fixed in the schematics; open for the own extraction (step 6).
   * - P-2
     - medium
     - The master diode holds OUT at 0.89 V at ss_hot. With equal 1 um steering switches
       the MSB tap's switch, carrying 128 times the LSB's current, dropped enough to push
       its units towards triode, and the 127 to 128 step at ss_hot was -2.08 MHz.
     - Steering switches widen with their tap: 1 um up to tap 4, then 2, 4 and 8 um.
     - Tune bench at every corner (run lo-2026-12-21); LVS of aquit_lo_dac.
     - Fixed.

   * - P-3
     - high
     - The long master diodes (0.3 um against the stages' 0.13 um) that close the
       frequency plan make the stage current depend on the threshold voltage, which
       follows temperature as much as process. A part trimmed to 2.358 GHz at 27 C moves by
       -224 and +266 MHz at -20 and 85 C at tt (run drift-2026-12-21). With masters at the
       stages' length the drift is -17 / +9 MHz, but only near 3.3 GHz, where the ring is no
       longer current-limited, and the frequency plan no longer closes.
     - The threshold-referenced bias of the plan's revised section Bias and temperature
       (review R3 below): the DAC reference is Vgs(M1) across an rppd resistor plus a small
       copy of IREF, and the masters are 0.25 um long.
     - Drift bench ``benches/drift.py`` under signoff, rows drift and drift_mc (run
       lo-2026-12-22); the drift_window row of the trim configuration after extraction.
     - Met on the schematic (run lo-2026-12-22); open after extraction.

Cases from the second review
----------------------------

These three cases were found by reading the plan. Nothing was simulated for them, because
the parts they concern are not built yet. The locked open-items list takes no new rows
except 'tool:' ones, so each case is carried in the reason of the row of the part it
concerns.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 6 32 30 18 14

   * - id
     - failing case
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R2-1
     - A part trimmed at 27 C can drift out of the 2.313 to 2.403 GHz window between
       -20 and 85 C. At constant current the ring moves by just under 9 % over
       temperature, about 210 MHz against a window of 90 MHz. Because the lo_window row
       picks a fresh code at the temperature of each corner, only the stretch row
       drift_window would see the drift.
     - An acceptance condition at schematic level, before layout. The code picked at
       27 C must keep LO within 2.313 to 2.403 GHz from -20 to 85 C at tt, ss and ff,
       and the temperature slope of the bias is shaped to meet it.
     - Step 3: bias and tune bench at schematic level. On the stand-in ring at a constant
       200 uA the drift is +3.2 % from -20 to 85 C at tt (run ring-study-2026-12-21),
       well under the plan's "just under 9 %". The full schematic, IREF constant and the
       code held, drifts -224 / +266 MHz from a 27 C trim at tt (run drift-2026-12-21):
       the bias, not the ring, carries the drift.
     - Met on the schematic with the threshold-referenced bias (rows drift and drift_mc,
       run lo-2026-12-22; finding P-3 and review R3). Open after extraction and for the
       trim bench (``trim:spec:drift_window`` in ``signoff/pending``).
   * - R2-2
     - Trial codes cannot reach the oscillator before the links are blown. Intact links
       read as code 0, so the SAR calibration would have to blow the MSB link to try
       code 128, and a blown link can never be cleared.
     - Add a way to override the code in the read path for trials, or state how a
       tester forces F[7:0]. The trim bench runs the calibration through that path.
     - Steps 7 and 9.
     - Open, not built yet (in ``signoff/pending`` under ``unbuilt:cell/aquit_fuse``).
   * - R2-3
     - No row or bench checks that LO and LOB are complementary. A skew of 60 ps between
       I2 and the transmission gate at ss_hot would leave both outputs high together,
       and low together, for 28 % of the 424 ps period while every duty row passes.
     - For every corner the tune bench reports the LO-to-LOB skew at the rising and the
       falling edge. Our own tests hold it to at most 10 ps at schematic level and after
       extraction (stated in the oscillator notes).
     - Step 4: output chain.
     - Open, not built yet (in ``signoff/pending`` under ``unbuilt:cell/aquit_lo``).

Review of the revised bias (R3)
-------------------------------

The threshold-referenced bias of the plan (AQUIT architecture, section Bias and
temperature) had a review of its own before it was built. One reviewer who had no part in
the plan read it with its stand-in study and ran about 90 short decks on copies of the
study's candidate; two more studies tried a MOS resistor for RB and fitted a real output
chain. The failing cases and figures in the first three columns are that review's; the last
two name what this repository ran.

.. list-table:: Findings of the review of the revised bias
   :header-rows: 1
   :widths: 6 8 30 30 26 12

   * - id
     - severity
     - failing case
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R3-1
     - high
     - At ff with bcs resistors a trimmed part drifts -33 MHz nominally and -39 to -41 MHz
       in two of six samples at -20 C. The ff crossing with wcs resistors reaches -45.5 MHz,
       0.7 MHz inside the window. The plan had checked mismatch only at tt.
     - The drift_mc row over 10 samples at ff_cold, each trimmed on its own. The master
       length, finger count and IREF share were tuned on the worst sample as well as on the
       nominal part (six variants, run bias-study-2026-12-22); the aim for the worst sample
       is +/-38 MHz.
     - Rows drift and drift_mc under signoff (runs lo-2026-12-22 and lo-cuts-2026-12-22);
       the drift bench at ff
       with wcs resistors over 10 samples outside CI (runs drift-study-2026-12-22 and
       drift-study-cuts-2026-12-22).
     - Met on the schematic after the current cuts (run lo-cuts-2026-12-22): worst nominal
       part 32.9 MHz low (fs, 85 C), worst ff_cold sample 33.1 MHz low (-20 C). The ff
       crossing with wcs resistors stays inside the window, 40.1 MHz low in the worst of ten
       samples, 2.1 MHz past the aim (run drift-study-cuts-2026-12-22; before the cuts one
       sample was 1.9 MHz outside, run drift-study-2026-12-22). Open after extraction.
   * - R3-2
     - high
     - Ring, masters, DAC and bias draw 167 uA from VDD at the tt trim code, and with the
       170 uA load floor and 80 uA of buffers the sum is 417 uA against the 400 uA row.
     - Taps switched off instead of dumped, a smaller PMOS master copy and buffers sized
       for the least switched capacitance, with a target of 360 uA at schematic level.
     - ``benches/current_split.py`` at the tt code for 2.358 GHz (runs
       bias-checks-2026-12-22 and cuts-2026-12-22), ``benches/code_step.py`` for the cost in
       settling; the power bench comes with the output chain (step 4).
     - Cuts drawn: taps switched off (17.6 uA) and the PMOS master copy at half current
       (13.5 uA). Ring, masters, DAC and bias draw 150.2 uA at code 88 (181.4 uA before).
       Units at half current were tried and dropped (drift outside the window at ss and fs,
       85 C). The chain and the power bench are open (step 4).
   * - R3-3
     - medium
     - After a 1 us VDD ramp with EN low the DAC current needs 11.2 to 16.6 us to settle
       within 1 %; at 10 us it is 4.2 % low at tt, about 60 MHz.
     - A power-up bench from VDD = 0, with a target of 20 us at the slowest corner after
       extraction and a start-up path on the gate line if it is missed; the datasheet gives
       the measured wait between power-good and EN.
     - ``benches/powerup.py`` at the five corners, codes 0, 128 and 255 (run
       bias-checks-2026-12-22), with ``tests/test_powerup.py``.
     - Met on the schematic: 11.8 to 17.2 us (ss_hot at code 0 slowest, run cuts-2026-12-22),
       no start-up path needed. Open after extraction (step 5).
   * - R3-4
     - medium
     - RB is an rppd resistor, and no rppd generator exists before step 7.
     - The device primitives, rppd among them, are read as allowed; the rppd generator and
       its test cell move to step 5. A MOS resistor in triode was studied as the fallback
       and drifts about twice as much.
     - The schematic uses the kit's rppd device for RB (xschem/aquit_lo.sch); the rppd
       generator and its test cell in ``signoff/primitives.toml`` come with the layout.
     - Schematic done; generator open (step 5).
   * - R3-5
     - medium
     - The trim codes at the row corners are 128 (ss, wcs, 9.8 uA) and 34 (ff, bcs,
       10.2 uA); under mismatch the tt code spreads from 54 to 111 and one ff sample needs
       code 12.
     - Every sample's 27 C code must lie in 8 to 247 at every process, so that no part is
       pinned at an end of the range.
     - The drift bench prints each run's code (run lo-2026-12-22); a run outside CI at tt,
       ss with wcs and sf over 10 samples each (runs drift-study-2026-12-22 and
       drift-study-cuts-2026-12-22).
     - Met on the schematic after the current cuts: nominal codes 42 (ff_cold) to 145
       (ss_hot), ff_cold samples 22 to 95 (run lo-cuts-2026-12-22); tt 68 to 146, ss with wcs
       118 to 211, sf 35 to 108 and ff with wcs 58 to 145 (run drift-study-cuts-2026-12-22).
       One ss sample ends 44.3 MHz low at 85 C, a listed weakness outside the drift_mc row.
   * - R3-6
     - high
     - A real output chain on the revised bias meets duty and skew near 2 GHz but not over
       the sweep (LO 60 % and LOB 34 % at tt code 255, LOB 20 % at ss_hot code 255); the
       chain takes 235 uA and the total 405 uA at the tt trim code.
     - Keep the top of the sweep as low as the range rows allow through stronger process
       tracking of the bias, cut the core current, and size the chain for edges short
       against the shortest period.
     - Tune bench at every corner (f at code 255 in runs lo-2026-12-22 and
       lo-cuts-2026-12-22); ``benches/chain_study.py`` (run chain-study-2026-12-22); duty,
       skew and power benches with the output chain (step 4).
     - Open. The top of the sweep is 3.500 GHz at ff_cold and 3.061 GHz at tt (run
       lo-cuts-2026-12-22). No variant of run bias-study-2026-12-22 brought it below
       3.45 GHz, because the resistor corners of ss_hot and ff_cold undo most of the
       reference's process tracking. The core cuts are drawn (R3-2). Eight chains on the
       schematic (run chain-study-2026-12-22) miss duty over the sweep (best LO 38.7 to
       46.3 %, LOB 52.5 to 61.7 %) and skew (worst 23 to 70 ps), and every chain tried slows
       the ring so that f at code 255 at ss_hot falls below range_high (2.24 to 2.548 GHz)
       until the DAC current is raised; the attempts and their analysis
       are in the oscillator notes (section Output chain).
   * - headroom
     - medium
     - A condition of the plan listed with this round rather than a finding: M2 or a mirror
       device leaving saturation at a temperature or code end would bend the DAC and the
       drift.
     - M2 and every mirror device keep Vds - Vdsat >= 50 mV at ss and ff, -20 and 85 C,
       codes 0 and 255.
     - ``benches/headroom.py`` with ``tests/test_headroom.py`` (run bias-checks-2026-12-22).
     - Met: at least 54.5 mV (M2 at ss, -20 C) after the IREF units were narrowed and the
       PMOS master widened; the plan's sizes gave 46.8 and 49.5 mV.

A row changes its status only when the test or run it names exists and passes, and the
row then names the run that made each of its figures.
