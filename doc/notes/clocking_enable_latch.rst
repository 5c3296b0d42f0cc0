Rank enable lost at ss
======================

The rank's clock is CLKI gated by VOTE_EN. The first cut held VOTE_EN in a latch that was transparent
while CLKI was low, a clocked inverter with a clocked keeper, and gated CLKI with the latch's node in
a NOR.

What was seen
-------------

In the clocking bench at 5.0 GHz and ss (schematic), the rank clock never rose after the start. VOTE_EN
rose 74.8 ps after CLKBI at e7, which is 35.8 ps before the latch closed on CLKI rising, and the votes
stayed at their power-up levels.

Cause
-----

The single-fin clocked inverter had to pull the latch node through the keeper's inverter, the keeper's
clocked inverter and the NOR input, and the keeper's inverter had not flipped when the latch closed.
The keeper then restored the old level. The latch's two stages left too little of the 35.8 ps.

Fix
---

VOTE_EN moves a divider delay after CLKBI rises, while CLKI is low, on both of its edges, so a plain
gate passes exactly one CLKI high phase a frame and needs no latch. VOTE_EN now drives a 2+2 fin
inverter into the NOR, one stage where the latch had two. At 5.0 GHz and ss the gate's input settles
23.5 ps before CLKI rises, and it moves at least 30.1 ps (ff) after CLKI has fallen, which is the side
a plain gate adds (clocking bench, schematic, revision 1e5a74d, ``vote_enable_setup_ps`` and
``vote_enable_hold_ps``).
