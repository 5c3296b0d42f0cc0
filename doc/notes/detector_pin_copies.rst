Pins loaded alike only in name
==============================

What was seen
-------------

With the input swap in place, UP and DN at zero error still differed in width, by the same
sign in every cycle: REF's pulse was 0.21 ps wider than FB's at tt with a standard input stage
on FB as the copy of the window's clock entry on REF, FB's pulse 0.07 ps wider at ss with
doubled wire once the copy had MOS capacitors in place of the window's flops, and FB's pulse
0.9 ps wider at ff after the swap gates on REF were made larger than their copies on FB.

Cause
-----

Each gate hung on a pin kicks back into it through its gate-drain capacitance, by an amount set
by its size and by how fast its output moves. A copy that matches the input capacitance but not
the output (an unloaded stage, a MOS capacitor in place of a flop, a gate a size smaller) gives
the two pins different edge shapes. That difference lies ahead of the swap, so the swap cannot
cancel it, and it reads as an offset of the detector.

Fix
---

Every gate that REF alone drives has an exact copy on FB, of the same size and with the same
load: the window's clock inverter drives a copy of all the window's flops on the same inputs,
and each swap-timing gate on REF has a copy on FB with a copy of its load. Gates that see both
pins (the both-low NOR) have two pull-up stacks in opposite order. At zero error UP and DN now
agree within 0.03 ps in every cycle at ss with doubled wire, and the two cycles of a frame
cancel to 0.004 ps. Note that a gate added on either pin needs its copy on the other.

The benches' stand-in
---------------------

The same rule held for the divider and clocking benches, which load CLKBI (and FB in the clocking
bench's function run) with the detector's pins where no decision is read. They used a stand-in,
``benches/detector_pin.sp``, that copied ``line_input`` and the clock buffers of
``detector_input``, because a deck's netlist carries only the cells that the deck names, and each
change to either circuit had to be made in the copy too. The decks now name ``detector_input``
itself, with the wire on its two clock outputs as in ``phase_detector``, and the stand-in is gone.
signoff writes each named cell with the subcircuits it uses, so in the clocking bench, which also
names ``phase_detector``, ``detector_input`` and ``line_input`` are written twice from the same
files, and ngspice keeps the first and warns of the second.
