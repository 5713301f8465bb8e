Oscillator (aquit_lo)
=====================

The LO is a three-stage current-starved ring. Each stage has two series stacks a side, a
starving source beside the rail and a switch beside the output, and every starving source
is a mirror of one of two master branches. The master current comes from the
binary-weighted DAC (aquit_lo_dac, the mirror array with base units), so the stage current
is M (I_base + CODE I_unit). Stage 1 is a starved NAND of the ring and EN: with EN low its
output is pulled high with no static path, the ring stops with N1 high, N2 low and N3 high,
and LO is low while LOB is high. The bias stays on, so the ring starts from a settled bias
when EN rises.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.2 V
   * - IREF
     - input
     - 10 uA into the block, constant over temperature; 0.8 uA of it joins the DAC reference
       and 0.4 uA biases the threshold reference
   * - EN
     - input
     - high runs the ring
   * - CODE0 to CODE7
     - input
     - tuning code, CMOS levels
   * - LO, LOB
     - output
     - stand-in output chain at schematic level (I1 and I1B); the real chain follows

Current-limited ring
--------------------

A ring is current-limited when its edges are set by the starving current charging the node
capacitance, so that f grows nearly in proportion to I. The review found the plain ring far
from that (f ~ I^0.30 to I^0.45). Two things pull a starved ring away from it. The node
between a starving source and its switch stores charge that feeds the edge past the source,
and a source at large overdrive leaves saturation as the node swings. So the node is kept
small, and the source is made wider than the switch, which keeps its overdrive low without
loading the previous stage with a wide switch gate.

The study below (``benches/ring_study.py``, run ring-study-2026-12-21) sweeps the stage
current of a stand-in ring of three stages, each node loaded by an I1-sized inverter, with
master diodes equal to one stage's starving sources. Widths are those of one stack side
(NMOS source/switch, PMOS source/switch), all at L = 0.13 um.

.. list-table:: f (GHz) against stage current, and the exponent a over each doubling
   :header-rows: 1

   * - variant
     - corner
     - 40 uA
     - 80 uA
     - 160 uA
     - 320 uA
     - a (40-80, 80-160, 160-320)
   * - equal, 1 / 2 um, source beside rail
     - tt
     - 0.888
     - 1.444
     - 2.114
     - 2.668
     - 0.70, 0.55, 0.34
   * - same, source beside output
     - tt
     - 0.627
     - 0.957
     - 1.406
     - 1.893
     - 0.61, 0.56, 0.43
   * - wide source, 2/1 and 4/2 um, beside rail
     - tt
     - 0.998
     - 1.621
     - 2.407
     - 3.141
     - 0.70, 0.57, 0.38
   * - same
     - ss_hot
     - 0.944
     - 1.498
     - 2.158
     - 2.707
     - 0.67, 0.53, 0.33
   * - same
     - ff_cold
     - 1.047
     - 1.749
     - 2.667
     - 3.613
     - 0.74, 0.61, 0.44
   * - same, 1.5 fF extra on each internal node
     - tt
     - 1.114
     - 1.731
     - 2.481
     - 3.178
     - 0.64, 0.52, 0.36
   * - wide source beside output
     - tt
     - 0.498
     - 0.737
     - 1.066
     - 1.475
     - 0.57, 0.53, 0.47

The full table with all corners is in the run report. What it shows:

- Sources beside the rail are faster at equal current, and a is the same or better up to
  160 uA. Sources beside the output keep a higher a at 320 uA, but they reach 2.4 GHz only
  far beyond the current budget, so the sources sit beside the rail.
- A source twice as wide as its switch gives 14 % more frequency at 160 uA than equal
  widths, with the same a. The layout draws it as one strip whose diffusion steps down at
  the uncontacted node: the wide side keeps Act.c (0.23 um) of diffusion and the step stays
  Gat.d (0.07 um) off the switch gate, so the node is 0.30 um long.
- Extra charge on the internal node makes the ring faster at equal current and lowers a
  (0.52 against 0.57 at 80 to 160 uA), which is the effect the review warned of.
- a stays at 0.53 to 0.61 from 80 to 160 uA but falls to 0.33 to 0.44 from 160 to 320 uA:
  above about 2.5 GHz the ring is no longer current-limited. The target a >= 0.6 is met only
  below about 120 uA (ff_cold) or 80 uA (ss_hot).
