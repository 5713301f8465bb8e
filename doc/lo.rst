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
     - complementary square waves, 30 fF each, from the phase splitter of section Output
       chain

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

- Starving sources of 2 / 4 um a stack with switches of 0.5 / 1 um (NMOS / PMOS) on the bare
  schematic. The sources run at a small overdrive and the switches load the previous stage
  lightly. On the extracted block both are 1.1 times wider, 2.2 / 4.4 and 0.55 / 1.1 um, with the
  masters as they were (section Range against current).
- Master diodes longer than the starving sources (0.72 / 0.25 um NMOS, 0.76 / 0.25 um PMOS
  fed by a half-size NMOS copy, against 0.13 um in the stages). The short stage sources gain on the longer masters as the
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

I_base is 176 units. The reference diode is 62 units since the output chain was drawn (80
before), so a unit carries about 0.136 uA at tt (0.105 uA with 80; 8.455 uA in the diode, run
split-chain-2026-12-22). A tap whose bit is low is switched off: its steering switch ties it
to VDD (section Current cuts).

The tune bench solves the operating point with EN low, raises EN at t = 0, waits 6 ns and
measures 10 periods of LO; it also prints LO's and LOB's duty, the skew between them and
their swing, and stops on a swing that misses 10 % or 90 % of VDD. The carry and drift benches
time I1's output, which runs at the same frequency. Each run of the tune and carry benches
starts with a probe at its first code, long enough for 0.5 GHz, and then keeps one time step
for all its codes, a 50th of the probe's period at 85 % of its frequency but never below
10 ps, so that the step's error still cancels in the steps. On the schematic that is the
10 ps of the earlier runs; on the extracted block, which runs near 1 GHz, it is 20 to 40 ps.
The drift and power benches keep 10 ps and size each run's length from the codes already
measured. A test (``tests/test_lo_settle.py``) holds the 6 ns start against a run from 28 ns on
within 0.2 LSB at codes 0 and 255 on every corner, on the extracted block. On the schematic,
with the present bias, 5 ns was already within 0.12 LSB; with the first bias 5 ns read about
one LSB high at ss_hot.

.. list-table:: Short-form tune bench on the schematic with the drawn output chain (run lo-chain-2026-12-22)
   :header-rows: 1

   * - corner
     - f at code 0 (GHz)
     - f at code 255 (GHz)
     - smallest step (MHz)
     - largest step (MHz)
   * - tt
     - 1.978
     - 3.115
     - 1.98
     - 7.57
   * - ss_hot
     - 1.780
     - 2.615
     - 1.31
     - 6.76
   * - ff_cold
     - 2.200
     - 3.637
     - 3.04
     - 8.07
   * - sf
     - 2.147
     - 3.215
     - 1.47
     - 7.84
   * - fs
     - 1.817
     - 3.011
     - 2.26
     - 7.41

Against the acceptance conditions: f at code 0 at ff_cold is 2.200 GHz (at most 2.20), f at
code 255 at ss_hot is 2.615 GHz (at least 2.60), and the largest step is 8.07 MHz at ff_cold
near code 0, 0.07 MHz past the 8.0 MHz condition (the row allows 10 MHz; design review R4-11).
With the stand-in chain and 80 reference units the figures were 2.045 GHz, 2.615 GHz and
7.14 MHz (run lo-cuts-2026-12-22). The chain's load took range, and the DAC's 62 units give it
back with both ends at their conditions, so no margin is left for extraction.

The top of the sweep is 3.637 GHz at ff_cold and 3.115 GHz at tt (3.500 and 3.061 GHz with the
stand-in). Both are set by the
process spread at code 255: with f at code 255 at ss_hot held at the 2.60 GHz acceptance
figure, the top at ff_cold is 2.60 GHz times the ratio of the two, about 1.34 today. The
variants of run bias-study-2026-12-22 moved the top by less than 0.2 GHz (3.45 to
3.64 GHz), because the resistor corners take most of the reference's process tracking back.
Stronger tracking needs a reference that the resistor corners do not pull back, and the
specification pairs wcs resistors with ss and bcs with ff for every resistor of the kit, so
it would be a reference of a different kind, with its own review. Until then the output chain must hold its duty near 3.5 GHz (design review R3-6).

The range rows hold at the true temperature ends as well (``benches/drift_study.py code``,
1.2 V). At ff and 85 C, code 0 gives 2.074 GHz with bcs resistors (run
drift-study-cuts-2026-12-22; 1.951 GHz with typical ones before the cuts, run
drift-study-2026-12-22), against 2.25 GHz; the first bias gave 2.657 GHz there, because it
sped up when hot. At ss and -20 C, code 255 gives 2.670 GHz with wcs resistors (2.762 GHz
with typical ones before the cuts), against 2.55 GHz.

With the MSB tap halved (64 units: the last 8 of its 16 instances removed from a copy of the
netlist, before the current cuts), f at code 255 at ss_hot falls from 2.624 to 2.481 GHz, below the 2.55 GHz of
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
an rppd resistor of 0.5 x 70.8 um. The current Vgs(M1) / RB flows through M2 into the DAC
reference diode together with a 1.2 uA copy of IREF, 8.5 uA in all at tt and 27 C (run
split-chain-2026-12-22). The diode is 62 units wide, so a unit carries about 0.14 uA. The
figures of this section up to the subsection on the drawn chain are those of the stand-in
chain, with RB 0.5 x 67 um, a 0.8 uA copy of IREF and 80 units. Vgs(M1) falls as the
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
     - 3 x 0.5 / 2
     - 1.2 uA of IREF into the DAC reference (0.8 uA, 2 units, with the stand-in chain)
   * - MB1, MPB, MPS
     - 0.5 / 2, 1 / 4, 1 / 4
     - 0.4 uA of IREF into M1's drain
   * - M1, M2
     - 1 / 1, 2 / 0.5
     - threshold reference and follower
   * - RB
     - rppd 0.5 x 70.8
     - Vgs(M1) / RB (0.5 x 67 um, 7.5 uA at tt, with the stand-in chain)
   * - DAC reference
     - 62 x 1 / 30
     - one instance; unit about 0.14 uA (80 units with the stand-in chain)
   * - MMN
     - 0.72 / 0.25
     - NMOS master
   * - MMC
     - 0.36 / 0.25
     - NMOS copy at half the master current, into the PMOS master
   * - MMP
     - 0.76 / 0.25
     - PMOS master

The sizes come from the six variants of run bias-study-2026-12-22, each judged by its
frequency plan, its drift at the five corners and its worst sample of ten at ff_cold. The
plan's stand-in sizes (variant A) met every row, but left the IREF diode at 46.8 mV and the
NMOS master copy at 49.5 mV of saturation margin. Narrower IREF units and a wider PMOS
master (variant F) fix both and lower the top of the sweep by 58 MHz. The PMOS master copy
was then halved (section Current cuts), which keeps VBP and the margins. The share of
IREF moves the drift between the two ends of the temperature range (0.4 uA: hot end 44 MHz
low at fs; 1.2 uA: cold end 49 MHz low in one ff sample), and 0.8 uA balances them. Masters
of two fingers at twice the DAC current gained 2 MHz on the worst sample, which does not pay
for 55 uA, and masters at 0.2 um left the hot end 47 to 67 MHz low.

.. list-table:: Drift bench on the schematic, code picked for 2.358 GHz at 27 C (run lo-cuts-2026-12-22)
   :header-rows: 1

   * - corner
     - code
     - LO at -20 C (GHz)
     - LO at 27 C (GHz)
     - LO at 85 C (GHz)
   * - tt
     - 88
     - 2.3357
     - 2.3560
     - 2.3455
   * - ss_hot (ss, wcs, 9.8 uA)
     - 145
     - 2.3661
     - 2.3598
     - 2.3301
   * - ff_cold (ff, bcs, 10.2 uA)
     - 42
     - 2.3341
     - 2.3578
     - 2.3382
   * - sf
     - 56
     - 2.3327
     - 2.3576
     - 2.3615
   * - fs
     - 123
     - 2.3539
     - 2.3596
     - 2.3251

