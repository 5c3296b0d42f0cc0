Code retimer
============

The code retimer (``circuits/code_retimer.sp``) takes the code from the
controller and hands it to the three half-lines. Lines A and S read QA and
line B reads QB. Each half-line holds its code in its own latches, which open
only while the line's output is high (see the note on the quiet window), so the
retimer's job is to move QA while MID is low and QB while FB is low, and to
have them settled before the next rising edge opens the line latches.

Operation
---------

In tracking the controller holds D[9:0] steady and toggles UPDATE once per new
code. UPDATE passes two TSPC flops clocked by MID (``sync1``, ``sync2``), and a
third flop keeps the previous value (``held``). So ``load = sync2 xor held`` is
high for exactly one MID cycle. While MID is low in that cycle, ``armed`` is
high, and the A latches open when FB falls. At lock FB falls a quarter period
after MID, so lines A and S have closed their latches a quarter period before
QA moves, and QA has another quarter period to settle before MID rises. The
ten B latches are open whenever FB is low and copy QA, so QB moves while line
B's latches are closed and settles within half a period.

``load`` only moves a few stages after MID rises, while ``armed`` is already
low, so the A enable needs no clock-gate latch.

A toggle placed mid-cycle reaches QA after the second MID rising edge (sync,
sync, then the FB fall), so the bench reads ``load_cycles = 2``. The lines take
the code on the third MID rising edge, as before. A toggle that just misses the
first edge takes one cycle more.

When GATE is low every latch is transparent, so the code reaches all three
lines while they are drained and while MID and FB are stopped. GATE is never
retimed. This also loads a code at power-up, when the controller starts in
START with GATE low and the clocks cannot run.

The code is held in static latches because MID and FB stop whenever GATE is
low. Each latch is a clocked inverter that drives the QA or QB pin directly,
with a one-fin sram keeper. The latch's own inverter (``qa_n<i>``) feeds the
keeper and the B latch of the same bit. The data devices are wider than the
clocked ones, because the pins have time to spare and the clocked devices load
the enables.

MID and FB each see exactly one ``std_stage`` with B tied high, as a half-line
input does.

The block has 265 transistors, 8 of them in the two input stages.

Nodes worth probing
-------------------

============================= ===========================================
node                          what it shows
============================= ===========================================
``xdut.midb``, ``xdut.fbb``   clock input stages (inverted)
``xdut.sync2``, ``xdut.held`` synchroniser, equal after a fresh toggle
``xdut.load``                 high for one MID cycle per toggle
``xdut.armed``                high while MID is low in a load cycle
``xdut.en_a``, ``xdut.en_b``  latch enables, high while transparent
``xdut.qa_n<i>``              inverted A latch output, input of B latch
============================= ===========================================

Results
-------

All figures come from the schematic (transistors) with ``signoff sim
signoff/strobe.toml retimer`` at 5.0 GHz. The pins carry line B whole and the
code latches of lines A and S. The settle times run from the 50% point of the
FB falling edge that opened the latches to the last of the ten bits at 50%,
taking the worse of two loads that flip all ten bits in each direction.

======================== ======= ======= ======= ==============
figure                   ss      tt      ff      ss, 2x wire
======================== ======= ======= ======= ==============
``qa_settle_ps``         40.00   29.70   23.00   46.46
``qb_settle_ps``         70.26   52.64   41.31   81.99
``load_cycles``          2       2       2       2
``transparent_ok``       1       1       1       1
``glitch_count``         0       0       0       0
======================== ======= ======= ======= ==============

QA must settle within a quarter period and QB within half a period, which is
50 ps and 100 ps at 5.0 GHz. Note that the earlier bench loaded each pin with
two standard input stages, about a quarter of the real load, so its figures
were optimistic.

Code held after a load
----------------------

The A latches stay open for a while after MID rises. ``armed`` falls about
35 ps after MID at ss, because its one-fin pull-down drives the 14-fin device of
the enable stack, and ``en_a_n`` then rises through two small pull-ups in series
into the 40 fins of latch clock. In a run of the bench at ss with the waveforms
saved, ``en_a`` fell 86.5 ps after MID rose (50% points). The lines' A and S
latches are open all that time, since MID is high.

