DIVCLK takes a glitch of the ripple at e4
=========================================

What was seen
-------------

At ff the loop bench's held-code runs (7c5513b, schematic, 4.0 GHz) either stopped with
"timestep too small" about 21 ps after e4 (codes 395 and 397 with trap integration, 395 with
Gear as well) or showed an extra DIVCLK rise there. In the run of code 392 DIVCLK rose at 658 ps
(e0), at 1666 ps and at 2658 ps, so that frame held four CLKB cycles, its vote was not read, and
the held pair could not bracket the lock point. Row ``lock_corners`` was missed at ff. The same
runs at ss and tt show no extra edge.

Cause
-----

DIVCLK comes from a TSPC flop clocked by the divider's own clock stage, and its data is the
next state's q3 decoded from the present state: ``divclk_next = VOTE_EN or (q3 and not WINDOW)``.
At e4 the counter leaves (0,0,1) through (1,0,1) and (1,1,1) to (1,1,0), because the toggles
ripple. WINDOW falls one q1 delay after the edge while q3 is still high, so ``divclk_next``
rises for the two toggle delays until q3 falls. The transition at e0 has the mirror hazard
(VOTE_EN falls before q3 rises). In the ff held runs the flop took the pulse at e4.

Fix
---

The flop now takes its D from a set-reset latch of two NOR2 gates, set by VOTE_EN in (0,0,0) and
reset by WINDOW in (0,0,1). Both decodes are entered when q1 falls and left when q1 rises ahead of
the ripple, so neither pulses, and the latch holds between them. Its output is high in (0,0,0),
(1,1,1), (0,1,1) and (1,0,1) and low in the other four states, which is q3 after the next edge,
and it moves only when a decode rises, after e3 and e7. The q3 decode and its inverters (10
transistors) are gone and the latch has 8.

The latch has no reset, because every frame passes both states. At power-up it can start at
either level, so DIVCLK may hold one level for up to a frame before it divides. The divider
bench's run from power-up at 2.5 GHz therefore measures its periods from 4.2 ns, one frame after
the first nanosecond, and the 5.0 GHz runs set the latch and the toggles' static outputs with
each start state.

The divider bench now follows the flop's D (``divclk_next``) at both rates:

==========================  ==================================================================
figure                      definition
==========================  ==================================================================
``div_*_next_changes``      crossings of VDD/2 in one frame, the count furthest from 2 over
                            the frames and start states; ``div_next_changes`` is the one of
                            both rates furthest from 2, and row ``divider_flop_glitch_free``
                            requires exactly 2
``div_*_next_hold_ps``      least time from the flop's CK rise to D leaving a rail by 10 % of
                            VDD, which also sees a pulse too small to cross VDD/2
``div_*_next_setup_ps``     least time from D settled within 10 % of VDD to the next CK rise
==========================  ==================================================================

Results
-------

Divider bench, schematic, ``signoff sim signoff/strobe.toml divider`` at each corner on revision
80bcd8f. The old cell is a57d971's ``tspc_div8`` in a copy of the same bench (without the latch's
initial conditions), run at ff only. CPU is the user time of the whole ``signoff sim`` run.

=============================  ==========  =======  =======  =======
figure                         old, ff     tt       ss       ff
=============================  ==========  =======  =======  =======
D crossings a frame, 5.0 GHz   6           2        2        2
D crossings a frame, 2.5 GHz   6           2        2        2
hold, 5.0 GHz (ps)             36.40       45.54    67.02    31.87
hold, 2.5 GHz (ps)             36.46       45.70    67.48    32.02
setup, 5.0 GHz (ps)            128.91      121.53   81.47    145.45
setup, 2.5 GHz (ps)            328.84      321.36   281.79   345.35
``div_fast_ok``                1           1        1        1
``div_slow_ok``                1           1        1        1
CPU (s)                        42          42       42       42
=============================  ==========  =======  =======  =======

The old cell's pulses at e0 and e4 both cross VDD/2, so the row reads 6 and is missed at ff. With
the latch D changes twice a frame at every corner, and its nearest approach to a CK rise is its
rise at e7, 31.9 ps after CK at ff.

The divider bench does not reproduce the extra DIVCLK edge itself. With the old cell at ff DIVCLK
still divided right there, because the pulse starts 36.4 ps after the flop's CK rises. A run of
the flop alone (not kept, CK through a 3-fin inverter and D through a single-fin one) took a D
rise 5.1 ps after CK correctly at ff and lost it at 3.1 ps, and at ss it needed a falling D about
20 ps ahead of CK (lost at 12.2 ps, half swing at 17.2 ps, right at 22.2 ps). So the divider
bench does not show how the held runs came to take the pulse, and we have not found it.

The loop bench at ff (fallback, schematic, ``signoff sim`` on revision 2ee4354) was run once on
the latch. Every held run, codes 390 to 397, has DIVCLK rising at 660 ps and 2660 ps and falling
at 1666 ps, a frame of eight CLKB cycles (``transistor_divclk_cycles`` 8). Trap integration still
stops with "timestep too small" in these runs, so each was made again with Gear (390, 392, 396
and 397) or with Gear at reltol 1e-4 (the others). A copy of the trap run of code 396 stopped at 1.668 ns
with DIVCLK rung to 13 V as it fell at e4, while ``divclk_next`` stayed at 0 V, so those stops
come from DIVCLK's falling edge and not from the latch. ``lock_corners`` is still missed at ff,
for another reason. The held pair moved six fine steps from the model's 396/397 to 390/391 and
both codes still called for less delay, with the master 0.19 ps over T/2. That is the detector's
zero lying away from equal crossings at its pins (design note on the frame with FB ahead decided
late at ss), which the model does not have. The bench took 1,944 CPU s, 1,666 of them in the
eight held runs.

The model now reads the detector's zero crossing with FB on a stand-in for the core's edge (design
note on the balance moved by FB's slow edge). On that model the ff fallback starts at 393/394 and
brackets the lock point on 389/390 in four moves, and ``lock_corners`` is met at ff in the
clean-clone CI run of ca3ab4f.

The trap stops at DIVCLK's fall came from the loop deck itself, which left DIVCLK and the votes
without the controller's input pins that every block bench gives them, and the Gear reruns read
the master 1.7 ps longer than trap at the same code, so that bracket on 389/390 mixed two methods.
With the pins loaded every held run finishes under trap, and the ff bracket is the model's pair,
393/394 (design note on the unloaded controller pins).