Every nominal part stays within 32.9 MHz of 2.358 GHz (fs at 85 C), inside the +/-45 MHz
window; the plan's +/-30 MHz aim for the nominal parts is missed by 2.9 MHz there. Over ten
samples at ff_cold, each trimmed on its own, the codes run from 22 to 95 and the worst sample
lands 33.1 MHz low at -20 C (sample 7), inside the +/-38 MHz aim for the worst sample. Before
the current cuts the same bench gave 38.1 MHz (fs, 85 C) and 39.6 MHz (a sample at -20 C,
run lo-2026-12-22). With the cuts the hot ends at ss and fs came up by 5 to 7 MHz and the
cold ends at tt and ff went down by about 3 MHz; the samples are other parts, since removing
the dump diode changes the order of the draws.

The worst crossing the review found, ff transistors with wcs resistors, now stays inside the
window. Over ten samples at 10.2 uA (``benches/drift_study.py drift --process ff --res wcs
--iref 10.2e-6 --samples 10``, run drift-study-cuts-2026-12-22) the codes run from 58 to 145
and the worst sample lands 40.1 MHz low at -20 C (2.3179 GHz), 2.1 MHz past the +/-38 MHz aim
and 4.9 MHz inside the window. Before the current cuts the same run left one sample 46.9 MHz
low, 1.9 MHz outside the window (run drift-study-2026-12-22). In every variant of run
bias-study-2026-12-22 the cold end at ff and the hot end at ss and fs moved against each
other, so the share of IREF cannot buy more margin at one end without losing it at the
other; a reference whose temperature slope is curved, or less mismatch in the drift's
sources, is what is left.

On the extracted block two of ten ff_cold samples trim at code 0, the bottom of the range,
where a part cannot be trimmed lower (run ring-core-2026-12-23, section After extraction). The
codes that follow are from the schematic with the stand-in chain: over ten samples they run
from 68 to 146 at tt, 118 to 211 at ss with wcs resistors, 35 to 108 at sf, 22 to 95 at ff_cold
and 58 to 145 at ff with wcs resistors (``benches/drift_study.py drift --samples 10`` at each,
schematic run drift-study-cuts-2026-12-22; ff_cold from schematic run lo-cuts-2026-12-22). In
those schematic runs the samples stay within 32.3 MHz of the target at tt and 35.9 MHz at sf,
but one sample at ss ends 44.3 MHz low at 85 C, 0.7 MHz inside the window. The drift_mc row
holds mismatch only at ff_cold, so signoff does not judge mismatch at the ss and fs hot end;
in those schematic runs the hot end at ss and fs was the side that the cuts and the variants
left tightest.

With the drawn output chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC current that buys the range back with the drawn chain (62 reference units) left the
hot ends low: with the same bias otherwise, the fs part ended 45.5 MHz low at 85 C, outside
the window (run lo-chain-draft-2026-12-22). A larger IREF share makes the DAC current fall
less with temperature. With 3 units of MDR (1.2 uA) and RB lengthened to 70.8 um, so that the
reference current stays near its level, every nominal part stays within 25.5 MHz of the
target; 4 units and 75 um overshoot at the cold end (run bias-trim-2026-12-22).

.. list-table:: Drift bench with the drawn chain (run lo-chain-2026-12-22)
   :header-rows: 1

   * - corner
     - code
     - LO at -20 C (GHz)
     - LO at 27 C (GHz)
     - LO at 85 C (GHz)
   * - tt
     - 55
     - 2.3385
     - 2.3599
     - 2.3525
   * - ss_hot (ss, wcs, 9.8 uA)
     - 116
     - 2.3634
     - 2.3577
     - 2.3325
   * - ff_cold (ff, bcs, 10.2 uA)
     - 17
     - 2.3351
     - 2.3598
     - 2.3432
   * - sf
     - 29
     - 2.3373
     - 2.3603
     - 2.3621
   * - fs
     - 82
     - 2.3492
     - 2.3593
     - 2.3338

The worst nominal part is 25.5 MHz low (ss_hot at 85 C), inside the +/-30 MHz aim. Over ten
ff_cold samples the worst lands 43.0 MHz low (2.3150 GHz, sample 7), inside the window but
5 MHz past the +/-38 MHz aim. The codes fell with the DAC current: the ff_cold samples took
22, 26, 28, 27, 39, 11, 27, 53, 0 and 44, so one sample is pinned at code 0 and the plan's
condition that every code lies in 8 to 247 is missed (design review R4-5). The saturation
margins fell too: the headroom bench now gives XMMC 11.5 mV at ss, 85 C, code 255 and M2
20.0 mV at ss, -20 C, against 50 mV (``benches/headroom.py`` on the netlist of run
lo-chain-2026-12-22; design review R4-4). Both follow from buying the range with current
density in the reference and the masters, and both stay open with the chain's load on the
ring.

The drift bench (``benches/drift.py``, a command bench of ``signoff/lo.toml``) includes
signoff's header, then its own ``.temp`` line, which ngspice takes over the header's. It picks
the code at 27 C with the interpolated search (section Calibration), runs the held code at -20 and
85 C, and prints LO at the three temperatures with the code. Each transient is its own
ngspice run, so a sample keeps its mismatch only because the seed draws the same part every
time; ``tests/test_drift_bench.py`` checks that, and holds the bench's 85 C run under a
-20 C header against a deck written for 85 C alone.

M2 and every mirror device keep at least 54.5 mV between Vds and their saturation voltage
at ss and ff, -20 and 85 C, codes 0 and 255 (``benches/headroom.py``, runs
bias-checks-2026-12-22 and, after the current cuts, cuts-2026-12-22); the least margins are M2's at ss and -20 C and the IREF diode's at
ff and 85 C (65.7 mV). The check reads the PSP model's own saturation voltage (vdss). Its
test holds that figure against the knee of a standalone sweep for a DAC unit; for M2, which
runs in moderate inversion, and for the short NMOS master copy the knee comparison does not
hold, so their vdss has no second check (listed misses in ``tests/test_headroom.py``).

After VDD ramps from 0 to 1.2 V in 1 us with EN low, the DAC current reaches 1 % of its
final value in 11.8 to 17.2 us, slowest at ss_hot and code 0 (``benches/powerup.py``, run
cuts-2026-12-22). The time is set by the DAC's gate line, 511 units slewed and settled by the
8.4 uA of its reference. With the taps dumped it hardly depended on the code (11.8 to
14.6 us, run bias-checks-2026-12-22); with unused taps switched off, low codes take up to
2.6 us longer. The target of 20 us holds on the schematic without a start-up path; the
datasheet will give the extracted time as the wait between power-good and EN.

At the tt code for 2.358 GHz (code 88), the ring draws 100.3 uA, the masters 13.0 uA, the
DAC 36.1 uA (8.4 uA of it through the reference diode, set by M2 and the IREF copy) and the
rest of the bias 0.9 uA, 150.2 uA in all from VDD with IREF from its own source
(``benches/current_split.py``, run cuts-2026-12-22). Before the current cuts the same parts
drew 181.4 uA, against the plan's 167 uA; the ring takes 14 uA more than the plan counted.
With EN low 50.0 uA still flows, because the bias, the DAC and both masters stay on.

Current cuts
------------

The plan's current budget at 2.36 GHz did not close (design review R3-2), so the core current
is cut before the output chain is frozen. Two cuts are drawn; together they save 31.2 uA at
the tt code for 2.358 GHz, and ring, masters, DAC and bias now draw 150.2 uA (run
cuts-2026-12-22).

.. list-table:: Current cuts at the tt code for 2.358 GHz (run cuts-2026-12-22)
   :header-rows: 1

   * - cut
     - saving
     - cost
   * - unused taps switched off: the DAC's DUMP pin on VDD instead of a dump diode
     - 17.6 uA (DAC 53.7 to 36.1 uA)
     - DAC settling after a code step: up to 12.8 us for a full-scale step (ss_hot), 0.67 us
       for the MSB carry and about 20 ns for one LSB, against at most 0.68 us with dumped
       taps; range, step and drift unchanged within the differences below
   * - PMOS master copy at half current: NMOS copy 0.36 / 0.25 um, PMOS master 0.76 / 0.25 um
     - 13.5 uA (masters 26.5 to 13.0 uA)
     - at 0.8 um the PMOS master lost 13 MHz at tt and 23 MHz at ss_hot code 255, so it was
       trimmed back to 0.76 um; f at code 255 at ss_hot is 2.615 GHz against 2.624 GHz before,
       and the drift's hot ends came up by 5 to 7 MHz

