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
     - Met at schematic level with 6 ns of settling; 5 ns read about one LSB high at ss_hot
       with the first bias. Missed on the extracted block: ``tests/test_lo_settle.py``, now on
       the merged extraction, finds code 0 read 0.57 to 0.66 LSB (0.8 to 1.4 MHz) high at
       every corner after 6 ns, and code 255 up to 0.24 LSB at fs; the test stays in as a
       strict xfail, a listed miss. How much of the error cancels in a step was not run.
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
       Extracted part (step 4a): one code of the tune deck on Magic's extraction of
       aquit_lo costs 31 CPU-seconds with its 857 devices and 7.5 with parallel units merged
       into instances of at most 8 (226 instances, ``aquit/merge.py``), at the 10 ps step.
       The extracted ring runs near 1 GHz, so runs are longer; with each run's step sized
       from a probe a code costs about 5 CPU-seconds. A whole lo run took 272 CPU-minutes
       with 10 ps steps, 102 with the tune and carry steps sized from the probe, and 55.8 in
       CI with the drift runs sized too, the short form cut to 25 codes and the power bench
       refusing a slow ring after one run; the whole CI run ended in 46.2 minutes on two
       cores (run lo-extracted-2026-12-22). With the ring core every run sits at the 10 ps
       floor; after the cuts of run ring-core-2026-12-23 lo takes 71.6 CPU-minutes and CI
       52.5 minutes on two cores. Open: lo stays 21.6 CPU-minutes above its 50.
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
       (13.5 uA). Ring, masters, DAC and bias drew 150.2 uA at code 88 with the stand-in
       chain (181.4 uA before). Units at half current were tried and dropped (drift outside
       the window at ss and fs, 85 C). Open: with the drawn chain the power bench reads
       503.5 uA at the tt code for 2.36 GHz (run lo-chain-2026-12-22); ring with dummy
       loads, masters, DAC and bias take 171.0 uA and the chain 333.7 uA (run
       split-chain-2026-12-22). See R4-3.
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
       generator ``aquit.resistors.rppd`` and its test cell aquit_rppd in
       ``signoff/primitives.toml`` (DRC, LVS and extraction), and RB drawn in aquit_lo.
     - Met: aquit_rppd extracts at its drawn 0.5 x 5 um and a 0.5 x 70.8 um copy at its drawn
       size; RB passes LVS in aquit_lo (run lo-extracted-2026-12-22).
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
     - Tune bench at every corner with duty and skew at LO and LOB (run
       lo-chain-2026-12-22); ``benches/chain_study.py`` (runs chain-study-2026-12-22 and
       chain-study-2-2026-12-22); the power bench.
     - Open. The chain is drawn as a phase splitter (round R4 below). Skew is met (at most
       7.51 ps), LO and LOB swing rail to rail, and three duty rows miss: LO 43.15 to
       52.81 %, LOB 44.90 to 56.55 % (run lo-chain-2026-12-22). The duty follows the code at
       every corner; a starved I1 met duty and skew at codes 0 and 255 but left f at code
       255 at ss_hot at 2.377 to 2.474 GHz (run chain-study-2-2026-12-22). The top of the
       sweep is 3.637 GHz at ff_cold. Thirteen attempts and their analysis are in the
       oscillator notes (section Output chain).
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


Review of the output chain (R4)
-------------------------------

The drawn chain departs from the plan's topology: the always-on gate drives an inverter I3
for LOB instead of LOB itself, so both outputs are driven by inverters (the oscillator notes,
section Output chain). To win back the range that the chain's load took, the DAC reference
went from 80 to 62 units. The change had a review of its own. One reviewer followed three
kinds of failure through the block, as in the first review: ordinary operation, limits and
mode changes, and the budgets. The reviewer used about 39 CPU-minutes of short decks on a
frozen netlist of the change. The figures in the failing-case column are that review's,
from decks outside the repository, which reproduced the tune bench's duty figures of run
lo-chain-draft-2026-12-22 to the last digit printed. The last two columns name what this
repository ran.