- At equal current ff_cold is 1.17 (80 uA) to 1.33 (320 uA) times faster than ss_hot. The
  review's plain ring had 1.36 to 1.49.

The spread and the falling a set the frequency plan. Code 0 at ff_cold must stay at or
below 2.20 GHz and code 255 at ss_hot must reach 2.60 GHz, while the step near code 0 at
ff_cold, about 2.2 GHz x a x I_unit / I_base, must stay under 8 MHz. With the stand-in ring
no base current satisfies all three: a base large enough for the step leaves too small a
current ratio for the spread.

Frequency plan
--------------

The plan closes in the full schematic (aquit_lo with the DAC, its bias, the two master
branches and the enable stage) through four choices:

- Starving sources of 2 / 4 um a stack with switches of 0.5 / 1 um (NMOS / PMOS). The
  sources run at a small overdrive and the switches load the previous stage lightly.
- Master diodes longer than the starving sources (0.72 / 0.25 um NMOS, 1.6 / 0.25 um PMOS,
  against 0.13 um in the stages). The short stage sources gain on the longer masters as the
  current rises, so the stage current grows faster than the DAC current. The effect follows
  the short-channel behaviour of the models, so the tune bench checks it at every corner.
- A DAC reference built on the threshold voltage of M1 (section Bias and temperature).
  It raises the DAC current at slow NMOS and lowers it at fast NMOS, but the rppd resistor
  moves the other way at the resistor corners of ss_hot and ff_cold, and the temperature of
  those corners works against it too. At the row corners the DAC current even runs
  slightly the wrong way: at code 0 it is 18.5 uA at tt, 17.0 uA at ss_hot and 19.7 uA at
  ff_cold (run bias-checks-2026-12-22). The plan closes on the masters' expansion and the
  ring's own spread.
- Steering switches that widen with their tap (1 um up to tap 4, then 2, 4 and 8 um). The
  MSB tap's switch carries 128 times the LSB's current. With equal 1 um switches it dropped
  enough at ss_hot to push the MSB units towards triode, and the first cut's smallest step
  at ss_hot was -2.08 MHz at the 127 to 128 carry (first cut in run lo-2026-12-21).

I_base is 176 units and a unit is about 0.1 uA (0.105 uA at tt). A DUMP diode of the
master's size holds the dump node near the voltage of OUT.

The tune bench solves the operating point with EN low, raises EN at t = 0, waits 6 ns and
measures 10 periods at I1's output. The stand-in output chain (I1, then aquit_lo_buf for
LOB and for LO) cannot swing 30 fF fully at ss_hot, so LO itself is measured once the real
chain exists. A test (``tests/test_lo_settle.py``) holds the 6 ns start against a 40 ns run
within 0.2 LSB at codes 0 and 255 on every corner. With the present bias 5 ns is already
within 0.12 LSB; with the first bias 5 ns read about one LSB high at ss_hot.

.. list-table:: Short-form tune bench on the schematic (run lo-2026-12-22)
   :header-rows: 1

   * - corner
     - f at code 0 (GHz)
     - f at code 255 (GHz)
     - smallest step (MHz)
     - largest step (MHz)
   * - tt
     - 1.811
     - 3.062
     - 2.86
     - 6.69
   * - ss_hot
     - 1.616
     - 2.624
     - 1.76
     - 6.49
   * - ff_cold
     - 2.034
     - 3.491
     - 3.76
     - 7.17
   * - sf
     - 2.000
     - 3.217
     - 2.51
     - 6.96
   * - fs
     - 1.628
     - 2.903
     - 3.21
     - 6.49

Against the acceptance conditions: f at code 0 at ff_cold is 2.034 GHz (at most 2.20),
f at code 255 at ss_hot is 2.624 GHz (at least 2.60), and the largest step is 7.17 MHz at
ff_cold near code 0 (at most 8.0).