The calibration waits out the DAC's settling after each trial code: 15 us covers every step
measured. The third cut, DAC units at half current with the masters' mirror ratio doubled,
was tried and not drawn: the nominal part at ss and fs ended 46 MHz low at 85 C, outside the
window, and one sample of ten at ff_cold was pinned at code 0 (run cuts-2026-12-22).

Calibration
-----------

The successive-approximation routine (``aquit.measure.successive_approximation``) starts
from code 0, tries each bit from the MSB down and keeps it while f stays at or below the
target, then takes whichever of the final code and the next one lands nearer. That is nine
transients at most. Its tests hold it against the nearest code of a full table for 200
random monotonic tables, and show that a falling carry step can leave two codes equally
near.

The drift, power, pushing and startup benches find the same code with fewer transients
(``aquit.measure.interpolated_search``). It runs the codes that successive approximation runs
first, 128 and then 64 or 192, and from then on the code on a straight line through the two
codes measured nearest the target, so that it ends on two neighbouring codes either side of
it and keeps the nearer. A line that fails to halve the span three times running is followed
by a bisection. On the extracted ring this takes three to five transients where successive
approximation takes eight or nine, and a part's trim is most of its drift runs. Its tests hold
it against successive approximation and the nearest code on 300 random rising tables, on
curves that bend like the ring's, and on falling carry steps of 3 to 20 MHz. A rising f is
what it needs, and the tune bench's monotonic row and the carry rows hold that.

Held against the full sweep at tt (run tune-full-tt-2026-12-22), the routine picks the same
code as the sweep's nearest, 88 at 2.3575 GHz, where the condition was one LSB. The full
sweep at the five corners (run tune-full-2026-12-22, before the current cuts) finds the same
smallest and largest steps and the same ends as the short form of run lo-2026-12-22.

Carry steps under mismatch
--------------------------

The carry bench runs the codes on both sides of every major carry over 10 samples at ss_hot
and ff_cold. The kit draws one width and length error per instance but scales the Vt and
mobility terms with 1/sqrt(m W L), so the DAC schematics keep taps in instances of at most 8
units: a tap merged into one instance shares one width error over all its units and reads
far too pessimistic (finding P-1). The reference and the base are one instance each, since
their shared error moves every code alike and the trim takes it out. Run lo-2026-12-22 gives
a smallest carry step of 2.72 MHz (ss_hot) and a largest of 7.78 MHz (ff_cold) over the 20
samples, against the rows' 0 and 10 MHz. With the drawn chain and 62 reference units the
largest carry step grew with the unit current, to 9.03 MHz (ff_cold sample 1), and the
smallest is 2.16 MHz (ss_hot sample 6; run lo-chain-2026-12-22).

Layout
------

aquit_lo is drawn whole by ``aquit/lo.py`` from the cells of the primitive library, and
signoff judges every lo row on its extraction. The DAC (aquit_lo_dac, 433 x 218 um) lies at
the bottom. A routing channel runs along its top edge, and every other cell sits in one row
above the channel, each in its own p+ and n-well rings:

.. list-table:: The row, left to right
   :header-rows: 1

   * - cell
     - contents
   * - aquit_lo_code0 to aquit_lo_code7
     - the two inverters of each code bit (CODEk to BNk to Bk), NMOS 0.3 um and PMOS 0.6 um
   * - aquit_lo_bias
     - MIR with MDR in the middle of its strip, MB1, M1, M2 and the NMOS master and its copy
       in the p+ ring; the PMOS master, MPB and MPS in the n-well ring
   * - aquit_lo_rb
     - RB, rppd 0.5 x 70.8 um, in a p+ ring
   * - aquit_lo_ring
     - the core: the three stages, I1, the loads XD1 and XD2 and the phase splitter, every
       NMOS in one p+ ring and every PMOS in one n-well ring

Every cell brings its nets out on Metal2 rails. A Metal3 drop lands on one rail of each net
of a cell (the lowest in the row, the highest in the DAC) and runs to that net's Metal2 track
in the channel. A drop keeps a pitch clear of the cell's own Metal3 below the rail it lands
on. Tracks are packed from the left edge, so nets whose spans do not overlap share a track.
VDD and VSS have tracks
four pitches wide, with Mn.e's space to their neighbours. The ports are labelled on Metal2 at
the left end of their tracks.

Ring core
~~~~~~~~~

The ring nodes, I1's output A1 and the splitter's inner nodes never leave aquit_lo_ring
(``aquit/ring.py``), which is drawn for the least wiring on them. The NMOS strips hang from
the top edge of their row and the PMOS strips stand on the bottom edge of theirs, so that the
switches, the outputs and the loads' gates lie on the two edges that face each other across
the rings. Starving sources, supplies, bias and EN are taken off the far edges:

- Each stage's two switches and the next load's gate are joined by a poly bar just beyond the
  strip, contacted between the stage and the load. The bias gates have their heads on the far
  side, VBN and VBP on one Metal2 rail, EN on a second.
- A stage's output column runs on Metal1 over its own input bar to a line that ends on the
  next stage's bar contact. The lines lie 0.3 um beyond the bars, so they cross an input bar
  only at the output column, and 0.5 um inside the rings.
- One Metal2 riser a node joins the NMOS and PMOS sides across the two rings, at least 1.5 um
  from any other riser. N3 runs from X3 at the left end to X1 and I1 on Metal3 in the middle
  of the 1.8 um gap between the rings, with a riser at each end.
- The VSS and VDD regions have Metal1 columns to a Metal2 rail over the far part of the strips,
  about 1 um from the narrow switches, landing on the ring's side arms.
- The loads XD1 and XD2 are one gate a side with drain and source on the rail
  (aquit_lo_load), so they load N1 and N2 with about I1's gate and do not switch. I1 is an
  inverter whose output A1 runs on Metal1 lines to the splitter's first bar.
- EN, VBP and VDD come down Metal3 tracks between I1 and the splitter to rails below the p+
  ring, where the drops land. VBN, EN and VSS are taken from their rails inside.
- The splitter follows the tracks in the order I1B, I2A, I2, the gate TG, I3. Each inverter's
  two fingers share one bar, contacted at its left column and fed by a line from the stage
  before. A crosses from I1B to the gate on Metal3 in the gap, as N3 does. The gate's fingers
  take VDD (NMOS) and VSS (PMOS) from rails of their own beyond the far edges, and its two
  dummies, which the schematic has, are tied off to the row's rail.
- LO and LOB leave their risers on Metal3 down to two Metal2 rails that lie end to end below
  the p+ ring, so that the two outputs never run side by side. Beside each other over 9 um
  they took 5.0 fF of coupling, which counts double since they swing in opposite senses.

.. list-table:: Strips of aquit_lo_ring, left to right (widths in um, switches beside the output)
   :header-rows: 1

   * - row
     - strips
   * - NMOS
     - X3 (VSS, VBN 2.2, switch 0.55, N3, switch, VBN, VSS), XD2 (0.52), X2, XD1, X1 (with an
       EN switch of 0.55 um in each stack), I1 (0.52), I1B (2 x 0.98), I2A (2 x 0.365),
       I2 (2 x 0.88), TG (2 x 0.7), I3 (2 x 1.3)
   * - PMOS
     - X3 (VDD, VBP 4.4, switch 1.1, N3, switch, VBP, VDD), XD2 (1.16), X2, XD1, the EN pull-up
       (two 0.3 um fingers between VDD regions), X1, I1 (1.16), I1B (2 x 1.86), I2A (2 x 1.0),
       I2 (2 x 2.14), TG (2 x 0.9), I3 (2 x 2.4)

