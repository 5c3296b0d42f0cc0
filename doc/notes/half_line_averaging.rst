Half-line devices averaged against mismatch
===========================================

Every device in the kit gets a 20 mV threshold offset at one sigma whatever its size, so a
wide device averages nothing. Only repeated instances do. We therefore build the devices that
carry the rising line edge at the 2.5 GHz lock code as one-fin instances in parallel, on the
same nodes and with the same total fins. In the kit's models this adds no capacitance and no
delay (the line bench gives the same figures to 0.001 ps), and each instance draws
its own offset. A device of n fins split this way has 1/√n of the delay spread it had.

The rising edge runs through the input stage's IN n device, the forward inverter of every
element below the turn, the turn gate's single signal device, the return stacks down to
element 0, the element-0 n stack into ``back0`` and the output p device. Its polarity is fixed
by position, so the same device of an element is always the one that counts: the p forward
device and the n return stack in NAND elements, the n forward device and the p return stack
in NOR elements, and in the turn element the two-fin signal device and the turn input of the
return stack. These are split, together with the series devices whose gate is static (GATE
in the input stage, the turn input of element 0's stack, the n device of the output stage).
The falling edge keeps single devices, because no row times it under mismatch.

==================================  ================================  =======================
block                               split into one-fin instances      instances added
==================================  ================================  =======================
``line_input`` (copy of std_stage)  IN n 3, GATE n 3                  4
``line_element_first``              p forward 4, n return stack 5+5   11
``line_element_nand`` (2, 4, 6, 8)  p forward 4, p turn 2, n stack    10 each
                                    4+4
``line_element_nor`` (1, 3, 5, 7)   n forward 3, n turn 2, p stack    11 each
                                    5+5
output stage                        p 5, n 3                          6
==================================  ================================  =======================

Elements 9 to 15 (``line_element_nand_upper``, ``line_element_nor_upper``) keep one device
each. At 2.5 GHz the lock code is coarse 5 at ss, 8 at tt and 12 at ff, so those elements
carry the lock edge only at ff, where every device spreads least. A half-line now has 464
transistors (359 before), and the core had 1,941 (1,612 before) with the receivers below.
Later blocks, above all the windowed detector, brought the core to 2,231 (design note on the
core's area).

The half-line's input stage is ``line_input``, a copy of ``std_stage`` with the same device
types, fins and node names, so CLKI and MID still see the load of a standard input stage, and
the noise bench still finds ``x_input.mid``. Any change to ``std_stage`` must be made to the
copy too. The receiver got the same treatment for its rising edge (n input 4 and p output 5
instances), which halves the CLK to CLKB skew.

Method
------

We took each device's share from its delay sensitivity. A private deck held line A behind the
receiver with the loads of ``benches/mismatch_line.sp`` at the corner's lock code, and shifted
``delvtrand`` of one device at a time by 20 mV (``alter`` between transients). The sum of the
squared shifts over all 359 devices gives 1.77 ps at ss, 1.47 ps at tt and 1.09 ps at ff. The
forty-seed sweep reads 19% (ss) and 15% (tt) more than that linear sum, partly because the
delay is convex in the offset (a -20 mV shift moved the top devices 7 to 11% more than
+20 mV). The shares of the spread (squared) before the split:

==================================  ======  ======  ======
device group                        ss      tt      ff
==================================  ======  ======  ======
input stage IN n device (3 fins)    22%     15%     13%
element-0 return n stack            14%     14%     10%
output p device                     11%     15%     12%
forward inverters                   23%     25%     28%
return stacks, elements 1 and up    17%     21%     29%
turn gate and its return input      11%     8%      7%
everything else                     3%      2%      2%
==================================  ======  ======  ======

Figures
-------

Forty seeds (1001 to 1040, the line seeds of the mismatch bench) of ``benches/mismatch_line.sp``
at each corner's lock code, with ``delvtrand`` on every transistor of the deck as the
mismatch bench puts it, run by a private sweep with the committed circuits (schematic). One
sigma in ps:

=========  ==================  ==================  ==================  =============
corner     A                   B                   S                   receiver skew
=========  ==================  ==================  ==================  =============
ss, 5/8    2.44 before, 0.93   1.92 before, 1.03   1.92 before, 0.90   1.01, 0.54
tt, 8/24   2.02 before, 0.75   1.36 before, 0.81   1.64 before, 0.82   0.91, 0.50
ff, 12/18  1.39 before, 0.80   0.99 before, 0.71   1.04 before, 0.79   0.81, 0.46
=========  ==================  ==================  ==================  =============

The tt figures before are the mismatch note's forty seeds, and the ss and ff ones were run the
same way with the circuits before the split. The budget is 1.2 ps for A and B and 1.0 ps for
S. Since the three lines are one subcircuit, the pooled figure is the better estimate of
each, and it is 0.955 ps at ss, 0.793 ps at tt and 0.769 ps at ff, so at ss S has about 5% to
spare.

Trade-off
---------

Splitting stops paying at ss once elements 0 to 5 are split, because the ss lock edge uses
no element above 5 and what is left is set by devices that have no more fins to split: the
three rvt IN fins of the input stage (a quarter of the remaining spread) and the two-fin turn
device (a tenth). The estimates below scale the linear sum to the forty-seed pooled figures
before the split. For this design they read 17% (ss) and 11% (tt) above the forty seeds and 2%
below at ff.

================================  ========  =====  =========  =========  =========
design                            a line    core   ss         tt         ff
================================  ========  =====  =========  =========  =========
as built before                   359       1612   2.11 (m)   1.70 (m)   1.15 (m)
fixed stages only                 380       1675   1.62       1.33       0.97
and elements 1 to 5               433       1834   1.12       1.08       0.84
and elements 1 to 8, this design  464       1941   0.955 (m)  0.793 (m)  0.769 (m)
every element, rising edge        530       2125   1.09 (m)   0.90       0.61
================================  ========  =====  =========  =========  =========

Figures marked (m) are pooled forty-seed sigmas, the others estimates, all in ps. Fixed stages
are the input stage, element 0 and the output stage. The last row was a trial without the
static series devices and with the old receivers. Only this design's core count includes the
receivers' 14 added instances. Elements 6 to 8 are there for tt, whose lock turn is element 8,
and without them S stays above 1.0 ps at tt. Going below the ss figure needs more than
splitting. A low-threshold input stage, split the same way, halves its share (its instances
moved 0.20 ps instead of 0.28 ps each at ss) and makes the line 3.2 ps faster at ss, but the
PFD's and the output buffer's entries would have to follow so that MID, FB and SQ keep equal
loads.

Line rows
---------

The line bench after the split (``signoff sim signoff/strobe.toml line``, schematic):

========================  ======  ======  ======
figure                    ss      tt      ff
========================  ======  ======  ======
``min_delay_ps``          41.22   29.82   22.32
``max_delay_ps``          230.07  167.71  128.05
``coarse_step_ps``        12.42   9.05    7.05
``fine_fs_ratio``         1.485   1.427   1.318
``retimer_to_switch_ps``  40.47   29.94   22.72
``load_extra_edges``      0       0       0
========================  ======  ======  ======

At ss the same deck with the circuits before the split gave the same figures, apart from the
coarse step (12.4183 ps against 12.4173 ps) and the fine ratio (1.48515 against 1.48527).
``line_time_step`` reads 0.839, 1.238 and 1.470 ps, unchanged at ss, and stays open.

Run time
--------

The split adds instances but no time points. BSIM-CMG gives every instance its own internal
nodes, so the core's matrix grows from 9,849 to 10,507 equations, and the load time grows
with the instance count. CPU seconds, each pair run side by side on the same machine:

=========================================  ======  =====  ======
run                                        before  after  change
=========================================  ======  =====  ======
line bench deck at ss                      193     232    +20%
one mismatch line deck at ss (three runs)  15.6    21.0   +35%
core at tt, held code, 3 ns at 2 ps        89.5    101.1  +13%
=========================================  ======  =====  ======

The noise bench at ss took 243 s before and 304 s after (+25%) and the ripple bench at ss
195 s and 219 s (+12%), both run side by side through ``signoff sim`` with the same figures
(0.3189 ps and 2.534 ps). The forty-seed sweeps took 560 s (ss) and 614 s (ff) of CPU before
the split and 937 s (ss), 923 s (tt) and 1,059 s (ff) after, not side by side. From the
held-code core run, the whole tt loop should grow from about 1,670 s to about 1,890 s.

The area bench counts a diffusion column for every instance, so its estimate of the core at tt
grows from 68.67 µm² to 77.13 µm² (the half-lines from 19.90 µm² to 23.93 µm²).
