Sampler clock net shorted to its port
=====================================

The vote samplers take CLKI on their port ``CK``, pass it through the entry
stage and buffer it to the flop clock pins. In the first cut the buffered clock
net inside the subcircuit was called ``ck``.

What was seen
-------------

The clocking testbench at tt (schematic, 4.0 GHz) printed a receiver delay of
39 ps, a CLKI duty cycle of 36% and a skew of -44 ps between CLKI and CLKBI.
The CLKI rising edge stalled near 0.3 V for about 50 ps, and removing the
samplers from CLKI brought the edge back to 12 ps.

Cause
-----

ngspice folds node names to lower case, so ``ck`` and the port ``CK`` were one
net. The flop clock inverter drove CLKI against the receiver, and the three
flop clock pins hung on CLKI directly.

Fix
---

The internal clock nets were renamed ``clock_n``, ``clock`` and
``clock_late``. Every internal net name is now kept clear of the port names in
any case. With the fix the clocking testbench at tt gives a 10.4 ps receiver
delay, a 50.07% duty cycle and a skew of 0.002 ps. The clocking testbench
covers this through ``receiver_duty_pct`` and ``receiver_skew_ps``.