I1's strip is VSS (or VDD), IN, A1, the dummy with its gate on the rail, A1, as the schematic
of aquit_lo_inv lists it. The stage and splitter schematics' other dummies have all their
terminals on a rail and are not drawn. The core is 25.8 x 17.5 um and the block
433.4 x 268.7 um.

Magic's wiring on the ring nodes fell from 21.7, 21.6 and 23.3 fF (N1, N2, N3) to 3.3, 2.8
and 3.5 fF, and A1's from 22.6 to 2.7 fF (runs node-caps-2026-12-22 and
node-caps-final-2026-12-23). The splitter's nodes carry 2.5 to 6.0 fF, A the most. DRC is clean on the kit's deck and LVS matches with
device sizes for aquit_lo. aquit_lo_stage, aquit_lo_stage_en, aquit_lo_inv and aquit_lo_out
stay in the primitive library as cells of their own (``aquit/library.py``), but they are no
longer placed, so signoff's lo configuration checks only the block and the DAC.

Ring node capacitance
~~~~~~~~~~~~~~~~~~~~~

Each node of the core, its devices and its wiring by the net on the other side, from signoff's
Magic extraction of the block (``benches/node_caps.py``, run node-caps-final-2026-12-23 in
run report node-caps-2026-12-23; in fF):

.. list-table:: Node capacitance of the core by part, Magic's wiring
   :header-rows: 1

   * - node
     - devices (ngspice)
     - VSS and substrate
     - VDD
     - ring nodes
     - splitter nodes, LO and LOB
     - bias and EN
     - wiring, Magic
     - total
   * - N1
     - 7.31
     - 1.16
     - 1.30
     - 0.62
     - 0.00
     - 0.17
     - 3.25
     - 10.56
   * - N2
     - 7.00
     - 1.03
     - 1.01
     - 0.60
     - 0.00
     - 0.14
     - 2.78
     - 9.78
   * - N3
     - 6.94
     - 1.41
     - 0.96
     - 0.92
     - 0.00
     - 0.23
     - 3.53
     - 10.47
   * - A1
     - 6.95
     - 0.84
     - 0.93
     - 0.30
     - 0.47
     - 0.16
     - 2.70
     - 9.65
   * - A
     - 8.75
     - 1.42
     - 1.51
     - 0.46
     - 2.54
     - 0.02
     - 5.95
     - 14.70
   * - AL
     - 7.61
     - 0.64
     - 0.80
     - 0.00
     - 1.07
     - 0.01
     - 2.52
     - 10.13
   * - AB
     - 9.63
     - 0.59
     - 0.57
     - 0.00
     - 2.11
     - 0.01
     - 3.28
     - 12.91
   * - LO
     - 4.41
     - 1.85
     - 0.81
     - 0.00
     - 0.78
     - 0.00
     - 3.44
     - 7.85
   * - LOB
     - 3.58
     - 1.32
     - 0.83
     - 0.00
     - 1.14
     - 0.03
     - 3.32
     - 6.90

The devices are measured by ngspice on the node's extracted devices alone (mos_tt, 27 C, mean
over 0 to 1.2 V). No Metal2 or Metal3 of these nodes runs at 0.21 um, so the estimate at the
coupled-line structure's hand value (below) equals Magic's figure on every node, and neither
extractor's 1.6 times gap on minimum-space Metal2 moves them. Against 21.5 to 24.1 fF of wiring
a ring node on the first layout (run node-caps-2026-12-22), the devices are now two thirds of
each ring node. The hand sum of the devices stays about twice ngspice's on the ring nodes, as
before, so the table uses ngspice's. A's largest coupling is to AB across the gate (1.6 fF), which
does not slow A, since AB follows it. LO and LOB carry their 30 fF loads beside these figures.

After extraction
~~~~~~~~~~~~~~~~

Every lo row runs on the extracted block. signoff asks Magic for the block's extraction
(``make extracted``), and ``aquit/merge.py`` merges parallel unit devices of one kind, nets
and size into instances of at most 8, as the schematic groups the DAC taps, and drops
devices whose four terminals share one net. The wiring capacitors stay as Magic wrote them,
and ``aquit/netlist_check.py`` refuses a netlist that holds wiring beside a device with the
kit's pre-layout allowance (design review R6-1). The merged netlist has 217 instances for
Magic's 813 devices.

.. list-table:: Short-form tune bench on the extracted block (run ring-core-2026-12-23)
   :header-rows: 1

   * - corner
     - f at code 0 / 255 (GHz)
     - smallest / largest step (MHz)
     - LO duty (%)
     - LOB duty (%)
     - skew (ps)
   * - tt
     - 1.941 / 3.170
     - 1.91 / 8.31
     - 45.28 to 50.33
     - 50.12 to 55.00
     - 24.3
   * - ss_hot
     - 1.754 / 2.641
     - 1.23 / 7.20
     - 48.88 to 52.18
     - 47.58 to 51.21
     - 31.8
   * - ff_cold
     - 2.133 / 3.727
     - 3.25 / 9.23
     - 42.16 to 48.54
     - 51.90 to 58.04
     - 18.7
   * - sf
     - 2.122 / 3.286
     - 1.80 / 9.82
     - 47.22 to 52.21
     - 49.10 to 53.56
     - 27.1
   * - fs
     - 1.773 / 3.050
     - 2.42 / 8.02
     - 43.85 to 48.76
     - 50.57 to 55.85
     - 23.7

With the ring core the block meets both range rows and the plan's two range conditions: f at
code 0 at ff_cold is 2.133 GHz (row 2.25, plan 2.20) and f at code 255 at ss_hot 2.641 GHz (row
2.55, plan 2.60). On the first layout these were 0.668 and 0.876 GHz (run
lo-extracted-2026-12-22). The range is monotonic at every corner. Its largest step is 9.82 MHz
at sf, from code 7 to 8, beside 7.25 MHz from 6 to 7. The sum of the two is that of the run
before (8.68 and 8.43 MHz), so about 1.3 MHz of it is the bench's own reading of code 7, and the
steady step near code 0 is 8.5 MHz at sf and ff_cold. The plan asks for 8.0 MHz, which is missed
(section Range against current).

The other rows on the extraction (run ring-core-2026-12-23):

- drift and drift_mc hold: the nominal parts lie at 2.326 to 2.367 GHz at -20, 27 and 85 C, and
  the ten ff_cold samples at 2.314 to 2.361 GHz, the worst 0.9 MHz inside the window. The
  samples took codes 30, 0, 23, 53, 44, 0, 13, 32, 26 and 26, so two trim at code 0, below the
  plan's 8 (design review R7-7). A sample at code 0 cannot be trimmed lower.
- The carry rows hold: 4.63 MHz at tt, and under mismatch 2.57 to 9.82 MHz, the largest at
  ff_cold sample 6, 0.18 MHz inside the 10 MHz row.
- The supply current at the tt code for 2.36 GHz (code 55) is 542.0 uA against 400 uA, and the
  crossing check agrees with the FFT within 0.105 MHz.
- LO's duty falls to 42.16 % and LOB's rises to 58.04 % at ff_cold code 0, and the skew reaches
  31.8 ps at ss_hot, all in signoff/pending. The ring node N3 is high for 52 to 55 % of the
  period, and I1 moves A1 further with the code (design review R7-2). The splitter's LOB branch
  lags LO's (R7-1). These are the first stage's and the splitter's, which come next.
- The stretch rows: start-up within 1 % after 1.72 ns at tt; pushing 2.296 GHz/V at tt, and
  3.251, 1.962, 2.333 and 2.288 GHz/V at ss_hot, ff_cold, sf and fs (runs push-ss_hot and the
  like in run report ring-core-2026-12-23), against 1.0 GHz/V. The top of the range is set by
  the switches, whose drop follows VDD, since the starving sources leave saturation at
  mid-swing (R7-5). The jitter bench still cannot read a flat extraction.

Magic's extraction gives a device whose drain and source are one net that net's whole Metal1
area and perimeter as its source area. ``make extracted`` lists such devices. The core has
none on its nodes, since I1 and the splitter's gate are drawn without dummies on their signal
nets (with them, A1 carried 2.7 um2 and A 5.0 um2, and the current at the tt code for 2.36 GHz
was about 15 uA higher by the review's run, R7-10). The bias lines carry large ones (VG 186 um2,
the NMOS master line 47 um2), which slow the bias's recovery and not the ring. The merged
netlist keeps them as Magic wrote them.

