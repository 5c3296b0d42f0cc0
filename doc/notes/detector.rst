Detector
========

The detector turns the phase error between REF (CLKBI) and FB into EARLY, a full-swing level
that the vote rank reads once every eight reference cycles. It makes one decision in each
DIVCLK period: it integrates the PFD pulses of the REF edges e5 and e6, with REF and FB
exchanged at the PFD's inputs and the sense nodes exchanged for e6, decides when REF falls at
6.5T, and holds EARLY until the next period's decision. Every device between the pins and the
integrator's pulse devices serves both signs of the error once in a decision, so their offsets
cancel, and the signal doubles. What is left is the SAFF's offset and that of the devices the
swap does not reach, above all the input stage on each pin, which are averaged by repeated
single-fin instances.

Each pin sees exactly one standard input stage, the half-line's ``line_input`` with its second
input tied high, like every other tap of CLKI, CLKBI and FB in the core. Everything else (the
swap gates, the swap timing, the window's flops and the PFD clocks) sits behind that stage, so
the core's CLKBI and FB carry the same load whatever the detector does inside.

====================  ==========================================================================
cell                  contents
====================  ==========================================================================
``detector_input``    one ``line_input`` stage on the pin, then the PFD clock (5 single-fin pMOS,
                      10-fin nMOS) and the window clock (4+4 fins); one for REF, one for FB
``detector_window``   REF's clock entry, six TSPC flops on REF falling that mark the cycles from
                      WINDOW, the flop that arms the swap on REF rising, the drivers of OPEN,
                      FIRST, SECOND and DECIDE, and FB's copy of all this
``pfd``               the input swap and its timing, the two PFD blocks
``pulse_integrator``  sense nodes SU and SD (10 fF each), their reset, the pulse devices and the
                      first- and second-cycle switches
``saff``              one sense amplifier with an output latch
====================  ==========================================================================

Ports
-----

``.subckt phase_detector REF FB WINDOW EARLY VDD VSS``

======  =========  ===============================================================
port    direction  description
======  =========  ===============================================================
REF     input      CLKBI. One ``line_input`` stage: a 2-fin pMOS and three
                   single-fin nMOS, 5 fins of gate
FB      input      the same single stage as REF
WINDOW  input      from ``tspc_div8``, high from e3 to e4 plus the first toggle's delay;
                   the D inputs of two single-fin TSPC flops (1+1 fins each)
EARLY   output     1 when FB led REF; a 2+2-fin inverter
======  =========  ===============================================================

Operation
---------

Times are in reference periods T after e0, the REF edge at which DIVCLK rises. All the
window's flops take REF falling, and each mark is high for one cycle.

===================  =============  =============  ============================================
signal               high from      to             what it does
===================  =============  =============  ============================================
mark1                3.5T           4.5T           WINDOW taken
OPEN                 4.5T           7.5T           sense nodes out of reset
FIRST                7.5T           5.5T + swap    e5's pulses: UP to SU, DN to SD; the reset
                                                   reaches the pulse devices
ARM                  5T             6T             swap armed (REF rising)
crossed input gates  5.5T + swap    6.5T + swap    REF into the B block, FB into the A block
SECOND               5.5T + swap    6.5T + swap    e6's pulses: UP to SD, DN to SU
DECIDE               6.5T + d       7.5T + d       SAFF evaluates
EARLY                6.5T + settle  next decision  read at 7.5T
===================  =============  =============  ============================================

The PFD blocks are those of the PFD topology section below. In e5 the A block takes REF as its
own clock, so its output UP is REF's pulse, and it discharges SU through the first-cycle
switches; the B block's DN is FB's pulse and goes to SD. In e6 the blocks' clocks are exchanged,
so UP is FB's pulse and DN REF's, and the second-cycle switches send UP to SD and DN to SU. SU
thus always collects REF's pulses and SD FB's, through both blocks and both sets of pulse
devices. For an error E (FB ahead of REF) the difference at the decision is four times E times
the discharge rate, about 14 mV/ps at ss.

The swap has to happen between e5's pulses and e6's edges, which at 5.0 GHz near lock leaves
from about REF's fall to 100 ps after it. The flops are too slow for that at ss (eight loaded
stages of 12 to 20 ps each), so a flop on REF rising arms the swap half a cycle ahead and REF's
own fall fires it through one NOR. Each PFD input node opens its straight gate fully before it
closes its crossed one, so REF and FB are never joined, and the gate from FB closes only once FB
has been low since REF fell, so a block is never handed a clock that is already high. At the
decision the second-cycle switches are open again and the first-cycle ones stay open until
7.5T, so no pulse reaches SU or SD while the SAFF resolves. The reset pulls both nodes to VDD
from 7.5T to the next 4.5T, through the first-cycle switches, which also brings the pulse
devices' common nodes back up.