.. list-table:: Findings of the review of the output chain
   :header-rows: 1
   :widths: 6 8 30 30 26 12

   * - id
     - severity
     - failing case
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R4-1
     - high
     - The duty rows fail at 1.2 V on the nominal part: LO 56.59 % and LOB 43.11 % at
       ff_cold code 0, both outside 45 to 55 % up to code 32; at the ff_cold trim code 21
       LO is 55.6 %. LO spans 11.7 points over the corners and the sweep, more than the
       10-point window.
     - The spread must shrink, not move: an I1 whose error follows the period (the starved
       I1 of run chain-study-2-2026-12-22) with a ring that keeps its range under its load,
       or a slow loop that trims I1's threshold from the averages of LO and LOB. Each needs
       its own review.
     - The tune bench's four duty rows (run lo-chain-2026-12-22).
     - Open: LO 43.15 to 52.81 %, LOB 44.90 to 56.55 %, with the outputs exchanged as in R4-9
       (run lo-chain-2026-12-22).
   * - R4-2
     - high
     - Under mismatch (five samples) at ss_hot code 255 LOB spans 37.2 to 63.1 %, skew
       reaches 32.4 ps and LOB misses 10 % or 90 % of VDD in 4 of 5 samples; at tt code 255
       skew reaches 17.2 ps. I1B's NMOS 10 % narrower or wider moves A by 3.6 points and LOB
       by 18.6 at ss_hot code 255: near 2.6 GHz the outputs are nearly sinusoidal and the
       gate and I3 amplify A's error. No row holds mismatch on duty or skew.
     - As R4-1; the chain must not run at its bandwidth limit at the top of the sweep.
     - None in the repository yet: a run outside CI with 10 samples at tt and ss_hot,
       code 255 and at each corner's trim code.
     - Open; a listed weakness.
   * - R4-3
     - high
     - 502.9 uA at the tt code for 2.358 GHz against the 400 uA row. By part: ring 94.6,
       I1 25.5, dummy loads 20.8, masters 14.5, DAC 39.7, bias 0.9, I1B 62.6, I2A 38.0, I2
       103.2, gate 0, I3 103.0 uA; the chain takes 183 uA beyond the 170 uA of the loads,
       against the plan's 80 uA.
     - A budget that closes before more sizing: a smaller core or smaller drivers, which
       needs a duty that does not depend on edge speed. The row stays.
     - The power bench (run lo-chain-2026-12-22); ``benches/current_split.py`` (run
       split-chain-2026-12-22).
     - Open: 503.5 uA.
   * - R4-4
     - high
     - With 62 reference units M2 keeps 17.1 mV and XMMC 13.7 mV of Vds - Vdsat at ss,
       against the plan's 50 mV (54.5 mV with 80 units). The unit's current density rose by
       80 / 62, which raises Vgs by about 38 mV by hand (37.5 mV measured). XMMC out of
       saturation at code 255 may be why f at ss_hot code 255 stopped following the DAC
       current.
     - Restore 80 units and take load off the ring instead.
     - ``benches/headroom.py`` on the drawn netlist.
     - Open: XMMC 11.5 mV (ss, 85 C, code 255), M2 20.0 mV (ss, -20 C) after the IREF
       share was raised.
   * - R4-5
     - high
     - Among ten samples at ff with bcs resistors one picks code 0 at 27 C, and the nominal
       code fell from 42 to 19; the plan requires every code in 8 to 247.
     - As R4-4.
     - The drift_mc row's samples print their codes (run lo-chain-2026-12-22).
     - Open: codes 0 to 53, nominal 17.
   * - R4-6
     - medium
     - The drift row fails at fs: 2.3125 GHz at 85 C, 0.5 MHz outside the window.
     - (This repository) a larger IREF share: MDR 3 units, RB 0.5 x 70.8 um.
     - Rows drift and drift_mc (runs lo-chain-draft-2026-12-22, bias-trim-2026-12-22 and
       lo-chain-2026-12-22).
     - Met: worst nominal 2.3325 GHz (ss_hot, 85 C); worst ff_cold sample 2.3150 GHz, past
       the 38 MHz aim.
   * - R4-7
     - medium
     - At the temperature ends that no row holds, ss with wcs at -20 C and ff with bcs at
       85 C: LO 44.7 % and LOB 56.0 % at ss_cold code 255, LO 57.6 % and LOB 41.4 % at ff_hot
       code 0, 10.1 ps of skew at ss_cold code 0.
     - As R4-1; the crossing study must include these ends for duty, skew and swing.
     - The crossing study outside CI (not run).
     - Open.
   * - R4-8
     - medium
     - At 1.14 V LOB stays below 90 % of VDD at code 255 at sf (0.997 V), ff_hot and ss_hot;
       skews reach 11.9 to 12.1 ps. At 1.2 V the thinnest swing margin is 16 mV (LOB at sf,
       code 255).
     - A gate in proportion to I3's input, so that AB settles in half a period at the top of
       the sweep.
     - The tune short form at 1.14 V as a crossing run (not run).
     - Open.
   * - R4-9
     - medium
     - With EN low LO sits high and LOB low, against the plan's port table (LO low, LOB high).
     - (This repository) the two outputs exchanged in the drawn cell: LO from the gate and
       I3, LOB from I2A and I2, so that EN low leaves LO low and LOB high as the plan's port
       table has it.
     - ``tests/test_lo_en_low.py``: an operating point with EN low at the five corners.
     - Met on the schematic.
   * - R4-10
     - medium
     - One transient costs 11 % more CPU on the new netlist, in step with its device count;
       the lo run passes its 50 CPU-minutes.
     - One trim shared by the power, pushing, startup and jitter benches would save about
       2.3 CPU-minutes.
     - GNU time of the signoff run (run lo-chain-2026-12-22).
     - Open: 51.7 CPU-minutes with the jitter run cut to 50 periods on a shared machine (run
       lo-chain-2026-12-22); 45.0 in CI on a clean clone (commit bf5119c), whole run 67.8.
   * - R4-11
     - low
     - The largest step is 8.03 MHz against the plan's 8.0 MHz condition; the row's 10 MHz
       holds.
     - None for the row; watch it after extraction.
     - Row step (run lo-chain-2026-12-22).
     - Open: 8.07 MHz.
   * - R4-12
     - low
     - The DAC layout still had 80 reference units, so LVS failed.
     - (This repository) the layout drawn with 62 units.
     - LVS of aquit_lo_dac under signoff (run lo-chain-2026-12-22).
     - Met.