The tune bench's 6 ns start read f at code 0 0.57 to 0.66 LSB high against a run from 28 ns on,
on the first layout; ``tests/test_lo_settle.py`` keeps this as a listed miss (design review
DR-3), and it still fails on the core.

Range against current
~~~~~~~~~~~~~~~~~~~~~

The ring was sized on the extracted block (design review R6-4). ``benches/ring_scale.py``
draws each candidate as a block of its own with ``lo.lo(ring=...)``, scales the stages' widths
in a copy of the schematic netlist, and runs DRC, LVS, signoff's extraction and the merge on
it. ``benches/ring_core.py`` then runs the two range conditions and tt codes 0, 128 and 255 on
the merged netlist, times f at ring node N1, and finds the tt code for 2.36 GHz by two straight
lines through the codes run. The PMOS of the ring stages, of I1 and the loads, and of the
splitter are fed from 0 V sources of their own, so the VDD current comes apart by part; IREF's
10 uA is taken off.

.. list-table:: Resized rings on the extracted block (f in GHz, currents in uA at the tt code; runs ring-core-2026-12-23)
   :header-rows: 1

   * - candidate
     - NMOS source / switch (um)
     - PMOS source / switch (um)
     - f code 0, ff_cold
     - f code 255, ss_hot
     - tt code, f
     - ring stages
     - I1 and loads
     - splitter with LO's and LOB's loads
     - DAC, masters, bias and code inverters
     - VDD
   * - core, I1 and splitter as drawn first
     - 2.0 / 0.5
     - 4.0 / 1.0
     - 2.024
     - 2.533
     - 82, 2.412
     - 99.1
     - 45.0
     - 371.4
     - 60.5
     - 576.0
   * - switches 1.25
     - 2.0 / 0.625
     - 4.0 / 1.25
     - 1.922
     - 2.614
     - 90, 2.396
     - 111.4
     - 44.9
     - 369.0
     - 61.9
     - 587.2
   * - switches 1.5
     - 2.0 / 0.75
     - 4.0 / 1.5
     - 1.808
     - 2.622
     - 104, 2.382
     - 124.1
     - 44.6
     - 367.2
     - 64.6
     - 600.5
   * - sources 1.1, switches 1.25
     - 2.2 / 0.625
     - 4.4 / 1.25
     - 2.082
     - 2.707
     - 61, 2.367
     - 109.8
     - 43.7
     - 365.7
     - 56.4
     - 575.5
   * - all 1.1 (chosen)
     - 2.2 / 0.55
     - 4.4 / 1.1
     - 2.145
     - 2.657
     - 54, 2.364
     - 101.9
     - 43.6
     - 365.4
     - 55.2
     - 566.1
   * - all 1.05
     - 2.1 / 0.525
     - 4.2 / 1.05
     - 2.074
     - 2.584
     - 66, 2.370
     - 100.4
     - 35.3
     - 346.0
     - 57.3
     - 539.0
   * - all 1.1, as drawn now
     - 2.2 / 0.55
     - 4.4 / 1.1
     - 2.134
     - 2.645
     - 56, 2.366
     - 102.8
     - 35.3
     - 350.5
     - 55.4
     - 543.9

The first six rows have I1 and the gate with their dummies on A1 and A, which Magic gives their
nets' Metal1 area (R7-10), and I2's PMOS at 1.715 um. The last one is the block as drawn now,
without those dummies and with I2's PMOS at 2.14 um, which keeps LOB's duty at ss_hot code 255
above 45 % once they are gone (47.58 % against 44.52 %). In every
candidate the masters keep their size. Wider sources therefore raise the mirror ratio and the
ring's current at every code, and wider switches load the ring nodes with more gate.

Three things follow from the table:

- The ring current near 2.36 GHz grows with the switches' width: 99 uA with the first switches
  (at 2.41 GHz; their top at ss_hot misses the plan's 2.60 GHz and the row), 111 and 124 uA with
  1.25 and 1.5 times wider ones.
- Sources and switches 1.1 times wider meet both conditions with the least ring current,
  101.9 uA, because the larger mirror ratio buys the range with current rather than with gate
  on the ring nodes. At 1.05 times, f at code 255 at ss_hot falls to 2.584 GHz, below the plan's
  2.60.
- Keeping the masters and raising the ratio leaves the bias and the DAC as they were, so the
  headroom bench's figures do not move (XMMC 11.5 mV at ss, 85 C, code 255, and M2 20.0 mV at
  ss, -20 C, both open since the current cuts). With the masters widened too, the DAC would
  have to give 1.1 times its current for the same ring current.

The block as drawn now draws 542.0 uA at tt code 55 (power bench, run ring-core-2026-12-23).
At the same point the plan's budget has these lines, and the extracted block these parts:

.. list-table:: Supply current at the tt code for 2.36 GHz by part (uA)
   :header-rows: 1

   * - part
     - plan's line (schematic)
     - extracted block, as drawn (ring_core bench at code 56)
   * - LO and LOB loads, 2 x 30 fF x 1.2 V x 2.36 GHz
     - 170
     - 170 (in the splitter's 350.5)
   * - output inverters beyond their loads, splitter drivers
     - 16 + 35
     - 180.5
   * - first stage and the loads on N1 and N2
     - 16
     - 35.3
   * - ring
     - 80
     - 102.8
   * - DAC, masters and bias
     - 48
     - 55.4
   * - total
     - 365
     - 543.9

With the least ring current that meets both range conditions (102.8 uA) and the plan's lines
for everything else, the block would draw 102.8 + 170 + 16 + 35 + 16 + 48 = 387.8 uA, 12 uA
under the row. So range_high and supply_current can both stand, and neither is shown out of
reach, provided the chain from N3 to the outputs draws at most 79 uA beyond the loads beside the
plan's DAC line (the plan's own chain lines are 67 uA). Today it draws 216 uA (35.3 in I1 and
the loads and 180.5 in the splitter). The splitter was widened here only
as far as LO's swing at ss_hot code 255 needed, and it still sets the skew and LOB's duty, so
its current is the next step's lever, not the ring's.

That is tight. The review of the core measured what the output inverters charge beyond
their 30 fF loads as drawn: 8.3 fF for I2 and 9.8 fF for I3, 51 uA at 2.36 GHz against the plan's
16 uA (R7-4). Their drains and LO's and LOB's own wiring (7.9 and 6.9 fF with the devices, run
node-caps-final-2026-12-23) scale with the width that the swing at ss_hot needs. With that
figure in place of the plan's line the least supply current is 423 uA, and 400 uA then holds
only if the first stage, the splitter drivers and the DAC lines together come 23 uA under the
plan's. That is the question for the chain's step. The supply_current row stays open with
542.0 uA.

The plan's two other conditions of this step are missed, and both are recorded rather than
traded against the range:

