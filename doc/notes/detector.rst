Detector
========

The detector turns the phase error between REF (CLKBI) and FB into EARLY, a full-swing level
that holds for a whole cycle. It has three cells: the precharge PFD (``pfd``), a matched pulse
integrator (``pulse_integrator``) and a sense-amplifier flip-flop (``saff``). REF enters each
cell, and FB enters the PFD, through one ``std_stage`` with B tied to VDD.

Operation
---------

The PFD has two identical blocks and no reset path between them. In each block a dynamic
node (``seen``) is precharged low while both clocks are low and is set once both are high.
The output stage is held low while its own clock is low, rises on that clock's edge and falls
two inverters after ``seen`` is set. UP therefore runs from REF rising to FB rising, plus a
fixed width, and DN the other way round. At zero error both are full-swing pulses of equal
width (about 28 ps at tt and 45 ps at ss, at 5.0 GHz), so the difference between them stays linear down to zero error.

Each pulse discharges its own sense node (SU for UP, SD for DN) through four repeated
two-device stacks into 5 fF. The SAFF compares SU and SD when REF falls, half a period after
REF rises. EARLY is 1 when SD ends lower than SU, which means DN was wider and FB rose first.
A NOR latch behind the SAFF holds EARLY while the SAFF precharges.

The sense nodes are reset by a short pulse about five stages after REF falls, after the SAFF
has decided and before the next pulses near lock start. A reset held for all of REF low would
not work, because with FB leading, DN starts while REF is still low.

The reset window is tightest at 5.0 GHz and ss. There the SAFF clock rises 22 ps after REF
falls and needs about 40 ps to resolve a few millivolts, and the reset runs from 175 ps to
212 ps after REF rises, which is 12 ps into the next cycle. The pulses near lock start about
21 ps after REF rises, so they are untouched, but for FB leading by more than about 10 ps the
reset clips the start of DN. DN then still ends about 10 ps later than UP, so the sign holds,
and the bench confirms it up to 70 ps. A faster SAFF would let the reset come earlier.

Deciding on REF falling has a second benefit: EARLY changes just after the samplers' CLKI
edge (at lock CLKI rises with REF falling), so the sampler sees a level that has been steady
for nearly a period.

Figures
-------

The detector bench (``scripts/detector_bench.py``) drives REF and FB from 50 ohm sources with
20 ps edges through a pair of inverters, and gives FB an idle copy of the integrator and SAFF
so that both pins carry the same load. Each cycle has its own error, applied as a phase
offset of FB in the PWL, and EARLY is read at the next REF falling edge.

=====================  ======================================================  =====
figure                 definition                                              limit
=====================  ======================================================  =====
``dead_zone_ps``       smallest swept error E with every error of E or more    1 (ss)
                       decided right, worst of 2.5, 4.0 and 5.0 GHz; errors
                       of 0.25, 0.5, 1 and 2 ps of both signs; 99 if 2 ps
                       fails
``sign_reach_ps``      largest E with every error from the dead zone up to E   55
                       decided right at 5.0 GHz, 1 to 70 ps of both signs
``precharge_ps``       from the later of REF and FB falling (50 % at the       45 (ss)
                       pins) to the block's ``ended`` node within 10 % of VDD
                       of its precharged level, worst of both blocks, over
                       cycles within 2 ps of lock
``saff_clock_delay``   REF falling to the SAFF clock, 5.0 GHz
``saff_clock_margin``  SAFF clock minus the later pulse end, least over errors
                       up to 55 ps at 5.0 GHz
``transistors``        devices in the three cells
=====================  ======================================================  =====

Results
-------

Schematic (transistors, 118 in the three cells), detector bench, ``signoff sim`` at each
corner, runs in ``build/signoff/strobe.sim.detector/spec/detector/CORNER/``. The doubled-wire
columns are the stretch rows (``cwire`` = 0.3 fF).

=========================  =====  =====  =====  ==========  ==========  ==========
figure (ps)                ss     tt     ff     ss, wire×2  tt, wire×2  ff, wire×2
=========================  =====  =====  =====  ==========  ==========  ==========
dead zone                  0.25   0.25   0.25   0.25        0.25        0.25
sign reach                 70     70     70     40          70          70
precharge                  36.64  25.45  18.29  47.92       32.14       22.13
SAFF clock delay           22.23  15.67  11.37  28.74       19.49       13.55
SAFF clock margin          2.51   14.87  22.80  −13         6.64        17.73
=========================  =====  =====  =====  ==========  ==========  ==========

A dead zone of 0.25 ps is the smallest error swept, at all three rates. Every binding row
is met. With doubled wire at ss two stretch rows are missed: the precharge time (47.9 ps
against 45 ps) and, because of it, the sign reach at 5.0 GHz (40 ps against 55 ps). The
precharge budget of 30 ps at ss is not met either (36.6 ps). The precharge path runs through
the shared input stage, whose size belongs to the half-line, then the clear stack and the
two skewed inverters, so a faster block needs either a stronger input stage or a
precharge that skips the inverters.

Problems met and their fixes
----------------------------

Runt pulses at zero error
   With ``seen`` driving the output stage directly, the pulses at zero error only reached
   about 0.15 V, a classic dead zone. Two inverters were added between ``seen`` and the
   output stage. They are skewed so that the set edge is slow and the precharge edge fast,
   which widens the pulses without adding much to the precharge time.

SAFF hysteresis
   With a NAND latch straight on the SAFF outputs, inputs of 2 to 5 mV were decided the same
   way as the cycle before. The NAND input capacitance depends on the held state, so the two
   latch sides saw different loads. An inverter on each output, in front of a NOR latch, gives
   both sides the same load whatever the state.

Reset before the decision
   The SAFF needs 20 to 40 ps (tt to ss) to resolve a few millivolts. With the reset starting
   about 20 ps after the SAFF clock at tt, it equalised the inputs first and small errors were
   decided from the previous state. Two more inverters now delay the reset.

Offset from pin loading
   With two plain input stages on FB standing in for the integrator and SAFF inputs on REF,
   the two pins had slightly different edges and SU and SD differed by 4 mV at zero error
   (about 0.4 ps). The bench now hangs an idle integrator and SAFF on FB. In the closed loop,
   REF carries these inputs for real, so CLKI needs matching dummies.

Operating point
   ngspice found no DC operating point for the bench (the SAFF latch and the floating sense
   nodes), at ff not even through its transient fallback. The bench now starts from rest
   (``uic``) with the sense nodes charged and both clocks high, so the SAFF begins in
   precharge, and four cycles at zero error pass before any decision is judged.

Blind zone with extra wire
   With every wire load doubled, at ss and 5.0 GHz the ``seen`` node did not precharge in the
   cycles with 70 ps of error, where both clocks are low for only 30 ps. The precharge time is
   now timed on cycles within 2 ps of lock only, and the sign reach shows the blind zone.
