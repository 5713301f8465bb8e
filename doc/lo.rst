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
     - 10 uA into the block; 25 : 2 NMOS mirror to the DAC reference (0.8 uA)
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

Three changes close the plan in the full schematic (aquit_lo with the DAC, its 25 : 2 IREF
mirror, the two master branches and the enable stage):

- Starving sources of 2 / 4 um a stack with switches of 0.5 / 1 um (NMOS / PMOS). The
  sources run at a small overdrive and the switches load the previous stage lightly.
- Master diodes longer than the starving sources (0.7 / 0.3 um NMOS, 1.4 / 0.3 um PMOS,
  against 0.13 um in the stages). The short stage sources gain on the long masters as the
  current rises, so the stage current grows faster than the DAC current. The effect follows
  the short-channel behaviour of the models, so the tune bench checks it at every corner.
- Steering switches that widen with their tap (1 um up to tap 4, then 2, 4 and 8 um). The
  MSB tap's switch carries 128 times the LSB's current. With equal 1 um switches it dropped
  enough at ss_hot, where the master diode holds OUT near 0.9 V, to push the MSB units
  towards triode, and the first cut's smallest step at ss_hot was -2.08 MHz at the 127 to
  128 carry (first cut in run lo-2026-12-21).

Together these raise f(255) / f(0) at ss_hot from 1.31 in the first cut to about 1.5.

I_base is 176 units (17.2 uA at tt), and M is set by the master widths. The master diode
holds OUT near 0.75 V at tt, and a DUMP diode of the same size holds the dump node near it.

The tune bench solves the operating point with EN low, raises EN at t = 0, waits 10 ns and
measures 10 periods at I1's output. The stand-in output chain (I1, then aquit_lo_buf for
LOB and for LO) cannot swing 30 fF fully at ss_hot, so LO itself is measured once the real
chain exists. A test (``tests/test_lo_settle.py``) holds the 10 ns start against a 40 ns run
within 0.2 LSB at codes 0 and 255 on every corner; from 5 ns, ss_hot read about one LSB
high.

.. list-table:: Short-form tune bench on the schematic (run lo-2026-12-21)
   :header-rows: 1

   * - corner
     - f at code 0 (GHz)
     - f at code 255 (GHz)
     - smallest step (MHz)
     - largest step (MHz)
   * - tt
     - 1.971
     - 3.278
     - 2.47
     - 7.66
   * - ss_hot
     - 1.866
     - 2.823
     - 1.45
     - 7.46
   * - ff_cold
     - 2.155
     - 3.727
     - 3.98
     - 7.91
   * - sf
     - 2.057
     - 3.330
     - 2.46
     - 7.43
   * - fs
     - 1.895
     - 3.240
     - 2.60
     - 7.83

Against the acceptance conditions: f at code 0 at ff_cold is 2.155 GHz (at most 2.20),
f at code 255 at ss_hot is 2.823 GHz (at least 2.60), and the largest step is 7.91 MHz at
ff_cold (at most 8.0). The margin on the step is small, and the step is largest at ff_cold
near code 0 as the review predicted.

With the MSB tap halved (64 units, run msb-halved-2026-12-21), f at code 255 at ss_hot
falls only to 2.712 GHz, above the 2.55 GHz of range_high, so the fault msb_starving_halved
would not fail range_high (DR-2). The same fault makes the step into code 128 -265 MHz at
ss_hot, which the monotonic and carry_monotonic_mc rows catch. The design is not weakened to
expose the first; it stays a listed miss when the faults are built with the layout.

Carry steps under mismatch
--------------------------

The carry bench runs the codes on both sides of every major carry (and of the carries near
the top of the range, where the steps are smallest) over 10 samples at ss_hot and ff_cold.
The kit draws one width and length error per instance but scales the Vt and mobility terms
with 1/sqrt(m W L), so the DAC schematics keep taps in instances of at most 8 units: a tap
merged into one instance shares one width error over all its units and reads far too
pessimistic (finding P-1). With those groups, run lo-2026-12-21 gives a smallest carry step
of 1.31 MHz (ss_hot) and a largest of 8.42 MHz (ff_cold) over the 20 samples, against the
rows' 0 and 10 MHz.

Cost of the tune bench
----------------------

One code of the tune bench costs 3.5 to 4.4 CPU-seconds on the schematic netlist with taps
grouped by 8 (10 ns settling, then 13 periods, time step capped at 10 ps, one thread): the
full sweep at five corners took 94 CPU-minutes with other runs sharing the machine (run
tune-full-2026-12-21). That is 15 to 19 CPU-minutes a corner against the 3 CPU-minutes that
the CI budget allows, so CI runs the short form: codes 0 to 16, both sides of every carry
and codes 240 to 255 (60 codes, about 4 CPU-minutes a corner). The full sweep is the bench
tune_full, which runs outside CI for every release. In run tune-full-2026-12-21 it finds
the same smallest and largest steps as the short form at every corner, since both lie at
codes the short form holds. The extracted netlist will cost more; it is timed once the
layout exists.

The time step is capped at 10 ps rather than left to ngspice's error control. The cap's
error in f is smooth over the codes and cancels in the steps, while a free step added up to
1 MHz of noise from code to code.

Output chain
------------

The output chain (I1, I1B, node A, I2 for LO and the always-on transmission gate for LOB)
is the next piece of work; at schematic level a stand-in of aquit_lo_inv and two
aquit_lo_buf cells stands in for it. Besides the duty rows, LO and LOB must be
complementary: the tune bench will print the LO-to-LOB skew at the rising and at the
falling edge for every corner, and our own tests hold it to at most 10 ps at schematic level
and after extraction (second review, case R2-3). Duty rows alone cannot see a skew: two
outputs of 50 % duty 60 ps apart pass all four.

Temperature drift after a trim
------------------------------

A fused part keeps the code picked at 27 C over the whole temperature range, so the plan
needs a condition that no row of the lo configuration holds: with the code picked at 27 C,
LO must stay within 2.313 to 2.403 GHz from -20 to 85 C at tt, ss and ff (second review,
case R2-1). The stretch row drift_window of the trim configuration measures the same thing
after extraction.

The ring alone drifts little. The stand-in ring at a constant 200 uA moves from 2.620 to
2.705 GHz at tt (+3.2 %, faster when hot), 2.305 to 2.357 GHz at ss (+2.2 %) and 2.985 to
3.082 GHz at ff (+3.2 %) (run ring-study-2026-12-21 with ``--drift 200``). The full
schematic does not: with IREF constant, the code held and the part trimmed to 2.358 GHz at
27 C, ``benches/lo_drift.py`` (run drift-2026-12-21) gives -224 MHz at -20 C and +266 MHz
at 85 C at tt, and -166 / +178 MHz at ss and -216 / +270 MHz at ff. That is about five
times the half-window. The drift comes from the bias, not the ring: the stage current of
the long-master mirror and the DAC chain rises with temperature by far more than the ring
needs. The condition fails, and the bias's temperature slope must be shaped to meet it
before the oscillator is laid out; until then the case stays open in the pending list.

The cause is the long master diodes: they give the expanding mirror that closes the
frequency plan over process, but the threshold voltage they lean on moves with temperature
as much as with process. With masters at the stages' length the same run drifts by -17 and
+9 MHz at tt, inside the window, but the frequency plan no longer closes (run
drift-2026-12-21, second table). A base current that tracks process but stays flat over
temperature is the lever the plan names next; it needs its own review (finding P-3).