- the largest step: 8.5 MHz steady near code 0 at sf and ff_cold against the plan's 8.0 MHz
  (the row's 10 MHz holds). Near code 0 the step is f times the local exponent of f in the
  current (about 0.7 there at ff_cold) over the 176 base units, and over the whole range the
  exponent is 0.62 at ff_cold and 0.46 at ss_hot. A base of about 187 units at the same code-0
  current would bring the step to 8.0 MHz, but the span (base + 255) / base would fall from
  2.45 to 2.36, which at ss_hot's exponent lowers f at code 255 at ss_hot by about 1.6 %, to
  2.60 GHz. Both conditions would then sit at their edge, with nothing left for the 1.3 MHz
  that the bench's reading of one code can add. No candidate was run with another base (R7-6);
- every sample's trim code within 8 to 247: the ten ff_cold samples of drift_mc took codes 30,
  0, 23, 53, 44, 0, 13, 32, 26 and 26, so samples 2 and 6 lie at code 0. The nominal codes are 55
  at tt, 23 at ff_cold and 29 at sf, where the plan asked for 74 or more at tt. Lifting every
  sample above code 8 with a spread near 15 codes (R7-7) needs the nominal ff code near 40,
  about 17 codes of current less at code 0. At ss_hot's exponent that costs f at code 255 at
  ss_hot about 1.8 %, to 2.59 GHz, under the plan's 2.60. So this condition, the step and range
  at the top pull against each other on the present DAC, and the spread itself (the single
  master devices) is the lever that R7-7 names. No candidate was run for it (R7-7).

Coupled-line structure
~~~~~~~~~~~~~~~~~~~~~~

Two Metal2 lines, 10 um long, 0.20 um wide and 0.21 um apart over field, hold the extractors
against the kit's layer stack (``aquit/structures.py``, run coupled-m2-2026-12-22):

.. list-table:: Coupling of two Metal2 lines at 0.21 um
   :header-rows: 1

   * - source
     - coupling (aF/um)
     - each line to substrate (aF/um)
   * - hand value from the typical layer stack (sidewall plate and coplanar fringe)
     - 140.67
     - 41.86
   * - our own 2D field solve (``benches/coupled_field.py``)
     - 132.76
     - 41.73
   * - Magic, as signoff extracts
     - 227.67
     - 41.51

Magic's coupling follows the kit's Metal2 sidewall rule and reads 1.62 times the hand value
and 1.71 times the field solve at 0.21 um, 1.21 times at 0.6 um and 1.06 times at 1 um. So a
wiring figure in these notes is Magic's unless it says otherwise, and a wiring target names
its extractor. ``tests/test_structures.py`` holds the hand value, and Magic's figure from a
fresh extraction, against ``tests/cases/coupled_m2.json``.

CPU budget
----------

The plan allows 50 CPU-minutes for the lo configuration, so that the whole CI run fits in
60 minutes on two cores. One transient costs about 4.1 CPU-seconds on the schematic netlist
with the stand-in chain (6 ns settling, 10 periods measured, time step capped at 10 ps, one
thread), and about 11 % more with the drawn chain, in step with its device count (design
review R4-10). To get from the 102 CPU-minutes of the first run with the new bias to 43.5
(run lo-2026-12-22), the tune short form was cut to codes 0 to 16, both sides of every major
carry and codes 240 to 255 (39 codes), the carry bench to the 14 codes of the major carries,
the settling to 6 ns, and the DAC reference and base were drawn as one instance each. The
full sweep is the bench tune_full, which runs outside CI for every release.

With the drawn chain and the benches of the output (power, pushing, startup and jitter, each
at tt only, since their rows name tt) run lo-chain-2026-12-22 took 51.7 CPU-minutes on a
shared machine, 1.7 past the allowance, and CI on a clean clone of commit bf5119c 45.0 (the
whole run 67.8). The jitter run was cut from 100 to 50 periods for it (RMS known to 10 %, about
1.3 CPU-minutes less); each of the four new benches still runs its own trim, about 0.6
CPU-minutes each. The miss stands as a listed weakness; sharing one trim, or a cut of the
carry bench, are the next steps, and the extracted netlist and the faults will cost more.

The time step is capped rather than left to ngspice's error control. The cap's error in f
is smooth over the codes and cancels in the steps, while a free step added up to 1 MHz of
noise from code to code. At 2.36 GHz a 20 ps cap reads f 10 MHz low against 10 ps, so the cap
is held at a 50th of the period: 10 ps on the schematic, 20 to 40 ps on the extracted block.

Since the block is laid out, every bench runs on Magic's extraction. One code of the tune deck
costs 31 CPU-seconds on it as Magic writes it (857 devices) and 7.5 with the parallel units
merged (226 instances), against 5.6 on the schematic, all at 10 ps; the extracted ring also
runs near 1 GHz, so each run is two to three times longer than on the schematic. The first
whole lo run on the extraction took 272 CPU-minutes with every step at 10 ps. Four changes
brought it down:

- the tune and carry runs take their step from a probe at their first code (above), 102
  CPU-minutes on an idle machine;
- the drift and power trims start from a probe at code 128 and size each run from the codes
  already measured, at a step of a 50th of that period;
- the tune short form keeps codes 0 to 8, both sides of every major carry and codes 248 to
  255 (25 codes, 39 before). On the extraction the rows' extremes lay at codes 0, 2, 8, 15,
  64, 127, 128 and 255, except the smallest step (at codes 244 to 255, the flat top) and
  LOB's lowest duty at two corners (code 240); the short form reads those at its other codes,
  so the smallest step at fs rose from 0.58 to 0.84 MHz. The full sweep (bench tune_full)
  runs outside CI for every release;
- the power bench runs code 255 first and refuses a ring that cannot reach 2.36 GHz after
  that one run, and the jitter bench reads the ring before its trim.

On a clean clone of commit be4d06b, pinned to two cores of this machine while other jobs ran on
the rest, lo took 73.4 CPU-minutes (37.1 minutes) and pytest 12.9 (7.6 minutes). The
primitives run was stopped when the whole run reached CI's 55 minutes, so the last two
changes above were made. The carry bench (21 runs, 35 CPU-minutes on an idle machine) and the
drift benches (15 parts, 19) are now most of lo; both hold rows under mismatch with ten
samples each.

With all four changes, CI on a clean clone of commit 1eae26d, pinned to two cores of this
machine, ended green in 46.2 minutes and 88.6 CPU-minutes: pytest 13.3 (7.9 minutes), lo 55.8
(28.1), primitives 18.8 (9.6) and the build 0.7 (run lo-extracted-2026-12-22). lo stayed 5.8
CPU-minutes above its 50.

The ring core runs at 1.75 to 3.7 GHz, so every tune, carry and drift run sits at the 10 ps
floor of its step, and a run costs about as much as on the slow ring although it is shorter
(design review R7-9). On a clean clone of commit 252877a, pinned to two cores, pytest took
17.4 CPU-minutes (10.4 minutes) and lo 84.1 (42.8), of which the carry bench about 20 minutes
and the drift bench about 20; the primitives run was then stopped by CI's time budget
(run ring-core-2026-12-23). Four cuts followed, none of which drops a sample, a code or a row:

- the drift, power, pushing and startup trims find their code by the interpolated search
  (section Calibration), in about five runs where successive approximation took eight or nine,
  and every part picked the same code as before;
- the tune and carry probes allow 13 periods at 1 GHz rather than 0.5 GHz, and every code 14
  (tune) or 13 (carry) periods of the code before it rather than 13 at 85 % of its frequency;
  the codes rise, so f does too, and the tune bench's figures came out equal to the last digit;
- lo checks the DAC as its only cell of its own besides the block, since the ring's and the
  splitter's cells are drawn inside the core and no longer placed;
- the jitter bench's test holds 15 periods a transient rather than 30.

CI also runs pytest beside the signoff runs, since neither fills two cores alone, and the
layout is drawn and extracted again only when its sources change, so that make test never
rewrites a netlist that a signoff run reads. On a clean clone of commit dffe0fd pinned to two
cores, CI ended green in 52.5 minutes and 101.8 CPU-minutes: pytest 12.2 (13.1 minutes beside
lo), lo 71.6 (42.5), primitives 17.9 (9.1) and the build 0.8 (run ring-core-2026-12-23). lo
stays 21.6 CPU-minutes above the plan's 50, a listed miss, and the whole run 7.5 minutes inside
the hour.

Stretch rows
------------

Three benches at tt print the stretch rows (run lo-chain-2026-12-22), each after the power
bench's trim for 2.36 GHz:

- jitter, 0.426 ps RMS period jitter against 1.0 ps (``benches/jitter.py``). One white
  current source sits across each ring node, its density read from ``.noise`` on a copy of a
  stage held at its switching point on the block's bias (6.28e-24 A^2/Hz at tt, code 55; hand
  estimate 0.466 ps). The sources are
  ngspice's trrandom, held for 2 ps, not trnoise, because trnoise gave a different sequence
  on every run whatever seed was set; the density is the same, S = 2 NA^2 NT. Fifty periods
  after 6 ns are timed at VDD/2 on LO. The bench's tests hold the figure against a second
  simulation with each source's power doubled (1.414 times the jitter, within 5 %) and within
  a factor of two of a hand estimate from the noise and the edges (sqrt(6) edges a period,
  sigma of an edge sqrt(S tau / 2) / I). The switching point understates the noise during an
  edge: the charging PMOS pair's noise at a rising edge's crossing is 3.0 times the figure's
  density, a listed miss of the bench's tests.