The SAFF is clocked by the flop that marks 6.5T itself, a strong TSPC flop, so the delay of
the pin's input stage is won back and EARLY settles as soon after REF's fall as before. It decides EARLY = 1 when SD
ended lower than SU, its outputs drive one inverter each, and a small latch holds EARLY through
the amplifier's precharge. Because EARLY changes only at a decision, the vote rank sees the same
level at every CLKI edge of the period.

What the swap cancels
   The other-clock delay stages, both PFD blocks and the eight pulse devices are used by both
   signs in one decision. Not cancelled are the input stage and clock buffers on each pin
   (``detector_input``, ahead of the swap), the
   transmission gates' own delays (REF and FB each pass two of them), the first- and
   second-cycle switches (four groups of eight single-fin repeats, near the cascode end of each
   stack), and the SAFF (sixteen single-fin repeats a side in the input pair, four and three in
   the latch).

Swap timing at large errors
   At 5.0 GHz both clocks are low after REF's fall for only T/2 minus the error, 45 ps at 55 ps,
   while the crossed gates close 66 ps after REF falls at ss and 83 ps with doubled wire. For
   FB early, FB's e6 edge can then come before the gate from FB closes, and the A block starts
   its pulse when the gate closes instead, so part of e6's signal is lost. For FB late, the B
   block sees REF only when its crossed gate closes and may not have precharged by REF's e6
   edge, and then gives no e6 pulse. In both cases nothing reaches the wrong node and e5 carries
   its full signal. The per-error margins (``swap_late_margin_ps``,
   ``swap_precharge_margin_ps``) show where this starts.

PFD topology
------------

The blocks are those of the earlier alternating detector, unchanged, and the figures in this
section come from that detector's bench. The specification names each PFD block as a p-precharge stage followed by an n-precharge
stage and an inverter, the precharge PFD of the survey of phase frequency detector designs
(Section III), 16 transistors in all. That cascade was built as a variant of ``pfd`` and run
in the detector bench at ss with doubled wire. Behind the standard input stages it needs an
inverter on each clock, because both of its stacks are nMOS:

1. p-precharge stage: ``seen_b`` is precharged high by a pMOS on the own clock and pulled low
   by an nMOS stack of both clocks.
2. n-precharge stage: ``out_b`` is pulled low by an nMOS stack of the own clock and ``seen_b``,
   and released high by a pMOS on ``seen_b``.
3. Inverter: OUT is the inverse of ``out_b``.

The block as written holds OUT high through the own clock's low phase whenever the other
clock's edge comes after the own clock has fallen, and in the bench that pulse ran on into the
next cycle after errors of 60 ps and more. A pMOS on the own clock was added to the second
stage so that ``out_b`` returns high when the own clock falls (9 transistors a block). Stage 1
had single-fin stacks, so that ``out_b`` reaches ground before ``seen_b`` releases it and the
pulses at zero error are full swing.

