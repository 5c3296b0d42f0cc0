Balance moved by FB's slow edge
===============================

What was seen
-------------

The whole transistor loop at tt (loop bench, schematic) settled on fine codes 223 and 224, and
the real-number model on 226 and 227. The model takes its detector offset from the detector
bench, which reads 0.00 ps at tt, so the two were three codes (about 1.1 ps of master) apart
and the model's agreement on settling time had no value. Held-code runs of the core at tt and
4.0 GHz showed the detector balancing with FB about 1.1 ps ahead of CLKBI: at code 223 FB was
1.33 ps ahead and the detector called for more delay, at code 224 it was 0.99 ps ahead and it
called for less. In those runs FB rose in about 7.8 ps (20 to 80 %), because it comes from the
half-line's output stage behind the slow back0 node, and CLKBI in about 4.1 ps, from the
receiver. The detector bench drives both pins through the same inverter pair, so its edges are
equal and it could not see this.

Cause
-----

Every CMOS stage takes longer, from 50 % in to 50 % out, for a slower input edge, and the stages
ahead of the swap serve FB's slow edge and REF's fast one separately, so the swap cannot cancel
the difference. The first guess was the threshold of the pin stage, the half-line's
``line_input`` (a NAND2 with B high), but a DC sweep puts it at or below VDD/2 at every corner:

======  ======  =============================
corner  VDD/2   ``line_input`` threshold (V)
======  ======  =============================
tt      0.350   0.342
ss      0.3325  0.332
ff      0.3675  0.354
======  ======  =============================

The delay grows with the edge because the stage is slow against the edge. The 2-fin pull-up
and the stacked pull-down drive 23 fins of clock buffers, so the stage keeps integrating the
input ramp long after it crosses the threshold, and the part of the ramp below the n device's
threshold is lost time. A plain inverter of the same 5 fins in its place was no better.

To compare input designs quickly we drove the two pins of ``phase_detector`` (WINDOW held high,
so the swap stays straight) from ideal linear ramps centred on the same instant, and timed each
pin to its PFD clock (``ref_clock``, ``fb_clock``). REF's ramp gives the core's CLKBI edge and FB's the
core's FB edge at tt (20 to 80 % in 4.1 and 7.8 ps). At ss and ff the tt ramps were scaled by
1.4 and 0.75, because the core's edges there were not measured. The figure is how much later FB
reaches its clock than REF, which is how far ahead of REF FB must be at balance. Schematic, the
corner headers of the signoff corners, 0.2 ps steps, outside the repository:

=================================================  =====  =====  =====  ====================
pin-to-clock delay difference (ps)                 tt     ss     ff     rising delay, tt (ps)
=================================================  =====  =====  =====  ====================
``line_input`` stage (the former input)            1.42   1.95   1.06   20.9
inverter, 2 p and 3 n rvt fins                     1.55                 14.6
inverter, 2 p and 3 n lvt fins                     1.23                 13.1
inverter, 2 p rvt and 3 n slvt fins                0.88                 12.1
four-stage candidate (below)                       0.23   0.27   0.14   21.2
=================================================  =====  =====  =====  ====================

Fix
---

No circuit change has been made yet. ``detector_input`` keeps its ``line_input`` stage, and the
model takes the offset as the core shows it. The detector bench has a second FB driver,
``core_edge_driver``, the half-line's NOR output stage behind a first stage slowed by 4.5 fF,
which stands in for back0's fine load. At tt the pins then rise in 2.8 and 6.7 ps, about as far
apart as the core's CLKBI and FB (4.1 and 7.8 ps). At ss and ff the stand-in's edges are its
own, not the core's.

The model bench's detector fit runs on that driver at 4.0 GHz. A first run of the settling
frame alone finds the driver's lag behind REF at the pins, and the second sets FB's lead at the
pins from 3.0 down to -1.0 ps and back in steps of 0.4 ps, so the zero crossing is placed to
0.2 ps anywhere from 0.2 to 2.2 ps of lead. That zero crossing is the model's detector offset, and
the loop bench's model settles on it. The detector bench itself keeps equal pin edges for its
rows.

A first version of the check ran in the detector bench at 5.0 GHz, with errors of 2, 1, 0.5,
0.3, 0.2 and 0.1 ps of both signs at the pins, and added about 100 CPU s a corner. It was moved
into the model's fit, where the figure is used, to keep CI's run time. On the circuits of 8653eb1
it read the offset that the loop showed:

=================================  =======  =======
8653eb1, schematic                 tt       ss
=================================  =======  =======
REF edge, 20 to 80 % (ps)          2.79     4.26
FB edge with the stand-in (ps)     6.67     11.52
flip point, equal edges (ps)       0        0
flip point, FB on the core's edge  1.5      1.5
CPU of the whole bench (s)         291      433
=================================  =======  =======

At both corners FB must lead by between 1 and 2 ps, which agrees with the 1.1 ps of the
held-code runs. Every other figure of these two runs is that of the bench before the new run
(precharge 26.82 and 37.79 ps, SAFF clock margin 27.91 and 22.37 ps at tt and ss).

The four-stage candidate
------------------------