- pushing, 2.505 GHz/V against 1.0 GHz/V, missed (``benches/pushing.py``, VDD 1.14 to 1.26 V
  with IREF held). At the five corners it is 2.36 to 3.35 GHz/V (run pushing-corners-
  2026-12-22), so 10 mV of supply error moves LO by 24 to 34 MHz. The drift takes up to
  19.5 MHz of the 45 MHz half-window at tt and 25.5 MHz at ss_hot (section Bias and
  temperature), so the receiver's supply must hold within about +/-10 mV of its value at the
  trim at tt and +/-5.8 mV at ss_hot for LO to stay in the window, less once extraction and
  mismatch take their share. The probe of that run shows why: the starving sources sit at 0.15 to 0.37 V,
  in or near triode, and f = I / (C V) with the probe's currents explains only a fraction of
  the measured pushing, so at 2.36 GHz the ring acts as a ring of resistive sources whose
  switching thresholds move with VDD. Longer sources or masters did not lower it (run
  pushing-variants-2026-12-22: pushing rose to 2.58 to 2.91 GHz/V, or the range left
  2.36 GHz); wider switches lowered it by 14 % at 23 % more current. What is left is a
  regulated supply for the ring or a bias that falls with VDD, neither drawn.
- startup, 0.896 ns from EN rising until every period of LO stays within 1 % of its final
  frequency, against 100 ns (``benches/startup.py``).

Output chain
------------

LO and LOB come from a phase splitter, not from the plan's chain. In the plan (AQUIT
architecture, section Topology) node A drives I2 for LO and, through the always-on gate, LOB
itself, so I1B has to drive LOB's 30 fF through the gate; eight chains of that form missed
duty, skew and swing (below). In the splitter both outputs are driven by inverters of about
the same size, and the gate only replaces one inverter's delay:

- I1 (aquit_lo_inv) takes ring node N3; the dummy loads XD1 and XD2 on N1 and N2 are the same
  cell, so the three stages see the same load;
- I1B drives node A;
- LOB: A, then I2A to node AL, then I2;
- LO: A, then the always-on gate to node AB, then I3.

With EN low, A is high, so LO is low and LOB high, as the plan's port table has it. The
studies below (``benches/chain_study.py``) take LO from I2 and LOB from I3; the drawn cell
exchanges the two outputs for the EN-low state (design review R4-9), which leaves the loads
and the rows as they were, with LO's and LOB's figures exchanged. The change to the plan had a
design review of its own, round R4 in the design review notes. That review ran its own decks on
three kinds of failure and lists what it did not examine (layout, the full sweep, the carry
bench under mismatch, power-up with 62 units); its findings are open (see below).

.. list-table:: The drawn chain (xschem/aquit_lo_out.sch, aquit_lo_inv and aquit_lo_load; total NMOS / PMOS widths in um, all 0.13 um long)
   :header-rows: 1

   * - device
     - width, as drawn in the ring core
     - width, first drawn
     - fingers a side
     - drives
   * - I1
     - 0.52 / 1.16
     - 0.42 / 0.93
     - one
     - I1B (node A1)
   * - loads on N1 and N2
     - 0.52 / 1.16, drain and source on the rail
     - 0.42 / 0.93, inverters with open outputs
     - one
     - none
   * - I1B
     - 1.96 / 3.72
     - 0.98 / 1.86
     - two
     - I2A and the gate (node A)
   * - I2A
     - 0.73 / 2.0
     - 0.73 / 2.0
     - two
     - I2 (node AL)
   * - I2
     - 1.76 / 4.28
     - 1.76 / 3.43
     - two
     - LOB, 30 fF
   * - gate (NMOS gate on VDD, PMOS on VSS)
     - 1.4 / 1.8
     - 0.7 / 0.9, with dummies on A
     - two
     - I3 (node AB)
   * - I3
     - 2.6 / 4.8
     - 2.0 / 3.7
     - two
     - LO, 30 fF

The chain was widened in the ring core only as far as LO's swing and LOB's duty at ss_hot
code 255 needed on the extraction (run ring-core-2026-12-23); the runs of this section are on
the first sizes.

I1 and its dummies load every ring node more than the stand-in did, which slowed the ring and
narrowed its range. The DAC reference diode went from 80 to 62 units, so the DAC current rose
by 80 / 62, and the IREF share of the reference was raised to hold the drift (section Bias
and temperature). The chain was sized for duty, skew and swing, not for current.

.. list-table:: The drawn chain under signoff, short-form tune bench on the schematic (run lo-chain-2026-12-22)
   :header-rows: 1

   * - corner
     - LO duty (%)
     - LOB duty (%)
     - skew (ps)
     - f at code 0 / 255 (GHz)
   * - tt
     - 46.56 to 50.20
     - 47.56 to 53.38
     - 6.40
     - 1.978 / 3.115
   * - ss_hot
     - 50.02 to 52.81
     - 44.90 to 49.62
     - 7.12
     - 1.780 / 2.615
   * - ff_cold
     - 43.15 to 47.10
     - 50.34 to 56.55
     - 5.97
     - 2.200 / 3.637
   * - sf
     - 47.22 to 49.91
     - 48.30 to 52.63
     - 6.89
     - 2.147 / 3.215
   * - fs
     - 45.92 to 50.07
     - 47.01 to 53.79
     - 7.51
     - 1.817 / 3.011

Skew is met at every corner, at most 7.51 ps (fs). LO and LOB swing rail to rail at every code
and corner of the short form, since the tune bench stops on a swing that misses 10 % or 90 % of
VDD. Three duty rows miss: LO's lowest duty is 43.15 % (ff_cold, code 0), LOB's lowest
44.90 % (ss_hot, code 255) and LOB's highest 56.55 % (ff_cold, code 0). LO's highest, 52.81 %
(ss_hot, code 128), meets its row. The supply current is 503.5 uA at the tt code for 2.36 GHz
(code 55) against the 400 uA row (section Current by part).

The duty moves with the code at every corner, LO's lowest duty at code 0 and LOB's lowest at
code 255, by 3.6 to 6.8 points. Across the corners LOB spans 11.7 points, more than the
10-point window, so no sizing that shifts every corner alike can meet both LOB rows.

Five chains of the splitter form were tried at codes 0 and 255 at the five corners before
the drawn one (run chain-study-2-2026-12-22, on the bias before the IREF share was raised):

.. list-table:: Splitter attempts (widths NMOS / PMOS in um)
   :header-rows: 1

   * - I1 and dummy loads
     - I1B, I2A, gate, I2, I3
     - DAC reference units
     - LO duty (%)
     - LOB duty (%)
     - skew (ps)
     - f at code 255, ss_hot / code 0, ff_cold (GHz)
   * - 0.29 / 0.71
     - 0.62 / 1.38, 0.75 / 1.65, 1 / 1, 1.5 / 3.3, 1.5 / 3.3
     - 80
     - 55.0 to 63.7
     - 34.6 to 47.8
     - 19.9
     - 2.575 / 2.004
   * - 0.36 / 0.82
     - 0.76 / 1.53, 0.65 / 1.67, 0.89 / 1.04, 1.69 / 3.09, 1.55 / 3.23
     - 64
     - 42.6 to 56.8
     - 43.1 to 57.4
     - 16.4
     - 2.658 / 2.219
   * - 0.6 / 1.35
     - 0.92 / 1.88, 0.72 / 1.85, 0.88 / 1.05, 1.72 / 3.16, 1.59 / 3.29
     - 52
     - 46.2 to 54.3
     - 45.9 to 53.4
     - 7.7
     - 2.469 / 2.209
   * - starved, sources 4 / 8, switches 0.6 / 1.2
     - 0.83 / 1.66, 0.73 / 2.0, 0.73 / 0.93, 1.76 / 3.43, 1.73 / 3.46
     - 64
     - 47.8 to 52.8
     - 45.5 to 50.7
     - 7.0
     - 2.377 / 1.951
   * - the same
     - the same
     - 52
     - 47.7 to 53.4
     - 43.5 to 50.8
     - 11.2
     - 2.474 / 2.235