Checked without a failure in that review: skew at most 7.52 ps over the sweep; the range ends
at their conditions; the smallest step 1.32 MHz and duty smooth across the carries; swing at
1.2 V on the nominal part; the tt trim code under mismatch (LO 49.4 to 53.3 %, LOB 45.9 to
50.0 %); no static path in the chain with EN low; start-up within 1 % after 0.44 to 1.04 ns.
Not examined: layout and parasitics, the full sweep, the carry bench under mismatch, drift at
ss and ff with wcs resistors, power-up and code-step settling with 62 units, and sf and fs
under mismatch.

Review of the ring's wiring (R6)
--------------------------------

A run outside the project put the extracted wiring of the laid-out leaf cells into the
aquit_lo netlist and found f at code 255 at ss_hot at 1.07 GHz against 2.615 GHz bare. One
reviewer who had no part in the run reproduced it, calibrated Magic on small structures,
solved the kit's layer stack for two coupled lines and changed the order of work: the block
is laid out whole first, and the ring is resized on its extraction (AQUIT architecture,
section Ring speed with its own wiring). The rows below are the ones that this step covers;
R6-2's comparison of two extractors comes with our own extraction.

.. list-table:: Findings of the review of the ring's wiring
   :header-rows: 1
   :widths: 6 8 30 30 26 12

   * - id
     - severity
     - failing case
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R6-1
     - medium
     - The run kept schematic devices with the kit's pre-layout allowance and added Magic's
       wiring, which counts the same overlap twice: 1.200 GHz with pre_layout=0 and 1.221 GHz
       with the extracted leaf devices, against 1.070 GHz.
     - Wiring is only ever added to extracted devices, and the block's own extraction
       replaces any such sum.
     - ``aquit.netlist_check`` fails on a subcircuit that holds wiring capacitors beside a kit
       MOS without pre_layout=0; ``make extracted`` runs it on the netlist that the benches
       simulate, and ``tests/test_netlist_check.py`` holds its cases.
     - Met: the merged extraction of aquit_lo holds 216 kit MOS beside its wiring, none
       pre-layout (runs lo-extracted-2026-12-22 and ring-core-2026-12-23).
   * - R6-2
     - high
     - Magic gives 228 aF/um between Metal2 lines at 0.21 um where a field solve of the kit's
       layer stack gives about 131, and the plan's wiring target named no extractor.
     - Every wiring target names its extractor; both extractors are held on two 10 um Metal2
       lines at 0.21 um against a hand value, and the ring nodes within about 25 % of each
       other.
     - ``aquit/structures.py`` with ``tests/test_structures.py`` and
       ``tests/cases/coupled_m2.json`` (run coupled-m2-2026-12-22).
     - Structure in: hand 140.67, our own field solve 132.76, Magic 227.67 aF/um. The second
       extractor and the 25 % comparison on the ring nodes are open (step 6).
   * - R6-3
     - high
     - About 10 of the 14 fF on a ring node are each leaf cell's own pin rails and risers at
       minimum space beside VDD, VSS, VBN and VBP; in the block those rails are the routing,
       so a leaf extraction plus a routing estimate counts them twice.
     - The block is laid out whole as drawn and extracted as one, before the ring is resized;
       no sum of leaf extractions.
     - signoff's DRC, LVS and extraction of aquit_lo in ``signoff/lo.toml``; the node
       capacitance by part from that extraction (``benches/node_caps.py``).
     - Met: aquit_lo passes DRC and LVS. Each ring node carried 21.5 to 24.1 fF of Magic's
       wiring on the first layout and carries 2.8 to 3.5 fF in the ring core (runs
       node-caps-2026-12-22 and node-caps-final-2026-12-23).
   * - R6-4
     - high
     - With 4 fF of wiring a node and the ring 1.5 times wider, a stand-in reached 2.796 GHz at
       ss_hot code 255 but 2.38 GHz at ff_cold code 0, with about 136 uA in the ring at
       2.36 GHz by hand, which takes the budget to about 421 uA before the chain's wiring.
     - The analysis of range against current is made in the ring step, on the extracted block,
       before any more chain work, and the wiring target follows from the current budget.
     - ``benches/ring_scale.py`` builds each resized ring as a block of its own, checks it and
       extracts it, and ``benches/ring_core.py`` gives f at the two range conditions and the
       current by part at the tt code for 2.36 GHz (runs ring-core-2026-12-22 and
       ring-core-2026-12-23). The analysis is in the oscillator notes, section Range against
       current.
     - Met: the ring core carries 2.8 to 3.5 fF of Magic's wiring a node, and the least ring
       current that meets both range conditions among the candidates is 101.9 uA at tt code
       54 (2.364 GHz), 102.8 uA as drawn now. With the plan's lines for the rest the block
       would draw 388 uA. The drawn block draws 542.0 uA, and the supply_current row stays
       open on the chain's share (R7-4).
   * - R6-5
     - high
     - A ring sized for its wiring would run at 3.5 GHz at ff_cold code 0 on the bare
       schematic, and a row once met fails CI when missed, so pending rows for schematic
       items cannot carry the resizing.
     - The block is laid out whole first, so that signoff judges the extracted block and the
       schematic items give way to it.
     - ``signoff run signoff/lo.toml`` on the laid-out block in CI.
     - Met: every lo row is judged on the extraction; the rows missed there stand in
       signoff/pending with their extracted figures (run lo-extracted-2026-12-22).