The first windowed detector kept the same cascade driven by the inverted clocks of its input
stages, so every stage was the dual of the one above (the "kept block" below). Since the pins
got one input stage each, the clocks reach the PFD in phase again behind ``detector_input``, and
the blocks are now the named cascade with the pMOS on the own clock (9 transistors a block).
Each block sees the other clock through two 2+2-fin inverters ahead of its stack, which keeps
the pulses at zero error full swing, and the swap puts those inverters on both signs too. With
them the named cascade decides errors up to 70 ps right at every corner (Results). All three
earlier designs were run at ss with doubled wire and
5.0 GHz, the precharge time from the own clock falling (for the earlier single block, from the
later clock falling), the pulse times from the clock edges at the pins.

==================================  ==============  ==============  ==============
ss, wire×2, 5.0 GHz                 earlier block   named cascade   kept block
==================================  ==============  ==============  ==============
transistors a block                 12              9, 4 shared     11
precharge time (ps)                 47.9            41.2            41.0
REF rising to UP rising (ps)        28.6            35.6            28.0
pulse width at zero error (ps)      60              36              35
later clock edge to later pulse     88.7            71.9            62.4
end, zero error (ps)
the same with 55 ps error (ps)      88.7            80.3            66.3
==================================  ==============  ==============  ==============

The dual block ended its pulses 10 to 14 ps sooner than the named cascade at the same
precharge time, and the named cascade's pulses did not end within the cycle for errors of
60 ps and more, where the clocks overlap for 40 ps or less. The other-clock delays of the
current block remove that failure.

The named cascade's figures come from the variant described above, with clock inverters of
4+4 fins, a 2-fin precharge device and single-fin stack in stage 1, a 4-fin stack and 3-fin
pull-up in stage 2 and a 6+4-fin inverter. Its netlist is not kept in the repository.

Figures
-------

The detector bench (``benches/detector.sp`` with ``scripts/detector_bench.py``) drives REF, FB
and WINDOW from 50 ohm sources with 20 ps edges through a pair of inverters, and loads EARLY with
one inverter. Every frame of REF cycles gets one error, applied as a phase offset of FB in the
PWL, and gives one decision. A frame has four cycles: the one in which the window opens, the two
integrated ones and the one in which EARLY is read, which also carries WINDOW for the next frame
(high from 70 ps after REF rises, the divider's slowest first toggle, until 70 ps after the next
rise). FB moves to half the new error in the first cycle of each frame, as it does while line A
has the new code and line B not yet. Frame 0 has zero error and is not judged. The deck
measures every frame itself and prints one row of numbers per frame. The pulse, swap and
window edges are timed against the PFD clocks behind the input stages (``ref_clock``,
``fb_clock``), and the precharge, the SAFF clock delay and EARLY against the pins.

=================================  ========================================================  ======
figure                             definition                                                limit
=================================  ========================================================  ======
``dead_zone_ps``                   smallest swept error E with every error of E or more      1 (ss)
                                   decided right, worst of the rates run; errors of 0.05,
                                   0.1, 0.25, 0.5, 1 and 2 ps of both signs, each right
                                   after a 2 ps error of the other sign; 99 if 2 ps fails
``flip_point_*_ps``                midway between the largest error decided late and the
                                   smallest decided early, of the same errors
``sign_reach_ps``                  largest E with every error from the dead zone up to E     55
                                   decided right at 5.0 GHz, 3 to 70 ps of both signs
``precharge_ps``                   from a block's own clock falling in e5 (50 % at the pin)  45
                                   to its ``ready`` node within 10 % of VDD of VDD,          (ss)
                                   worst of both blocks and all rates, over frames within 2
                                   ps of lock
``saff_clock_delay_ps``            REF falling at 6.5T to DECIDE, mean at 5.0 GHz
``saff_clock_margin_ps``           DECIDE minus the later pulse end of e6, least over        15
                                   errors up to 55 ps at 5.0 GHz
``swap_early_margin_ps``           first gate or switch to open minus e5's later pulse end,
                                   least over the same frames
