Internal node named like a port
===============================

What was seen
-------------

A first version of the PFD with true-polarity clocks gave runt pulses, an asymmetric UP and
DN at zero error and 70 ps edges on the bench's REF node at ss with doubled wire, where the
bench driver alone gives about 20 ps.

Cause
-----

The inverter that made the true clock inside ``pfd`` drove a node called ``ref``, and the
subcircuit's port is ``REF``. SPICE names are not case sensitive, so the inverter drove its
own input pin and fought the bench driver on every edge.

Fix
---

The internal nodes were renamed (``ref_true``, ``fb_true``). Note that no local node may share
a port's name in any spelling. A quick check is to list every node of a subcircuit in lower
case and look for repeats against its port list.

It happened again in the detector's window logic, where the reset-release flop drove a local
node ``open`` and the subcircuit's port is ``OPEN``. The sense nodes stayed in reset, and every
decision came from the SAFF's own offset.
