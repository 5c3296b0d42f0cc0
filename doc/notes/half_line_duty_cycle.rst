Half-line delayed its falling edge more than its rising edge
============================================================

What was seen
-------------

The master line is two half-lines, so any difference between the rising and
the falling delay of one half-line stretches the high phase of FB and of the
STROBE. The line bench prints the worst difference over the codes 0/0, 8/32
and 15/63 as ``fall_minus_rise_ps``, and it must stay under 3 ps at tt and
under 5 ps at ss and ff. The first version of the line delayed the falling edge
by about 13 ps at tt at every code (41.3 ps against 28.5 ps at code 0/0).

Cause
-----

Each stage was probed for both edges at tt. The forward chain and the return
gates that only pass the edge on were within 0.5 ps. Almost all of the
difference came from the selected element:

======================  ============  ============
stage                   rising (ps)   falling (ps)
======================  ============  ============
NAND turn gate (e0)     6.6           12.5
NOR turn gate (e1)      4.9           16.5
return gate after it    5.6           10.2
======================  ============  ============

The falling line edge always reaches the turn gate through its three-device
stack (n in the NAND elements, p in the NOR elements), and those stacks had
one-fin select devices. The slow turn edge then also slowed the return gate
behind it.

Once the turn gates were balanced, a smaller part showed up at the fine stage.
The n MOS capacitors load ``back0`` more while it is high than while it is low,
so ``back0`` falls more slowly than it rises, and the rising line delay grew
faster with the fine code than the falling one (about 2.5 ps over the fine
range at tt).

Fix
---

The turn stacks now pull as hard as the single device on the other side: 3, 4
and 4 fins (signal and selects) against a two-fin p in the NAND elements, and
4, 5 and 5 fins against a two-fin n in the NOR elements. Element 0 has its own
return gate with a 5-fin n stack and a trimmed pull-up (3 low-threshold fins
plus 1 regular-threshold fin) that balances the fine load. The metal part of
each fine load went up by 1.41 to keep the full scale at about 1.4 coarse
steps against the stronger ``back0`` driver.

The line bench gives these figures (schematic, ``signoff sim`` with
benches/line.sp):

======  ==================  ==============  =============
corner  fall_minus_rise_ps  min delay (ps)  fine_fs_ratio
======  ==================  ==============  =============
tt      3.77                28.9            1.41
ss      3.08                40.1            1.47
ff      3.38                21.6            1.32
======  ==================  ==============  =============

The tt figure is still 0.8 ps over its limit, at the top code (15/63). Two
effects add up there. The return chain drifts by about 0.1 ps per element
towards a faster falling edge (1.6 ps over 15 elements at tt), and the fine
load still slows the rising edge by about 2.5 ps at tt but only 0.6 ps at ss.
The regular-threshold trim fin is weaker at ss than at tt, so no single trim
balances the fine load at both corners. With 3 low-threshold fins and no trim
the tt figure was 2.3 ps but ss reached 5.5 ps at the mid code.

Note that the decode now drives five fins per turn gate instead of two, which
makes the code settle slower (see the note on the quiet window).