``swap_late_margin_ps``            least of: each crossed gate's closing to its new clock's
                                   e6 edge, and SECOND to e6's first pulse
``swap_precharge_margin_ps``       each block's new own clock rising in e6 minus the block
                                   precharged (``ready`` within 10 %), least of both
``release_margin_ps``              OPEN rising against e4's later pulse end and e5's first
                                   pulse start, the lesser
``early_settle_ps``                REF falling at 6.5T to EARLY at 50 %, worst over frames
                                   whose decision changed, at 5.0 GHz
``early_read_margin_ps``           REF falling at 7.5T minus that crossing, least
``early_hold_faults_*``            frames whose EARLY left its rail (by 10 % of VDD)
                                   between the read and the next decision
``transistors``                    devices in ``phase_detector``
=================================  ========================================================  ======

To keep the run time under 300 CPU s a corner, each corner runs only what its rows need. At ss,
where the dead-zone and precharge rows are judged, every small error goes in at 5.0 GHz with the
sign-reach errors, and the smallest errors of both signs at 2.5 GHz. At tt and ff, 5.0 GHz takes
the sign-reach errors and only the smallest of the small ones, for the EARLY timing. The maximum
time step is 1 ps: against 0.5 ps it moved the sense nodes' difference at the decision by at
most 0.02 mV (0.001 ps) at ss, with the same decisions, for half the CPU time.

Results
-------

Schematic (transistors), detector bench, ``signoff sim signoff/strobe.toml detector`` at each
corner, and at ss with ``--at cwire=3.0e-16`` for doubled wire, on the circuits with one input
stage on each pin (commit 3e6f65e and its bench, c6a87cb). Margins are the least over errors up
to 55 ps at 5.0 GHz, and near lock over errors up to 2 ps. CPU is the user time of the whole
``signoff sim`` run.

==============================  =======  =======  =======  ==========
figure (ps)                     tt       ss       ff       ss, wire×2
==============================  =======  =======  =======  ==========
dead zone                       0.05     0.05     0.05     0.05
flip point, 5.0 GHz             0        0        0        0
sign reach                      70       70       70       70
precharge                       26.82    37.79    19.69    44.63
SAFF clock delay                38.10    53.14    28.22    61.85
SAFF clock margin               27.91    22.37    32.73    23.66
swap, early side                26.22    19.94    30.93    8.00
swap, early side, near lock     78.61    70.94    83.71    60.00
swap, late side                 1.97     -18.99   16.05    -34.66
swap, late side, near lock      57.09    38.05    69.08    22.22
blocks precharged in time       35.45    22.56    40.29    -119.35
the same, near lock             91.17    86.99    93.69    83.34
release                         33.64    28.11    37.88    17.30
EARLY settle                    87.96    123.94   71.21    167.86
EARLY margin to 7.5T            112.04   76.06    128.79   32.14
frames with EARLY moved         0        0        0        0
CPU (s)                         137      270      143      276
==============================  =======  =======  =======  ==========

The detector has 428 transistors, the FB copies and both pin stages included. Each pin loads
its net with the 5 fins of one ``line_input`` stage, where the first windowed detector put about
35 fins on each.

Every binding row is met at every corner, and with doubled wire at ss. The precharge time
with doubled wire is the closest, 44.63 ps against 45, because the precharge edge now passes
the pin stage and the PFD clock buffer ahead of the swap gates. The dead zone reads the
smallest error swept, at 5.0 GHz and 2.5 GHz at ss, and each error of 0.05 ps is decided right
after a 2 ps error of the other sign. The detector has one decision path, one integrator and
one SAFF that take both signs in every decision, so its flip point and dead zone are the
figures above.

The swap against the precharge time at ss with doubled wire: near lock each block is
precharged 83.34 ps before its new own clock rises in e6. Over errors up to 55 ps the least
is -119.35 ps, for FB late, where the B block gets REF only when its crossed gate closes and
gives no e6 pulse, as described under Operation. Nothing reaches the wrong node then, and every
error up to 70 ps is decided right at every corner.