The top of the sweep is 3.491 GHz at ff_cold and 3.062 GHz at tt. Both are set by the
process spread at code 255: with f at code 255 at ss_hot held at the 2.60 GHz acceptance
figure, the top at ff_cold is 2.60 GHz times the ratio of the two, about 1.33 today. The
variants of run bias-study-2026-12-22 moved the top by less than 0.2 GHz (3.45 to
3.64 GHz), because the resistor corners take most of the reference's process tracking back.
Stronger tracking needs a reference that the resistor corners do not pull back, and the
specification pairs wcs resistors with ss and bcs with ff for every resistor of the kit, so
it would be a reference of a different kind, with its own review. Until then the output chain must hold its duty near 3.5 GHz (design review R3-6).

The range rows hold at the true temperature ends as well (``benches/drift_study.py code``,
run drift-study-2026-12-22, 1.2 V). At ff and 85 C, code 0 gives 2.057 GHz with bcs
resistors and 1.951 GHz with typical ones, against 2.25 GHz; the first bias gave 2.657 GHz
there, because it sped up when hot. At ss and -20 C, code 255 gives 2.688 GHz with wcs
resistors and 2.762 GHz with typical ones, against 2.55 GHz.

With the MSB tap halved (64 units: the last 8 of its 16 instances removed from a copy of the
netlist), f at code 255 at ss_hot falls from 2.624 to 2.481 GHz, below the 2.55 GHz of
range_high (run drift-study-2026-12-22), so the planted fault msb_starving_halved will fail
range_high with the present bias. With the first bias it only fell to 2.712 GHz (run
msb-halved-2026-12-21).

Bias and temperature
--------------------

A fused part keeps the code picked at 27 C from -20 to 85 C, and IREF is constant over
temperature, so the DAC reference must hold LO in the 2.313 to 2.403 GHz window by itself
while it tracks process strongly enough for the frequency plan. The first bias copied IREF
25 : 2 into the reference and leaned on long masters, and a part trimmed at 27 C drifted
-224 / +266 MHz at tt (run drift-2026-12-21, finding P-3). The earlier notes quoted
-17 / +9 MHz for masters at the stages' length, but that run sat near 3.3 GHz, where the
ring is no longer current-limited. At the working point that variant drifts about
-72 / +82 MHz and reaches only 2.35 GHz at code 255 at ss_hot, below range_high (study of
the plan, AQUIT architecture, section Bias and temperature), so it is no cure.

The reference is now a threshold-referenced current. A 0.4 uA copy of IREF, turned round
by the PMOS pair MPB and MPS, feeds the drain of M1 (NMOS 1 / 1 um). The follower M2 (NMOS
2 / 0.5 um) takes its gate from that drain and holds M1's gate, and so its Vgs, across RB,
an rppd resistor of 0.5 x 67 um (about 35 kOhm). The current Vgs(M1) / RB, 7.5 uA at tt and
27 C, flows through M2 into the DAC reference diode together with a 0.8 uA copy of IREF.
The diode is 80 units wide, so a unit carries about 0.1 uA. Vgs(M1) falls as the
temperature rises and as the threshold voltage falls, so the DAC current tracks process,
and with the masters shortened to 0.25 um the stage current is nearly flat over temperature
at the working point.

.. list-table:: Bias devices
   :header-rows: 1

   * - device
     - size (um)
     - role
   * - MIR
     - 25 x 0.5 / 2
     - IREF diode, 0.4 uA a unit
   * - MDR
     - 2 x 0.5 / 2
     - 0.8 uA of IREF into the DAC reference
   * - MB1, MPB, MPS
     - 0.5 / 2, 1 / 4, 1 / 4
     - 0.4 uA of IREF into M1's drain
   * - M1, M2
     - 1 / 1, 2 / 0.5
     - threshold reference and follower
   * - RB
     - rppd 0.5 x 67
     - Vgs(M1) / RB, 7.5 uA at tt
   * - DAC reference
     - 80 x 1 / 30
     - one instance; unit about 0.1 uA
   * - MMN, MDN, MMC
     - 0.72 / 0.25
     - NMOS master, dump diode, NMOS copy into the PMOS master
   * - MMP
     - 1.6 / 0.25
     - PMOS master

