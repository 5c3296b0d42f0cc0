Detector
========

The detector turns the phase error between REF (CLKBI) and FB into EARLY, a full-swing level
that the vote rank reads once every eight reference cycles. It makes one decision in each
DIVCLK period: it integrates the PFD pulses of the REF edges e5 and e6, with REF and FB
exchanged at the PFD's inputs and the sense nodes exchanged for e6, decides when REF falls at
6.5T, and holds EARLY until the next period's decision. Every device between the pins and the
integrator's pulse devices serves both signs of the error once in a decision, so their offsets
cancel, and the signal doubles. What is left is the SAFF's offset and that of the devices the
swap does not reach, which are averaged by repeated single-fin instances.

====================  ==========================================================================
cell                  contents
====================  ==========================================================================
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
REF     input      CLKBI. Loads: a 5+5-fin inverter (the window's clock), the
                   both-low NOR (4 pMOS fins in two stacks, 2 nMOS fins), two
                   swap-timing NORs (3 pMOS and 2 nMOS fins each), and two 3+3-fin
                   transmission gates, one of them closed at any time into a 4+3-fin
                   inverter and the wire of the PFD input node
FB      input      the same load as REF, by construction (copies of every gate that
                   REF alone drives, with copies of their loads)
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

The SAFF is clocked two stages after the flop that marks 6.5T. It decides EARLY = 1 when SD
ended lower than SU, its outputs drive one inverter each, and a small latch holds EARLY through
the amplifier's precharge. Because EARLY changes only at a decision, the vote rank sees the same
level at every CLKI edge of the period.

What the swap cancels
   The PFD input inverters, both PFD blocks and the eight pulse devices are used by both signs
   in one decision. Not cancelled are the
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

The block kept is the same cascade driven by the inverted clocks that the input stages
give, so every stage is the dual of the one above: ``seen`` is precharged by an nMOS and set
through a pMOS stack, and the output stage pulls up through a pMOS stack. This saves the clock
inverters, and the inverter pair between ``seen`` and the output stage sets the pulse width
without slowing the set of ``seen``. All three designs were run at ss with doubled wire and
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

The kept block ends its pulses 10 to 14 ps sooner than the named cascade at the same
precharge time, and the named cascade's pulses did not end within the cycle for errors of
60 ps and more, where the clocks overlap for 40 ps or less, so the design keeps the dual form.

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
measures every frame itself and prints one row of numbers per frame.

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
                                   to its ``ended`` node within 10 % of VDD of ground,       (ss)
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
                                   precharged (``ended`` within 10 %), least of both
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
corner, and at ss with ``--at cwire=3.0e-16`` for doubled wire, on the circuits of this
revision. Margins are the least over errors up to 55 ps at 5.0 GHz, and near lock over errors
up to 2 ps.

==============================  =======  =======  =======  ==========
figure (ps)                     tt       ss       ff       ss, wire×2
==============================  =======  =======  =======  ==========
dead zone                       0.05     0.05     0.05     0.05
flip point, 5.0 GHz             0        0        0        0
sign reach                      70       70       70       65
precharge                       23.41    32.68    17.37    41.45
SAFF clock delay                34.24    47.87    25.15    59.92
SAFF clock margin               41.72    38.67    43.91    35.25
swap, early side                29.91    21.17    35.12    12.18
swap, early side, near lock     83.60    76.16    88.46    69.00
swap, late side                 -3.38    -24.27   10.22    -40.54
swap, late side, near lock      51.12    31.50    63.56    14.16
blocks precharged in time       20.46    1.60     27.61    -149.38
the same, near lock             74.66    65.38    80.53    55.47
release                         34.95    30.06    36.03    19.91
EARLY settle                    84.41    121.27   75.23    159.17
EARLY margin to 7.5T            115.56   78.69    124.75   40.74
frames with EARLY moved         0        0        0        0
CPU (s)                         156      273      141      259
==============================  =======  =======  =======  ==========

The detector has 400 transistors, the FB copies included.

Every binding row is met at every corner, and with doubled wire at ss. The dead zone reads the
smallest error swept, at 5.0 GHz and 2.5 GHz at ss, and each error of 0.05 ps is decided right
after a 2 ps error of the other sign. The detector has one decision path, so its flip point and
dead zone are the figures above. Without mismatch the dead zone is below 0.05 ps, and the
mismatch sweep below sets the real offset.

The negative swap margins are those of the large errors described under Operation. At ss the
gate from FB closes after FB's e6 edge for FB 30 ps early or more, and with doubled wire from
about 15 ps, while the B block is precharged before REF's e6 edge down to FB 70 ps late at ss
and only to about 20 ps late with doubled wire. With doubled wire an FB edge 70 ps early is
decided wrong: REF and FB are both low for only 30 ps after REF falls, too short for the FB
gate's wait latch (``seen``) to catch, so that gate does not close in e6 and the B block's
pulse runs on until REF falls.

The bench runs a frame of four cycles, where the divider's frame has eight. One run at ss with
the same ten errors (the smallest of both signs and 3, 20 and 55 ps of both signs) in frames of
four and of eight cycles gave the same decisions, and every timing and margin agreed within
0.2 ps, so the idle cycles do not matter.

Offset under mismatch
---------------------

The offset of a seed is the error at which EARLY flips. It was measured outside the bench, with
a seeded sweep that is not kept in the repository: the four detector cells with
``delvtrand={agauss(0,delvt_sigma,1)}`` on every transistor (the mismatch bench's
``with_mismatch``) at 20 mV, the bench's drivers unvaried, the seed's ``.option seed`` ahead of
the corner header, ss and 2.5 GHz, the detector bench's deck at a 1 ps step. For each seed one
run of eight frames from -3.5 to 3.5 ps in 1 ps steps brackets the flip, and a second of seven
frames in 0.125 ps steps inside the bracket places it. Every seed's decisions agreed with one
flip point, both runs of a seed drew the same offsets, and no two seeds drew the same. The same
sweep without mismatch reads -0.06 ps, within its grid. A seed took 128 to 191 CPU s.

=============================  =====  =========  ==========  ===============
SAFF input pair                seeds  mean (ps)  sigma (ps)  range (ps)
=============================  =====  =========  ==========  ===============
eight repeats a side           16     0.29       0.87        -1.31 to 1.44
sixteen repeats a side (kept)  22     0.18       0.76        -1.19 to 1.94
=============================  =====  =========  ==========  ===============

Seeds 3001 to 3016 and 3001 to 3022. Together with the receivers' 0.9 ps the detector's 0.76 ps
gives 1.18 ps, within the 1.5 ps that the architecture's mismatch budget allows the two.

With eight repeats a side in the SAFF's input pair, two seeds were run again with the SAFF's own
devices unvaried (their draws kept): seed 3004 went from 1.44 to 0.19 ps and seed 3006 from
1.44 to 0.94 ps, so the SAFF gave most of the offset. The pair now has sixteen repeats a side.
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
pulse hidden by a maximum, and an internal node named like a port (met once more).

The earlier alternating detector's notes (integrator reset before the SAFF had resolved, one
SAFF copying the other's decision, select edges outside the gap between pulses) describe a
design that has been replaced.
