Where the model balances against the transistor core
====================================================

What the model does
-------------------

The model's detector compares FB's rising edge with CLKBI's and calls for more delay when FB leads
by more than ``detector_offset_ps``. CLKBI follows CLKI by T/2 plus ``receiver_skew_ps``, and FB
follows CLKI by the master delay, so the model balances with the master at

    T/2 + ``receiver_skew_ps`` - ``detector_offset_ps``

For example at tt the fit gives a skew of -0.01 ps and an offset of 1.2 ps, so the model locks
with the master 1.2 ps short of T/2. The held-code runs of the loop bench give the core's balance
the same way. At the bracketing pair EARLY calls for more delay at the lower code and for less at
the upper one, and the balance lies between the two masters (``transistor_master_error_ps`` is
their mean less T/2).

Figures
-------

Schematic, ``signoff sim signoff/strobe.toml loop`` at ss and ff on revision 56bc13a (976 and 707
CPU s). The model's balance is from that run's fit, the core's from its held runs, read at the
nodes of the core as FB's lead over CLKBI at 50 % and as the master less T/2. The tt loop was not
run again. Its column is from the design note on the balance moved by FB's slow edge (held codes
at 7c5513b) and the clean-clone CI run of 81f4a7e, in which the model and the whole loop settled on
the same pair.

==========================================  ==============  ==============  ==============
figure (ps)                                 tt              ss              ff
==========================================  ==============  ==============  ==============
``receiver_skew_ps``, fit                   -0.01           0.02            -0.02
``detector_offset_ps``, fit                 1.20            2.80            0.80
model's balance, master less T/2            -1.21           -2.78           -0.82
model's final pair after the step           223/224         89/90           393/394
core's bracketing pair                      223/224         91/92           393/394
FB's lead over CLKBI, lower / upper code    1.33 / 0.99     2.01 / 1.51     0.96 / 0.64
CLKBI less CLKI less T/2 in the held runs                   0.00            0.00
core's balance (mean of the pair)           about -1.1      -1.77           -0.80
==========================================  ==============  ==============  ==============

The model balances where the core does at tt and ff, to within a fine code of the master. At ss
it balances 1.0 ps lower, two codes below the core's pair, and the fallback brackets the core's
pair in two moves.

Note that a balance of 0.36 ps above T/2 at tt was the first whole loop's, before the detector
took its present form (loop bench note). None of these runs puts the core's balance above T/2,
and none puts it within 1 ps of T/2 at ss.

What moves the balance
----------------------

The detector bench's stand-in gives FB the core's edge at ss (11.5 ps from 20 to 80 % at the pin,
against 11.7 ps in the held runs at their 2 ps step), but REF comes through the bench's own
inverter pair, 4.3 ps against the core's 5.8 ps for CLKBI. To see how much that matters we drove
REF through the receiver with the divider and the LATE sampler on it, as CLKBI is in the core,
and repeated the fit's 4.0 GHz sweep at ss (schematic, a copy of the detector deck outside the
repository, 338 CPU s). REF then rose in 5.7 ps and the zero crossing fell from 2.8 ps to 0.8 ps,
past the core's balance on the other side.

So 1.5 ps of REF edge moves the balance by about 2 ps, and neither pair of drivers reproduces the
core at ss. A fit that balances where the core does needs both pins driven by the core's own
stages and loads: REF through the receiver with CLKBI's loads, and FB from a half-line output
stage with FB's loads. That is a change to the detector deck's core-edge option, which the fit
calls, and it has not been made. Until then the model's offset stays as fitted, and the model's
pair at ss lies below the core's by the figures above.
