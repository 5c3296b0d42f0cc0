Detector
========

The detector turns the phase error between REF (CLKBI) and FB into EARLY, a full-swing level
that holds for a whole cycle. The subcircuit ``phase_detector`` holds its three cells: the
precharge PFD (``pfd``), an alternating pulse integrator (``pulse_integrator``) and a pair of
sense-amplifier flip-flops with a shared output latch (``saff``). REF enters the PFD and the
integrator through one ``std_stage`` each (two in the integrator), and FB enters the PFD
through one, so that CLKBI and FB see the input stages that the core's load matching counts.

Operation
---------

The PFD has two identical blocks and no reset path between them. In each block a dynamic
node (``seen``) is precharged low by an nMOS while the block's own clock is low, and a pMOS
stack sets it once both clocks are high. Two slightly skewed inverters follow (``seen_b``,
``ended``), and the output stage pulls OUT high while the own clock is high and ``ended`` is
still low. UP therefore runs from REF rising to FB rising, plus a fixed width, and DN the
other way round. Because each block precharges during its own clock's low phase, it is ready
half a period later whatever the error, and nothing in a block waits for both clocks to be low.
At zero error both outputs are full-swing pulses of equal width (20 ps at tt, 28 ps at ss and
35 ps at ss with doubled wire, at 5.0 GHz).

The integrator has two matched halves, A and B. A TSPC flop clocked by REF falling toggles
every cycle and drives the selects ``SEL_A`` and ``SEL_B``, so each half takes every other
cycle. In the selected half each pulse discharges its own sense node (SU for UP, SD for DN)
through four repeated stacks of a select device and a pulse device into 6 fF. A half is reset
while REF is high and its select is low, which is during the other half's cycle, and two extra
inverters delay that reset so that the half's SAFF has long resolved.

Each sense amplifier is clocked by its own half's select falling and stays out of precharge
until that select rises a period later. Its two outputs drive one inverter each, and the four
inverters flip a small cross-coupled latch through nMOS devices. EARLY is 1 when SD ended lower
than SU, which means DN was wider and FB rose first.

The select edges must fall between one cycle's pulses and the next. At 5.0 GHz and errors up
to 55 ps, the later pulse of a cycle ends at most 45 ps before REF falls plus the pulse delay
and width, and the next cycle's first pulse starts at least 45 ps after REF falls plus the
pulse delay. At ss with doubled wire that gap runs from about 20 ps to 73 ps after REF falls,
and the divider switches the selects 44 or 60 ps after REF falls (its two output edges differ
by a stage). The bench reports the least distance to either side as ``select_margin_ps``.

EARLY timing
------------

EARLY changes once a cycle, after the SAFF of the half that has just closed resolves, and it
keeps its level until the next SAFF decides. The table gives the time from REF falling to the
50 % crossing of EARLY at 5.0 GHz, over errors from 0.05 ps to 55 ps of both signs. At lock
CLKI rises with REF falling, so the samplers read EARLY a period after REF falls, and at
5.0 GHz EARLY is settled at least 30 ps before that edge in every case. A decision is read at
the same CLKI edge as before, so the latency in cycles is unchanged, but EARLY now changes
later in the cycle than it did with a single integrator.

=========================  ===========  ============  ============  ============
EARLY after REF falls (ps)  tt           ss            ff            ss, wire×2
=========================  ===========  ============  ============  ============
this design                 67 to 88     95 to 127     48 to 68      133 to 170
single integrator           (not run)    66 to 93      (not run)     95 to 129
=========================  ===========  ============  ============  ============

PFD topology
------------

The specification names each PFD block as a p-precharge stage followed by an n-precharge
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

The detector bench (``benches/detector.sp`` with ``scripts/detector_bench.py``) drives REF and
FB from 50 ohm sources with 20 ps edges through a pair of inverters. FB carries an idle copy of
the integrator and SAFF, so that both pins see the same input stages and the same load behind
them. Each cycle has its own error, applied as a phase offset of FB in the PWL, and the deck
measures every cycle itself and prints one row of numbers per cycle.

=========================  =======================================================  =====
figure                     definition                                               limit
=========================  =======================================================  =====
``dead_zone_ps``           smallest swept error E with every error of E or more     1 (ss)
                           decided right, worst of 2.5, 4.0 and 5.0 GHz; errors of
                           0.05, 0.1, 0.25, 0.5, 1 and 2 ps of both signs, each
                           also right after a 2 ps error of the other sign; 99 if
                           2 ps fails