What the attempts show:

- With an inverter as I1, A1's duty moves by 2 to 4 points from code 0 to code 255 at every
  corner (for example 44.9 to 47.3 % at tt, second attempt), while N3 moves by less than
  1.5 points. The ring's edges are long and slow more at low codes, and I1's rise and fall
  delays depend on them, so the duty error of I1 is a delay of fixed length only at a given
  code. The inverters after it add delays of nearly fixed length, which weigh more at the top
  of the sweep.
- An I1 that is starved from the ring's own bias (fourth and fifth attempts) makes edges that
  scale with the period: A1 stays within 45.3 to 47.3 % over the codes and corners, and LO
  within 47.8 to 53.4 %. It meets duty and skew at codes 0 and 255, but its input loads the
  ring so much that f at code 255 at ss_hot reaches only 2.377 GHz, and raising the DAC
  current to 52 units' worth brings it to 2.474 GHz while f at code 0 at ff_cold passes
  2.2 GHz: the top of the sweep at ss_hot no longer follows the current.
- A heavier inverter I1 (third attempt) is nearly as good on duty but slows the ring in the
  same way.
- More DAC current helps the duty (second attempt against the first), because it moves the
  ring's top and bottom currents closer together, but it costs headroom (design review R4-4).

The drawn chain is the light I1 of the second attempt, re-tuned on the drawn netlist, with the
DAC at 62 units: the range rows hold, skew is met, and three duty rows miss by up to
1.9 points. Meeting duty needs a first stage whose error follows the period, as the starved I1
does, together with a ring that keeps its range under that load. The review (R4-1, R4-4) also
proposes a loop that trims I1's threshold from the averages of LO and LOB. Each needs its own
review, and the duty rows stay printed as unmet with their best figures until one is drawn.

A capacitively coupled first stage (study only, run chain-study-3-2026-12-22): I1 and the two
dummy loads each coupled to their ring node through a cap_cmim of about 15 fF, each input biased
from its own output through rhigh (2 x 17 um with an NMOS gate to VSS between the halves), and a
PMOS on EN holding the input at VDD while EN is low. With I1B, I2A, I2 and I3 re-sized, the
study gave LO 46.4 to 51.8 % and LOB 47.1 to 50.6 %, skew at most 8.1 ps, and 2.193 / 2.556 GHz
at the two range conditions, at codes 0, 55, 128 and 255 at all five corners. It costs about
13 uA more at code 55 (516.4 uA), and the ring's frequency moves with the resistor's length,
through paths not yet separated. It is not drawn and no signoff run covers it; drawing it needs
the review that the plan's changes get, the kit's capacitor library in the corner headers that
the power-up, code-step, current-split and headroom benches and aquit/lo_deck.py each write (the
study's shared header has it), and the full sweep.

Current by part
---------------

.. list-table:: Supply current by part at tt, code 56, 2.366 GHz (run split-chain-2026-12-22)
   :header-rows: 1

   * - part
     - running (uA)
     - EN low (uA)
   * - ring, with the dummy loads
     - 115.7
     - 0.0
   * - masters
     - 14.6
     - 14.6
   * - DAC, 8.5 uA of it in the reference diode
     - 39.9
     - 39.9
   * - bias
     - 0.9
     - 0.9
   * - chain: I1, I1B, I2A, I2, the gate and I3, with the loads they charge
     - 333.7
     - 0.0
   * - total
     - 504.7
     - 55.3

The power bench reads 503.5 uA at code 55, 2.3599 GHz (run lo-chain-2026-12-22). The loads
alone take 2 x 30 fF x 1.2 V x 2.36 GHz, 170 uA, so the chain takes about 164 uA beyond them,
against the plan's estimate of 80 uA. The review's split by stage (design review, R4-3) puts
103 uA each in I2 and I3, 63 uA in I1B, 38 uA in I2A, 26 uA in I1 and 21 uA in the dummy
loads. The row is 400 uA and the target at schematic level 360 uA. Output drivers of this
size cannot fit; smaller ones need a duty that no longer depends on edge speed (R4-1, R4-3).
The supply_current row stays open.

Earlier attempts in the plan's form
-----------------------------------

Eight chains of the plan's form were tried first, on the schematic with the cuts and the
stand-in's DAC reference of 80 units (``benches/chain_study.py``, run chain-study-2026-12-22),
the first five at codes 0, 88 and 255 at the five corners. None meets duty, skew and swing
over the sweep:

.. list-table:: Output chain attempts (widths NMOS / PMOS in um, all 0.13 um long)
   :header-rows: 1

   * - I1 and dummy loads
     - I1B
     - I2
     - gate
     - LO duty (%)
     - LOB duty (%)
     - skew (ps)
     - LOB swing at code 255 (V)
     - VDD at tt code 88 (uA)
   * - 0.6 / 1.2
     - 2 / 4
     - 3 / 6
     - 2 / 4
     - 38.7 to 46.3
     - 52.5 to 61.7
     - 9.7 to 23.1
     - 0.15 to 1.09 at ss_hot
     - 424.8 (1.98 GHz)
   * - 0.3 / 0.7
     - 2 / 3
     - 1.5 / 3.5
     - 1 / 1
     - 41.1 to 76.4
     - 18.7 to 59.8
     - 0.4 to 28.1
     - 0.10 to 0.64 at ss_hot
     - 366.9 (2.29 GHz)
   * - 0.3 / 0.9
     - 1 / 2.5
     - 1.5 / 3.5
     - 1 / 1
     - 40.9 to 60.5
     - 32.9 to 60.5
     - 0.1 to 30.3
     - 0.22 to 0.73 at ss_hot
     - 342.8 (2.21 GHz)
   * - 0.3 / 0.9
     - 1.5 / 3.5
     - 1.5 / 3.5
     - 1.5 / 2
     - 41.7 to 80.4
     - 30.1 to 60.0
     - 4.5 to 38.4
     - 0.08 to 0.76 at ss_hot
     - 380.8 (2.22 GHz)
   * - 0.4 / 1.2, gate loads
     - 2 / 4.5
     - 1.5 / 3.5
     - 2 / 2.5
     - 42.3 to 72.9
     - 35.1 to 59.1
     - 3.7 to 44.3
     - 0.03 to 0.87 at ss_hot
     - 398.0 (2.14 GHz)

Three more chains (same run) did no better: an I1B of 1 / 3.5 um with a 1.5 / 1.5 um gate
left LO at 35.8 to 45.1 % and LOB at 50.2 to 64.5 % with skews up to 36 ps, and a variant
outside the plan's topology, in which the gate drives an output inverter for LOB instead of
LOB itself, left LOB's duty at 29 to 90 % and its skew up to 70 ps.

What those attempts show:

- The ring node itself sits at 51 to 55 % at VDD/2 at every corner. I1 with a PMOS of three
  times its NMOS keeps A1 within 6.5 points of 50 %, against 11 points with a ratio of 2.3.
- Most of the duty error arises at node A. I1B drives I2's input and, through the gate, LOB's
  30 fF, so A's rising edge is long, and at the short periods of code 255 (2.5 to 3.4 GHz) A
  spends less than half the period above VDD/2: LO's duty rises to 60 to 80 % at ss_hot and sf
  while LOB's falls.
- A stronger I1B and gate swing LOB further, but need a larger I1, which loads the ring: the
  chains slow the ring by 3 to 16 % at tt code 88 (1.98 to 2.29 GHz against 2.356 GHz with the
  stand-in), the more the fuller LOB swings, so the DAC would need more current to keep
  range_high at ss_hot (2.24 to 2.55 GHz at code 255 with these chains), and the current at
  2.36 GHz would pass 400 uA.
- The skew follows the gate against I2: a weak gate leaves LOB late on one edge, a strong one
  on the other, and at sf and fs the two edges differ by 10 to 30 ps.

These led to the splitter above.