Only a pin stage that drives a light load, with its threshold for a rising edge moved down,
got the difference well below the former one. The lighter load makes the stage fast against
the edge, and the low threshold lets it see a slow rising edge earlier, which makes up for what
the slower edge costs in the stages behind. The candidate (revision b950f79) had four stages
ahead of the PFD clock:

1. a pin inverter of single-fin repeats, 2 rvt p and 3 slvt n devices, so the pin still saw
   5 fins of gate,
2. one slvt p fin and a 3-fin lvt n device (two p fins, slvt or lvt, raised the difference in
   the ramp runs by 40 to 60 %),
3. a 7-fin lvt p device for the precharge edge and five single-fin slvt n devices,
4. the PFD clock buffer with slvt single-fin pull-ups and an lvt pull-down, and the window
   clock as before.

The slvt devices on the rising clock edge kept the rising delay near the former one (21.2
against 20.9 ps at tt). An earlier version whose rising delay was 7 ps longer at tt lost 11 to
13 ps of SAFF clock margin and early swap margin at ss. The pin drew the charge of 0.294 fF on
an ideal 10 ps edge at tt against 0.270 fF for ``line_input`` (0.261 against 0.242 fF at ss,
0.346 against 0.316 fF at ff), about 9 % more, because the slvt devices switch on early.

Schematic, detector bench, ``signoff sim signoff/strobe.toml detector`` at the corner, ss also
with ``--at cwire=3.0e-16``:

==================================  ========  ========  ========  ==========
b950f79, schematic                  tt        ss        ff        ss, wire×2
==================================  ========  ========  ========  ==========
REF edge, 20 to 80 % (ps)           3.36      4.97      2.51      6.36
FB edge with the stand-in (ps)      8.16      13.68     5.13      15.19
flip point, equal edges (ps)        0         0         0         0
flip point, FB on the core's edge   0.15      0.15      0         1.5
dead zone (ps)                      0.05      0.05      0.05      0.05
precharge (ps)                      25.58     35.63     19.20     44.11
SAFF clock margin (ps)              28.20     22.12     32.73     13.48
swap, early side (ps)               25.12     18.33     30.11     9.39
CPU (s)                             240       375       319       474
==================================  ========  ========  ========  ==========

At nominal wire the candidate met every detector row at every corner, with shorter precharge
times than before (37.79 ps at ss before) and the SAFF clock margin within 0.3 ps of its former
value, and it put the flip on the core's edge within 0.2 ps. With doubled wire at ss it missed
the SAFF clock margin (13.48 against 15 ps, 23.66 before), and its flip on the core's edge went
back to between 1 and 2 ps. The likely cause is the wire on the two new nodes (``in_n`` and
``in_p``), which is large against the few fins they carry and slows the light stages that the
balance depends on. That was not isolated in a run.

Under mismatch the candidate also raised the detector's offset. The mismatch bench at tt (eight
CI seeds, schematic) gave an offset sigma of 0.84 ps and a quarter error of 4.06 ps at three
sigma, where the same bench on a57d971 gave 0.32 and 3.32 ps (383 and 367 CPU s). At ss it gave
1.43 and 4.27 ps (533 CPU s), which was not run on a57d971. The single slvt fin of the second
stage is one device on the rising clock edge, and it is slow by design.

For these reasons the candidate was not kept. A design that holds must size its light stages
so that the wire is a small share of their load, and average more devices on the rising edge.
The other way is to give CLKBI and CLKI the edge of MID and FB at the receiver, which would also
take out the part of the quarter error that line B's input stage gets from MID's slow edge. No
held-code or closed-loop run of the core was made on the candidate.

The model on the core's edge
----------------------------

With the zero crossing read on the stand-in's edge, the loop bench at every corner (``signoff sim``,
schematic, 1ae46ba, whose detector fit had errors up to 3.0 ps; the ss run on the fit that reaches
3.8 ps, as committed) gave:

==================================  ========  ========  ========
loop bench, schematic               tt        ss        ff
==================================  ========  ========  ========
model's detector offset (ps)        1.2       2.8       0.8
model's final pair                  223/224   89/90     393/394
transistor pair                     223/224   91/92     389/390
held runs in the fallback                     4         6
master error at the pair (ps)                 -1.77     -1.01
settling, model against transistors 0.16 %
quarter error (ps)                  -1.25     -2.04     -0.91
bench CPU (s)                       2,495     795       1,901
==================================  ========  ========  ========

At tt the model and the whole transistor loop settle on the same pair, and their settling times
agree to 0.16 % (row ``model_agreement``). At ss and ff the fallback's held runs bracket the lock
point in two and four moves. At ss the core balances with FB about 1.8 ps ahead, less than the
stand-in's 2.8 ps, because the stand-in's edges at ss are its own and differ more than the
core's. The first fit, whose errors reached 2.2 ps, found no flip at ss and stopped the loop bench
there, so the errors now reach 3.8 ps.

The ff bracket on 389/390 was not the core's: most of its held runs were made again under Gear,
which reads the master 1.7 ps longer than trap. With the controller's pins loaded in the loop deck
every held run finishes under trap, and the ff bracket is 393/394, the model's pair, in no move
(design note on the unloaded controller pins).
