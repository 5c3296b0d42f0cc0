Core area estimate
==================

Nothing analog is drawn on ASAP7, so the datasheet gives the analog core's area as an estimate
from the schematic. ``scripts/core_area.py`` flattens ``dll_core`` from the ``circuits/*.sp``
files and places every device on the grid of the kit's 7.5-track cells (site ``asap7sc7p5t``,
0.054 µm gate pitch, 0.270 µm rows). It runs as a command bench, so it gets the corner's
model header from signoff.

Method
------

The kit's cell netlists draw every transistor as 3-fin fingers, one finger a gate pitch, with
the nMOS and pMOS of a column in one row (``INVx4_ASAP7_75t_R`` has four 3-fin fingers of each
and is 0.324 µm wide). The script places the core the same way:

- A device of n fins takes ceil(n/3) fingers, plus one gate pitch of diffusion break.
- nMOS and pMOS share the columns of a row, so a block takes as many columns as its wider side.
- A kit cell (the samplers' ``DFFHQNx1_ASAP7_75t_R`` flops) takes its LEF size, 1.08 × 0.27 µm.
- An ideal capacitor becomes an nMOS capacitor with the gate on the node and source, drain and
  body on ground. Its fins are its nominal value over the gate capacitance of a fin, rounded
  up, and the pMOS half of its columns stays empty.
- Wire capacitors (``Cw_*``) take no area of their own.
- The device area is doubled for wiring, well taps, guard rings and the supply grid.

The factor of 2 is an assumption, usual for hand-placed analog, and no layout backs it. The
gate capacitance comes from ``benches/gate_cap.sp``, a 3-fin ``nmos_lvt`` and ``nmos_rvt``
with the gate at VDD, measured by an AC run at 1 GHz. The script takes the lesser of the two.
A MOS capacitor must reach its value at the corner where a fin gives the least, which is ss
(0.665 V, 125 °C), so the datasheet quotes the ss run.

Results
-------

Schematic, ``scripts/core_area.py`` under ``signoff sim`` at ss on revision 1ae46ba, whose
divider takes DIVCLK's next state from a latch. The device rows do not depend on the corner. The
tt and ff columns of the second table were run on the former divider, two devices more.

=================  =======  =====  =======  =========  ==========
block              devices  fins   fingers  kit cells  area (µm²)
=================  =======  =====  =======  =========  ==========
receivers          26       62     34       0          0.52
retimers           265      746    373      0          4.72
half-lines         1392     3600   1884     0          23.93
output buffer      10       184    64       0          0.54
detector           428      887    486      0          7.84
samplers           26       52     28       6          2.16
divider            80       103    80       0          1.22
load dummies       4        10     4        0          0.06
capacitors (ss)    20       558    193      0          3.11
all blocks (ss)                                        44.10
core, ×2 (ss)                                          88.21
=================  =======  =====  =======  =========  ==========

==================================  =======  =======  =======
corner                              tt       ss       ff
==================================  =======  =======  =======
gate capacitance a fin (fF)         0.0656   0.0538   0.0832
capacitors (µm²)                    2.65     3.11     2.14
core, ×2 (µm²)                      87.36    88.21    86.34
==================================  =======  =======  =======

The half-lines are 54 % of the device area, 464 transistors each. The detector is 18 %, with
its two pin input stages, the swap and the FB copies of the window's flops. The capacitors
are 7 %.

The core has 2,231 transistors of its own circuits, the device column without the capacitor
row, and the samplers' six DFFHQNx1 flops of 24 transistors each in the kit's netlist, so
2,375 in all. The area bench prints the first two figures as ``transistors`` and
``kit_cells`` (ss, revision 870054b, whose circuits are those of 1ae46ba).

Caveats
-------

The fine bank's metal part would in practice be a metal finger capacitor over the devices and
take no area of its own (1.27 µm² of the capacitor row at ss). It cannot be built as a MOS
capacitor anyway, because its weights rely on the metal part following ``cap_scale``. Stacked
devices share diffusion in a real layout, so the break per device overstates the columns a
little. Pairing nMOS and pMOS over a whole block understates them where a block's two sides
cannot be matched column by column.
