Primitive library
=================

Every cell of AQUIT is drawn by our own Python on klayout.db. The layout rules live in
``aquit/tech.py`` under the names that the SG13G2 layout rules give them, and a test holds
each value against the kit's DRC deck. Nothing is placed from the kit's PCell library.

Devices
-------

``aquit.devices.mos_strip`` draws one active strip crossed by gate fingers. Each
source/drain region is either contacted, with a full column of contacts and a Metal1 strip,
or left bare as an uncontacted series node at the poly spacing Gat.b. Gate contacts sit on
poly heads above the strip, with the Metal1 pads raised until they clear the source/drain
strips by M1.b. A head may be centred, hang to one side, or join the next finger with a poly
bar, which is how two gates of a series stack are kept at Gat.b apart. ``aquit.devices.mos``
is the plain device of the kit (sg13_lv_nmos or sg13_lv_pmos with w, l and fingers), and
Magic extracts it as that device with the drawn sizes.

Finger array and guard rings
----------------------------

``aquit.primitives.finger_array`` adds a dummy finger at each end, with its outer region tied
to the net beside it and its gate on the rail, or on that same net where the strip ends on a
signal. Such a dummy has all three terminals on one net, and LVS drops it, so a schematic
that lists no dummies still matches. The array then routes the gates up to Metal2 rails
above the strip and the regions down to Metal2 rails below it. Patterns such as ABBA
come from ``interdigitate``, and ``starved_stack`` gives the oscillator's series stacks with
the starving source beside the rail or beside the output.

A guard ring (``guard_ring``) is a closed frame of tie diffusion, contacts and Metal1 whose
inner edge is the box it encloses: p+ in pSD tied to VSS around NMOS, or n+ inside an NWell
tied to VDD around PMOS. ``aquit.block.Block`` stacks arrays inside rings, joins each rail
of the ring's net to both arms with Via1, and joins rails of one net in different places on
a Metal3 track at the right-hand edge. Rows inside a large ring get tie bars from arm to arm
every few rows, so that no diffusion is more than 20 um from a tie (LU.a, LU.b).

Test cells:

.. list-table::
   :header-rows: 1

   * - cell
     - contents
   * - aquit_mos_array
     - NMOS ABBA array, 1/0.13 um fingers, dummies, p+ ring
   * - aquit_mos_array_p
     - PMOS ABBA array, 2/0.13 um fingers, dummies, n-well ring
   * - aquit_guard_sub
     - p+ ring around one 1/0.13 um NMOS, so that LVS sees the ring give it its body
   * - aquit_guard_nwell
     - n-well ring around one 2/0.13 um PMOS
   * - aquit_mirror_array
     - the 8-bit binary-weighted mirror below
   * - aquit_pair
     - NMOS matched pair, ABBAABBA, 5/1 um fingers, four a device
   * - aquit_rppd
     - one 0.5 x 5 um rppd resistor in a p+ ring

Binary-weighted mirror array
----------------------------

The oscillator's DAC is a PMOS mirror of 0.1 uA units. A unit is 1 um wide and 30 um long,
sized for a current sigma under 0.9 % (review finding DR-6). Units share drains in pairs,
and the pairs sit on a grid of 6 columns and 22 rows in common-centroid order: every tap
with an even number of pairs takes point-symmetric couples of slots, and the single pairs of
taps 0 and 1 share the couple nearest the centre. Tap 0's unit is paired with a dummy unit
whose gate is on VDD. A dummy row above and below and a dummy unit at each row end make the
ring of dummies. Eight diode-connected units form the reference (VG), so the bench feeds
0.8 uA. Each tap leaves the array on a Metal3 track at the right-hand edge and goes to its
steering pair, which sends the tap's current to OUT when its bit is high (BN low) and to
DUMP otherwise, so the units never turn off. The switches widen with their tap above tap 4
(2, 4 and 8 um for taps 5, 6 and 7), so that every tap drops the same voltage across its
switch; taps with equal switches share one strip.

The schematic keeps the units of a tap in instances of at most 8 (kit devices with m). The
kit draws one width and length error for a whole instance, so a tap merged into a single
instance would share one error over all its units, where every unit of the layout draws its
own; LVS merges the layout's parallel units, so the groups still match.