``sign_reach_ps``          largest E with every error from the dead zone up to E    55
                           decided right at 5.0 GHz, 1 to 70 ps of both signs
``precharge_ps``           from a block's own clock falling (50 % at the pin) to    45 (ss)
                           its ``ended`` node within 10 % of VDD of ground, worst
                           of both blocks and all rates, over cycles within 2 ps
                           of lock
``saff_clock_delay_ps``    REF falling to the SAFF clock, mean at 5.0 GHz
``saff_clock_margin_ps``   SAFF clock minus the later pulse end, least over errors  15
                           up to 55 ps at 5.0 GHz
``select_margin_ps``       select edge minus the later pulse end, or the next
                           cycle's first pulse start minus the select edge,
                           whichever is less, over the same cycles
``transistors``            devices in ``phase_detector``
=========================  =======================================================  =====

The margin of 15 ps is two loaded inverter delays at ss with doubled wire. The SAFF clock
comes one inverter after its half's select falls, and the select must fall after the later
pulse's tail below 50 % has left the sense nodes.

Results
-------

Schematic (transistors), detector bench, ``signoff sim signoff/strobe.toml detector`` at each
corner with ``-j 1``, and with ``--at cwire=3.0e-16`` for doubled wire. Each run took 340 to
350 s of CPU.

=========================  =====  =====  =====  ==========
figure (ps)                tt     ss     ff     ss, wire×2
=========================  =====  =====  =====  ==========
dead zone                  0.05   0.05   0.05   0.05
sign reach                 70     70     70     70
precharge                  22.82  32.45  16.72  41.07
SAFF clock delay           36.65  51.80  26.81  65.82
SAFF clock margin          46.57  45.47  47.17  43.91
select margin              31.70  23.11  34.95  14.07
=========================  =====  =====  =====  ==========

The detector has 171 transistors (pfd 30, integrator 83, SAFFs 58). The bench printed 187 until
its count stopped adding a subcircuit's body twice when the netlist held it twice, and the 118
quoted earlier for the single-integrator detector came from the same count. Every binding row
is met, and so are the doubled-wire stretch rows for the detector. The dead zone reads the
smallest error swept at every corner, so the bench shows it is below 0.05 ps without mismatch;
the mismatch bench sets the real zone. The sign reach is the largest error swept. Run in its
bench deck at tt, 4.0 GHz and errors of ±1 ps, the detector alone draws 41.7 µW from its
supply, against 40.5 µW for the single-integrator detector (schematic, runs of the detector bench deck with
a separate supply on the detector).

Problems met and their fixes
----------------------------

Decision after the pulses at 5.0 GHz
   With a single integrator the SAFF decided on REF falling and the integrator was reset
   about five stages later. At ss the SAFF clock came only 2.5 ps after the later pulse of a
   55 ps error ended, and with doubled wire 13 ps before it, so errors from 45 to 70 ps got
   the wrong sign. Integrating, deciding and resetting do not fit in one 200 ps period at ss,
   so the integrator now alternates between two halves and the PFD pulses are narrower.

Runt pulses at zero error
   With ``seen`` driving the output stage directly, the pulses at zero error only reached
   about 0.15 V, a classic dead zone. The two inverters between ``seen`` and the output stage
   widen them to full swing.

Internal node named like a port, SAFF copying the other's decision, reset before the SAFF had
resolved, select edges outside the gap between pulses
   Each has its own note.

SAFF hysteresis
   With a NAND latch straight on a SAFF's outputs, inputs of 2 to 5 mV were decided the same
   way as the cycle before, because the NAND input capacitance depends on the held state.
   Inverters on the outputs give both sides the same load whatever the state.

Offset from pin loading
   With plain input stages on FB standing in for the integrator and SAFF on REF, the two pins
   had slightly different edges and the sense nodes differed by 4 mV at zero error (about
   0.4 ps). The bench hangs an idle integrator and SAFF on FB. In the closed loop, REF carries
   these inputs for real, so CLKI needs matching dummies.

Operating point
   ngspice found no DC operating point for the bench (the SAFF latches and the floating sense
   nodes), at ff not even through its transient fallback. The bench starts from rest (``uic``)
   with the sense nodes charged and both clocks high, and one cycle at zero error passes before
   any decision is judged.