The sizes come from the six variants of run bias-study-2026-12-22, each judged by its
frequency plan, its drift at the five corners and its worst sample of ten at ff_cold. The
plan's stand-in sizes (variant A) met every row, but left the IREF diode at 46.8 mV and the
NMOS master copy at 49.5 mV of saturation margin. Narrower IREF units and a wider PMOS
master (variant F, drawn) fix both and lower the top of the sweep by 58 MHz. The share of
IREF moves the drift between the two ends of the temperature range (0.4 uA: hot end 44 MHz
low at fs; 1.2 uA: cold end 49 MHz low in one ff sample), and 0.8 uA balances them. Masters
of two fingers at twice the DAC current gained 2 MHz on the worst sample, which does not pay
for 55 uA, and masters at 0.2 um left the hot end 47 to 67 MHz low.

.. list-table:: Drift bench on the schematic, code picked for 2.358 GHz at 27 C (run lo-2026-12-22)
   :header-rows: 1

   * - corner
     - code
     - LO at -20 C (GHz)
     - LO at 27 C (GHz)
     - LO at 85 C (GHz)
   * - tt
     - 88
     - 2.3390
     - 2.3575
     - 2.3440
   * - ss_hot (ss, wcs, 9.8 uA)
     - 140
     - 2.3687
     - 2.3577
     - 2.3235
   * - ff_cold (ff, bcs, 10.2 uA)
     - 44
     - 2.3370
     - 2.3595
     - 2.3341
   * - sf
     - 54
     - 2.3359
     - 2.3590
     - 2.3599
   * - fs
     - 124
     - 2.3534
     - 2.3573
     - 2.3199

Every nominal part stays within 38.1 MHz of 2.358 GHz (fs at 85 C), inside the +/-45 MHz
window. The plan's +/-30 MHz aim for the nominal parts is missed at ss and fs when hot, by
4.5 and 8.1 MHz. Over ten samples at ff_cold, each trimmed on its
own, the codes run from 26 to 92 and the worst sample lands 39.6 MHz low at -20 C (sample 9),
1.6 MHz past the +/-38 MHz aim for the worst sample and 5.4 MHz inside the row.

The worst crossing the review found, ff transistors with wcs resistors, fails by a hair:
over ten samples at 10.2 uA (``benches/drift_study.py drift --process ff --res wcs --iref
10.2e-6 --samples 10``, run drift-study-2026-12-22) the codes run from 64 to 142 and sample 9
lands 46.9 MHz low at -20 C (2.3111 GHz), 1.9 MHz outside the window; a second sample is
43.4 MHz low. Sample 9 comes from the same seed as the worst sample of the drift_mc row,
which lands 39.6 MHz low with bcs resistors. This crossing is not a row corner, so it is a
listed miss and stays open in the crossing study. In every variant of run bias-study-2026-12-22 the cold
end at ff and the hot end at ss and fs moved against each other, so the share of IREF cannot
buy it back without losing the hot end; a reference whose temperature slope is curved, or
less mismatch in the drift's sources, is what is left.

Every sample's 27 C code stays well inside 8 to 247, so no part is pinned at an end of the
range: over ten samples the codes run from 69 to 139 at tt, 127 to 190 at ss with wcs
resistors, 38 to 98 at sf, 26 to 92 at ff_cold and 64 to 142 at ff with wcs resistors
(``benches/drift_study.py drift --samples 10`` at each, run drift-study-2026-12-22; ff_cold
from run lo-2026-12-22). The same samples stay within 30.1 MHz of the target at tt, 35.0 MHz
at ss and 34.8 MHz at sf.

The drift bench (``benches/drift.py``, a command bench of ``signoff/lo.toml``) includes
signoff's header, then its own ``.temp`` line, which ngspice takes over the header's. It picks
the code at 27 C with the successive-approximation routine, runs the held code at -20 and
85 C, and prints LO at the three temperatures with the code. Each transient is its own
ngspice run, so a sample keeps its mismatch only because the seed draws the same part every
time; ``tests/test_drift_bench.py`` checks that, and holds the bench's 85 C run under a
-20 C header against a deck written for 85 C alone.

M2 and every mirror device keep at least 54.5 mV between Vds and their saturation voltage
at ss and ff, -20 and 85 C, codes 0 and 255 (``benches/headroom.py``, run
bias-checks-2026-12-22); the least margins are M2's at ss and -20 C and the IREF diode's at
ff and 85 C (65.7 mV). The check reads the PSP model's own saturation voltage (vdss). Its
test holds that figure against the knee of a standalone sweep for a DAC unit; for M2, which
runs in moderate inversion, and for the short NMOS master copy the knee comparison does not
hold, so their vdss has no second check (listed misses in ``tests/test_headroom.py``).