Against the first windowed detector the SAFF clock margin fell from 38.67 to 22.37 ps at ss,
because DECIDE no longer passes two inverters after its flop, and EARLY settles 123.94 ps
after REF falls instead of 121.27 ps. The sign reach with doubled wire rose from 65 to 70 ps.
CPU rose from 259 to 276 s at ss with doubled wire and from 141 to 143 s at ff, and fell at
tt (156 to 137 s) and ss (273 to 270 s), on a shared machine with two runs at a time. A
second ff run of the same circuits gave the same figures in 160 s, so the CPU time of one run
spreads by about 10 % here and the changes above are within that spread.

The bench runs a frame of four cycles, where the divider's frame has eight. An earlier run of
the first windowed detector with frames of four and of eight cycles gave the same decisions and
timings within 0.2 ps; that comparison was not repeated for this revision.

Offset under mismatch
---------------------

The offset of a seed is the error at which EARLY flips. It was measured outside the bench, with
a seeded sweep that is not kept in the repository: the detector cells (with both pin stages)
with ``delvtrand={agauss(0,delvt_sigma,1)}`` on every transistor (the mismatch bench's
``with_mismatch``) at 20 mV, the bench's drivers unvaried, the seed's ``.option seed`` ahead of
the corner header, ss and 2.5 GHz, the detector bench's deck at a 1 ps step. For each seed one
run of eight frames from -3.5 to 3.5 ps in 1 ps steps brackets the flip, and a second of seven
frames in 0.125 ps steps inside the bracket places it. Every seed's fifteen decisions agreed
with one flip point. A seed took about 142 CPU s, two seeds at a time.

====================================  =====  =========  ==========  ===============
detector                              seeds  mean (ps)  sigma (ps)  range (ps)
====================================  =====  =========  ==========  ===============
first windowed, SAFF pair 8 a side    16     0.29       0.87        -1.31 to 1.44
first windowed, SAFF pair 16 a side   22     0.18       0.76        -1.19 to 1.94
one input stage on each pin           20     -0.01      1.37        -2.81 to 2.44
====================================  =====  =========  ==========  ===============

Seeds 3001 to 3016, 3001 to 3022 and 3001 to 3020. The sweep without mismatch was not run for
this revision (it read -0.06 ps for the first windowed detector).

The offset has grown by 0.6 ps in sigma, because each pin's ``line_input`` stage and its PFD
clock buffer lie ahead of the swap, so their offsets reach EARLY uncancelled, and the pin stage
has the 2-fin pMOS and three single-fin nMOS of the half-line's input, too few devices to
average. Together with the receivers' 0.9 ps the detector's 1.37 ps gives 1.64 ps, over the
1.5 ps that the architecture's mismatch budget allows the two. The way back is to move the
swap ahead of the PFD clock buffers, or to give the buffers more single-fin repeats, and to
run the sweep again; neither has been tried.

The spread across seeds is what the loop sees, because the detector has one decision path and
the controller reads every decision. The sweep was run at ss alone.

Measuring the offset in a mismatch bench takes frames like the detector bench's: four REF cycles
with WINDOW from a source (high from 70 ps after REF rises in the last cycle to 70 ps after the
next rise), FB's lateness held over the whole frame, EARLY read just before REF falls in the
frame's fourth cycle, and frame 0 not judged. Fifteen frames a seed in two runs place the flip
to 0.125 ps.

Problems met and their fixes
----------------------------

Each of these has its own note: the swap handing a block a high clock, the swap too late for
the next edges, crossed gates with different drives, pins loaded alike only in name, a missing
pulse hidden by a maximum, an internal node named like a port (met once more), and the offset
of the pin's input stage ahead of the swap.

The earlier alternating detector's notes (integrator reset before the SAFF had resolved, one
SAFF copying the other's decision, select edges outside the gap between pulses) describe a
design that has been replaced.