A row changes its status only when the test or run it names exists and passes, and the
row then names the run that made each of its figures.


Review of the ring core (R7)
----------------------------

The ring's redraw changed the ring's loads and the mirror ratio, so it had a review of its
own. Against the plan, the loads on N1 and N2 became gates that do not switch, and the ring
stages were widened by 1.1 with the master diodes left as they were, which raises the mirror
ratio by 1.1. The splitter moved into the ring core, and I1, I1B, the gate and I3 were widened
until LO kept its swing at ss_hot code 255. One reviewer who had no part in the change read
the requirements, the plan, the earlier rounds, the candidates and the changed files. They
ran 49 transients and 14 operating points on copies of the merged extraction of 820eda5, in
15.4 CPU-minutes, hunting the three kinds of failure. No limit was eased. The figures in the
table are from the review's own decks unless a run is named.

.. list-table:: Findings of the review of the ring core
   :header-rows: 1
   :widths: 6 8 30 30 26 12

   * - id
     - severity
     - failing case
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R7-1
     - high
     - The LO-to-LOB skew is 13.5 to 37.0 ps at every corner and code run, and 43.0 ps at
       1.14 V at ss_hot code 255. LOB always lags: from A's rising edge the gate takes 19.5 to
       29.8 ps to AB, and I2A 43.2 to 67.9 ps to AL. The change widened the gate and I3 and
       left I2A (0.365 / 1.0 um) and I2 as they were.
     - Size the LOB branch, I2A first, or the gate, so that the branches match at the five
       corners and at 1.14 V, judged on skew as well as swing. This is chain work, and it
       follows the range analysis.
     - The tune bench's skew row on the extracted block.
     - Open: 31.8 ps at ss_hot (run ring-core-2026-12-23), in signoff/pending.
   * - R7-2
     - high
     - The duty rows fail nominally: LO 41.53 % and LOB 57.34 % at ff_cold code 0. N3 is high
       for 52.1 to 55.5 % of the period at every point, so the ring is not centred, and I1
       moves A1 by a further -6.0 to +5.2 points, so A1 follows the code.
     - Re-centre the ring's top-to-bottom strength so that N3 sits at 50 % at mid-code, then
       run the first-stage study of the plan on this block before the chain is sized again.
     - The first-stage study, then the tune bench's duty rows.
     - Open: duty_lo_low and duty_lob_high stand in signoff/pending (run ring-core-2026-12-23).
   * - R7-3
     - high
     - Under mismatch, at ss_hot code 255, one sample gave LO 58.68 %, LOB 34.99 % and 38.8 ps
       of skew, with LOB reaching only 1.08 V. Three ff_cold code 0 samples gave LO 39.36 to
       44.68 % and LOB up to 59.54 %.
     - Size I2A and I2 for ss_hot code 255 under mismatch with R7-1, and build the duty bench
       before the chain is accepted.
     - The duty bench over 10 samples at ss_hot and ff_cold, codes 0 and 255.
     - Open: the duty bench is not built; duty_mc_low, duty_mc_high and skew_mc stand in
       signoff/pending.
   * - R7-4
     - high
     - 566.1 uA from VDD at tt code 54 against the 400 uA row. Short-circuit current is below
       2 uA in every inverter, so the excess is switched capacitance: I1 charges 15.3 fF on
       A1, I1B 38.1 fF on A and through the gate on AB, I2A 12.5 fF on AL, and I2 and I3 8.3
       and 9.8 fF beyond their 30 fF loads. Beside the 170 uA of the loads, 73 uA would be
       left for the whole chain, which takes 239 uA.
     - The analysis of range against current is made on the extracted block by part, and it
       says whether 400 uA can stand, before more sizing.
     - The power bench and ``benches/ring_core.py`` on the extracted block (run
       ring-core-2026-12-23); the oscillator notes, section Range against current.
     - Analysis in. The row stays open: 542.0 uA at tt code 55.
   * - R7-5
     - medium
     - The starving sources leave saturation. With one stage output held at 0.6 V, X3's
       PMOS source has Vds - Vdsat of -8 mV at ff_cold code 0, -88 mV at tt code 54 and
       -218 mV at ss_hot code 255, and X2's NMOS source -160 mV at ss_hot code 255. So the
       top of the range is limited by the switches, and f follows VDD: 2.30 GHz/V at tt code
       54 against the 1.0 GHz/V stretch row. The headroom bench leaves the starving sources
       out.
     - Lower the sources' overdrive (wider masters with wider sources at the same ratio) and
       widen the PMOS switches until each starving source keeps 50 mV at mid-swing, traded
       against range.
     - The headroom bench with the six starving sources and a stage output held at VDD/2;
       the pushing bench.
     - Open: pushing 2.296 GHz/V at tt and 1.96 to 3.25 GHz/V at the other corners (run
       ring-core-2026-12-23). The headroom bench does not judge the starving sources yet, a
       listed miss.
   * - R7-6
     - medium
     - The step from code 0 to 1 at ff_cold is 9.0 MHz and from 1 to 2 9.2 MHz, against the
       plan's 8.0 MHz, 0.8 MHz under the row. Raising the ratio by 1.1 raised the current per
       code and the step with it.
     - Choose base and unit on the extracted block so that the step stays at or below 8 MHz
       with both range conditions met, or record the plan's condition as unmet with its
       figures.
     - The tune bench's step row and carry_step_mc.
     - Unmet plan condition, recorded: 8.5 MHz steady near code 0 and 9.82 MHz read at sf,
       carry_step_mc 9.82 MHz at ff_cold sample 6 (run ring-core-2026-12-23); the rows hold.
   * - R7-7
     - medium
     - The ff trim code is now low. At ff with bcs resistors and 10.2 uA at 27 C the code for
       2.358 GHz is about 22, and five samples at code 21 spread 2.1452 to 2.4251 GHz, near
       15 codes rms, so about one sample in five falls below code 8. The tt code is 53 to 54,
       where the plan asks for 74 or more.
     - Draw the masters with more fingers at the same length, and re-centre so that the
       nominal ff code leaves room for the spread.
     - drift_mc at ff_cold with each sample's code.
     - Open: two of the ten ff_cold samples trim at code 0 and the tt code is 55 (run
       ring-core-2026-12-23); the oscillator notes, section Range against current, give what a
       re-centring would cost.
   * - R7-8
     - medium
     - With the MSB tap halved, f at ss_hot code 255 is 2.5504 GHz, 0.4 MHz above the row. The
       drop of 106.3 MHz is smaller than the range_high margin, so the fault
       msb_starving_halved would escape range_high.
     - The design is not weakened for the fault. The escape is listed, and the carry_monotonic
       entry must catch the same patch.
     - The msb_starving_halved entries under signoff.
     - Open: the faults are not built (unbuilt rows in signoff/pending).
   * - R7-9
     - medium
     - At 2 to 3.7 GHz every tune, carry and drift transient runs at the benches' 10 ps floor.
       At about 9 CPU-seconds a transient the lo benches come to 90 to 100 CPU-minutes
       against lo's 50.
     - Measure lo on two cores before more benches are added, and take cuts that drop no
       sample or row.
     - CPU-minutes of lo in a CI run.
     - Open: lo 71.6 CPU-minutes against 50; CI green in 52.5 minutes on two cores (run
       ring-core-2026-12-23, oscillator notes, section CPU budget).
   * - R7-10
     - low
     - Magic gives the dummy on node A, whose drain and source are both A, a source area of
       5.03 um2, and I1's dummy on A1 2.7 um2. With both set to their own diffusion the
       current at tt code 54 falls from 566.1 to 550.7 uA.
     - I1 and the gate are drawn without dummies on a signal net (616ce79), so neither device
       exists.
     - ``make extracted`` lists every device whose source or drain area is its net's metal.
     - Met: neither node is in the list (run ring-core-2026-12-23).

Checked with no fault in that review: the loads that do not switch move the ring nodes' duty
by at most 0.56 points against inverters with floating outputs and gain 59 MHz at tt code 54
and 70 MHz at ss_hot code 255; with EN low the ring holds a defined state and starts from it,
within 1 % after about 1.3 ns; short-circuit current is below 2 uA in I1 and every splitter
stage; LO and LOB swing beyond 10 and 90 % of VDD at every point run, 1.14 V included; the
drift with the code held from 27 C stays inside the window at tt, ff and ss; and the masters'
operating point did not change, so the headroom bench's figures carry over (by reasoning).
Not examined: jitter, drift under mismatch, sf and fs drift, the crossing corners, carry
steps under mismatch, a full 10-sample duty draw, power-up settling, the full sweep, the
layout itself, and the range cost of the wider I1 and splitter on its own.