In the core this is harmless. The controller changes CODE only together with a
toggle of UPDATE, the load follows two or three MID edges later, and the next
code comes a DIVCLK period (eight reference periods) after the toggle, so at
least four periods after the latches have closed. The bench still checks what
a late code does. After the two loads above it makes five more, and after each
one it flips all ten code bits a set time after the MID edge that ends the
load, 60 to 150 ps after that edge at the source, in five steps. Until the next
load opens the latches again, every QA and QB pin must keep its old value or,
for a code that beat the close, take the new one whole.

``hold_partial_count`` counts steps with the code after the close of ``en_a``
(50% points) that left a mixed code or a pin crossing half supply twice, and
``hold_late_taken`` counts such steps in which any pin moved at all.
``hold_dip_mv`` is the largest excursion of a held pin in those steps, and
``hold_held_from_ps`` the earliest code arrival that was held, relative to the
close. The QA window starts 30 ps after MID, because at ss QA crosses half
supply as MID rises and settles about 20 ps later, and the QB window starts as
FB rises.

The steps at ss, from ``signoff sim signoff/strobe.toml retimer`` at dc2104e
(schematic):

=========================================  ============  =====================
code arrival after ``en_a`` falls (ps)     pins moved    largest excursion (mV)
=========================================  ============  =====================
-46.1                                      0 of 20       329
-22.7                                      0 of 20       17
-1.4                                       0 of 20       13
8.4                                        0 of 20       10
38.6                                       0 of 20       13
=========================================  ============  =====================

Every step held the old code, so a code that arrives later than 46 ps before
``en_a``'s 50% point is held cleanly. The first step shows how close that is. Its code
reached the latch inputs 24 ps before ``en_a`` fell, and QA9 (coarse bit 3)
dropped to within 4 mV of half supply before the latch closed and the keeper
pulled it back, while lines A and S had their latches open.

=========================  ======  ======  ======
figure                     ss      tt      ff
=========================  ======  ======  ======
``hold_partial_count``     0       0       0
``hold_late_taken``        0       0       0
``hold_dip_mv``            12.98   13.30   13.49
``hold_held_from_ps``      -46.07  -24.10  -8.35
=========================  ======  ======  ======

All three corners are from dc2104e. The same runs read ``qa_settle_ps`` 41.05
(ss), 30.36 (tt) and 23.40 (ff) and ``qb_settle_ps`` 71.71, 53.58 and 41.89,
slightly above the table above, which comes from an earlier revision. At tt
and ff ``en_a`` closes sooner, so the sweep starts nearer the close (-24.1 ps
at tt, -8.3 ps at ff) and every step held there too. The sweep lengthens the
transient from 3.8 to 7.3 ns, and on this shared machine the bench took 104,
122 and 122 CPU s at ss, tt and ff, against 61, 58 and 66 s at 973d45c.

Failure notes
-------------

**No operating point.** The first bench run stopped in ngspice's operating
point with every node at NaN. A TSPC flop leaves its output floating while its
clock is low, and MID rests low, so the three synchroniser outputs had no DC
path. Each flop now has a clocked keeper. It is closed only while the clock
is low, so it never fights the output stage. The bench also ramps the supply
with GATE low, as at power-up.

**Slow load (50 ps at tt).** The first latch passed D through a pass gate to an
inner node and then through an inverter to QA, with two-fin devices throughout.
Each QA pin carries two half-line code inputs, so the output inverter alone took
12 ps at tt and the whole path 50 ps. The storage node moved to the pin, and
is driven from a clocked inverter sized for that load.

**Synchroniser glitch with doubled wire.** At ss with doubled wire every flop
output dipped for about 20 ps after each MID edge, and ``load`` pulsed with it.
The TSPC output stage was stronger than the stage before it, so it pulled the
output low before the precharged node had discharged. The pulses fell while the
clock-gate latch was closed and did no harm, but with only about 30 ps to spare.
The second stage pull-down is now two fins wide and the output pull-down one
fin. The outputs are now clean at ss, tt and ff, and at ss with doubled wire.

**Quiet window missed.** The retimer used to load QA on the MID rising edge, and
the half-line decoded the pins after that, which took 79 ps at ss against a
50 ps window. The note on the quiet window describes the fix. The retimer part
of it is the move of both loads into the low half of the lines' clocks, with
the A latches waiting for FB. A first version opened them as soon as MID fell,
and at ff QA moved only 1 to 5 ps after lines A and S had closed their latches.

A flop left at a random value by power-up, or by a long stop of MID, can make
one extra load within three MID cycles of the clocks starting. It reloads the
code that GATE has just applied, so no bit moves (the bench shows this before
the first toggle).