After VDD ramps from 0 to 1.2 V in 1 us with EN low, the DAC current reaches 1 % of its
final value in 11.8 us at ff_cold and 14.6 us at ss_hot, the slowest corner (``benches/powerup.py``,
run bias-checks-2026-12-22). The time is set by the DAC's gate line, 511 units slewed and
settled by the 8.4 uA of its reference, and hardly depends on the code. The target of 20 us
holds on the schematic without a start-up path; the datasheet will give the extracted time
as the wait between power-good and EN.

At the tt code for 2.358 GHz (code 88), the ring draws 100.3 uA, the masters 26.5 uA, the
DAC 53.7 uA (8.4 uA of it through the reference diode, set by M2 and the IREF copy) and the
rest of the bias 0.9 uA, 181.4 uA in all from VDD with IREF from its own source
(``benches/current_split.py``, run bias-checks-2026-12-22). The plan counted 167 uA; the
ring takes 14 uA more. With EN low 81.0 uA still flows, because the bias, the DAC and both
masters stay on. The cuts of the current budget come with the output chain.

Calibration
-----------

The successive-approximation routine (``aquit.measure.successive_approximation``) starts
from code 0, tries each bit from the MSB down and keeps it while f stays at or below the
target, then takes whichever of the final code and the next one lands nearer. That is nine
transients at most. Its tests hold it against the nearest code of a full table for 200
random monotonic tables, and show that a falling carry step can leave two codes equally
near.

Held against the full sweep at tt (run tune-full-tt-2026-12-22), the routine picks the same
code as the sweep's nearest, 88 at 2.3575 GHz, where the condition was one LSB.

Carry steps under mismatch
--------------------------

The carry bench runs the codes on both sides of every major carry over 10 samples at ss_hot
and ff_cold. The kit draws one width and length error per instance but scales the Vt and
mobility terms with 1/sqrt(m W L), so the DAC schematics keep taps in instances of at most 8
units: a tap merged into one instance shares one width error over all its units and reads
far too pessimistic (finding P-1). The reference and the base are one instance each, since
their shared error moves every code alike and the trim takes it out. Run lo-2026-12-22 gives
a smallest carry step of 2.72 MHz (ss_hot) and a largest of 7.78 MHz (ff_cold) over the 20
samples, against the rows' 0 and 10 MHz.

CPU budget
----------

The plan allows 50 CPU-minutes for the lo configuration, so that the whole CI run fits in
60 minutes on two cores. One transient costs about 4.1 CPU-seconds on the schematic netlist
(6 ns settling, 10 periods measured, time step capped at 10 ps, one thread). Run
lo-2026-12-22 took 43.5 CPU-minutes: 195 transients in the tune bench, 280 in the carry
bench and 165 in the drift bench. To get there from the 102 CPU-minutes of the first run
with the new bias, the tune short form was cut to codes 0 to 16, both sides of every major
carry and codes 240 to 255 (39 codes), the carry bench to the 14 codes of the major carries,
the settling to 6 ns, and the DAC reference and base were drawn as one instance each. The
full sweep is the bench tune_full, which runs outside CI for every release. The extracted
netlist and the benches of the output chain will cost more, and the faults use the carry
bench, so the budget has about 6 CPU-minutes left for them before further cuts.

The time step is capped at 10 ps rather than left to ngspice's error control. The cap's
error in f is smooth over the codes and cancels in the steps, while a free step added up to
1 MHz of noise from code to code. A 20 ps cap would halve the cost but reads f 10 MHz low
at the tt trim code, too much for the drift rows.

Output chain
------------

The output chain (I1, I1B, node A, I2 for LO and the always-on transmission gate for LOB)
is the next piece of work; at schematic level a stand-in of aquit_lo_inv and two
aquit_lo_buf cells stands in for it. Besides the duty rows, LO and LOB must be
complementary: the tune bench will print the LO-to-LOB skew at the rising and at the
falling edge for every corner, and the skew row holds it to at most 10 ps. Duty rows alone
cannot see a skew: two outputs of 50 % duty 60 ps apart pass all four.
