Code retimer
============

The code retimer (``circuits/code_retimer.sp``) takes the code from the
controller and hands it to the three half-lines so that every change lands
in the quiet window of its own line. Lines A and S read QA, which changes just
after a MID rising edge. Line B reads QB, which copies QA just after the
following FB rising edge. At lock both windows last a quarter period after the
line's output edge, which is 50 ps at 5.0 GHz.

Operation
---------

In tracking the controller holds D[9:0] steady and toggles UPDATE once per new
code. UPDATE passes two TSPC flops clocked by MID (``sync1``, ``sync2``), and a
third flop keeps the previous value (``held``). So ``load = sync2 xor held`` is
high for exactly one MID cycle. A clock-gate latch, open while MID is low, turns
``load`` into ``armed_n``, and the A enable ``en_a`` is then high for the MID-high
phase of the next cycle. The ten A latches are open while ``en_a`` is high and
the ten B latches while FB is high. The B latches are open every FB cycle but
only see a change when QA has moved.

A toggle placed mid-cycle reaches QA on the third MID rising edge (sync, sync,
load), so the bench reads ``load_cycles = 3``. A toggle that just misses the
first edge takes one cycle more.

When GATE is low every latch is transparent, so the code reaches all three
lines while they are drained and while MID and FB are stopped. GATE is never
retimed. This also loads a code at power-up, when the controller starts in
START with GATE low and the clocks cannot run.

The code is held in static latches because MID and FB stop whenever GATE is
low. Each latch is a clocked inverter that drives the QA or QB pin directly,
with a one-fin keeper. The latch's own inverter (``qa_n<i>``) feeds the keeper
and the B latch of the same bit.

MID and FB each see exactly one ``std_stage`` with B tied high, as a half-line
input does. The enable is one OAI gate on ``midb``, so the load pulse starts one
gate after the input stage.

The block has 261 transistors, 8 of them in the two input stages.

Nodes worth probing
-------------------

============================= ===========================================
node                          what it shows
============================= ===========================================
``xdut.midb``, ``xdut.fbb``   clock input stages (inverted)
``xdut.sync2``, ``xdut.held`` synchroniser, equal after a fresh toggle
``xdut.load``                 high for one MID cycle per toggle
``xdut.armed_n``              clock-gate latch, low while a load is armed
``xdut.en_a``, ``xdut.en_b``  latch enables, high while transparent
``xdut.qa_n<i>``              inverted A latch output, input of B latch
============================= ===========================================

Results
-------

All figures come from the schematic (transistors) with ``signoff sim
signoff/strobe.toml retimer`` at 5.0 GHz. The settle times run from the 50%
point of the launching clock edge to the last of the ten bits at 50%, taking the
worse of two loads that flip all ten bits in each direction.

======================== ======= ======= =======
figure                   ss      tt      ff
======================== ======= ======= =======
``qa_settle_ps``         38.97   28.25   21.22
``qb_settle_ps``         35.78   24.59   18.18
``load_cycles``          3       3       3
``transparent_ok``       1       1       1
``glitch_count``         0       0       0
======================== ======= ======= =======

The same bench was run at the crossings of the ranges. At ss and -40 C it gives
33.8 ps and 29.9 ps, and at ff, 125 C and 0.665 V it gives 27.4 ps and 23.7 ps.
With every wire load doubled (``--at cwire=3e-16``) it gives 46.5 ps and 45.7 ps
at ss and 32.7 ps and 28.9 ps at tt.

Note that the settle time is only part of the window. The half-line's own
decode must fit in the 11 ps left at ss, and in only 3.5 ps with doubled wire.
The line bench shows whether it does.

Failure notes
-------------

**No operating point.** The first bench run stopped in ngspice's operating
point with every node at NaN. A TSPC flop leaves its output floating while its
clock is low, and MID rests low, so the three synchroniser outputs had no DC
path. We added a clocked keeper to each flop. It is closed only while the clock
is low, so it never fights the output stage. The bench also ramps the supply
with GATE low, as at power-up.

**Slow load (50 ps at tt).** The first latch passed D through a pass gate to an
inner node and then through an inverter to QA, with two-fin devices throughout.
Each QA pin carries two half-line code inputs, so the output inverter alone took
12 ps at tt and the whole path 50 ps. We moved the storage node to the pin and
drive it from a clocked inverter sized for that load. We also widened the enable
drivers, because ``en_a_n`` switches 50 fins of pull-up. This gave 39 ps at ss.

**Synchroniser glitch with doubled wire.** At ss with doubled wire every flop
output dipped for about 20 ps after each MID edge, and ``load`` pulsed with it.
The TSPC output stage was stronger than the stage before it, so it pulled the
output low before the precharged node had discharged. The pulses fell while the
clock-gate latch was closed and did no harm, but with only about 30 ps to spare.
We made the second stage pull-down two fins wide and the output pull-down one
fin. The outputs are now clean at ss, tt and ff, and at ss with doubled wire.

A flop left at a random value by power-up, or by a long stop of MID, can make
one extra load within three MID cycles of the clocks starting. It reloads the
code that GATE has just applied, so no bit moves (the bench shows this before
the first toggle).