.. list-table:: Ports of aquit_mirror_array
   :header-rows: 1

   * - port
     - description
   * - VDD
     - supply and n-well
   * - VG
     - gate line and reference diode; sink 8 unit currents here
   * - OUT, DUMP
     - steered tap currents, held near 0.6 V by the load
   * - B0 to B7, BN0 to BN7
     - code bits and their complements, CMOS levels

The array was 432 x 117 um (50430 um2) in run primitives-2026-12-21, most of it the 30 um
gates; the strips of wider steering switches since then take it to 59552 um2 (signoff's
area figure in the CI run of 98f3218, where the DNL rows still pass and the mismatch row
reads 0.134 LSB at 3 sigma). In the run primitives-2026-12-21 the extracted array gives an LSB of 97.4 to 98.9 nA over the three
corners and a DNL between -0.123 and +0.002 LSB, worst at ss_hot at the MSB carry. Under
mismatch at tt (20 samples) the DNL stays within -0.171 and +0.103 LSB. The LSB is about 2 %
low because the gate leakage of the 263 unit gates is drawn from the reference current.

Matched pair
------------

``aquit.pair.matched_pair`` draws a common-centroid pair (ABBA repeated) with dummies in the
ring of its type. The test cell aquit_pair is an NMOS pair of four 5/1 um fingers a device.
Its bench runs the pair as a differential stage with a 20 uA ideal tail and 40 kOhm loads,
and a high-gain source nulls the drain difference, so V(G1) - V(G2) is the input offset. In
the run primitives-2026-12-21 the offset sigma over 30 samples is 1.25 mV, against the
stretch row's 2.0 mV.

Poly resistor
-------------

``aquit.resistors.rppd`` draws one straight rppd along x. It is a GatPoly strip w wide with
a contact head at each end, and its body is the poly under SalBlock. SalBlock reaches Sal.c
past the poly on both sides, and pSD and EXTBlock are one box 0.2 um beyond the poly all
round, which covers Rppd.b, Rppd.d and the SalBlock. PolyRes (128/0) marks the body for the
kit's KLayout LVS and must end exactly at the SalBlock, because Magic cuts PolyRes out of
the poly and any PolyRes beyond the SalBlock opens the resistor.

The head is set by Rppd.c, which is both a minimum and a maximum, so the contacts sit
exactly 0.2 um from the SalBlock edge, with Cnt.d of poly beyond them (a head of 0.43 um).
A Metal1 pad and a Metal2 pad of 0.5 um along the body and w across it are centred on the
contacts and joined by Via1 above them, so that a 0.29 um Metal3 drop with its Via2 can
land anywhere on the Metal2 pad. The function returns the body box, the Metal1 heads and
the Metal2 pads by net, and a keep box that a p+ ring may enclose at EXTB.c and pSD.b.

Magic extracts the poly under SalBlock, pSD and EXTBlock as the rppd, so l is the SalBlock
length and w the poly width. The kit's model reads l the same way and counts the heads in
its end resistance (35 Ohm um for each end), so a resistor is drawn with the l and w of its
schematic. The test cell aquit_rppd is a 0.5 x 5 um rppd whose bulk terminal is VSS, the
substrate that its p+ ring ties.

In the signoff run of the rppd test cell, 2026-12-22, ``signoff run --only drc,lvs,pex``
checked aquit_rppd and a copy with l = 70.8 um (RB of the oscillator, built for the run
only) from a temporary configuration. Both pass DRC, including the kit's Rppd, Sal and EXTB
rules, and LVS, and pex writes their netlists. The resistance was taken from the extracted
netlists in ngspice at 10 mV and 27 C with the kit's resistor corners.

.. list-table:: rppd in the signoff run of the rppd test cell, 2026-12-22
   :header-rows: 1

   * - drawn w x l (um)
     - extracted
     - R at res_typ, wcs, bcs (kOhm)
     - wiring (fF)
     - area (um2)
   * - 0.5 x 5
     - w=0.5u l=5u
     - 2.679, 2.933, 2.425
     - 1.38
     - 17.0
   * - 0.5 x 70.8
     - w=0.5u l=70.8u
     - 36.09, 39.69, 32.50
     - 11.87
     - 164.4

Magic writes the body as a node of its own, and the extracted netlist holds its
capacitance to VSS (11.3 fF for the long resistor) on that node, tied to ground through
1e15 Ohm. The simulated resistor therefore carries only the model's own body capacitance.
