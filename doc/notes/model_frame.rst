Model on the decision-path frame
================================

The real-number model (``model/*.sv``) runs the controller RTL against blocks whose delays are
fitted at each corner by the model bench. It follows the circuit's frame. The divider decodes
WINDOW and VOTE_EN one decode delay after the CLKBI edges e3 and e7, and DIVCLK one divider delay
after e0. The detector integrates the leads at e5 and e6, decides one decide delay after REF
falls at 6.5T, and holds EARLY until the next frame. The rank takes EARLY, HARM and LATE one rank
delay after CLKI rises at 7.5T, only when VOTE_EN is high. HARM is MID at CLKI rising from the
edge before, because its sampler is slower than the rank. The controller's flops are clocked
controller_delay_ps after DIVCLK, and UPDATE passes two flops on MID, so lines A and S take the
new code at the third MID edge after the toggle and line B at the following FB edge.

Fitted values
-------------

Schematic (transistors), model bench, ``signoff sim signoff/strobe.toml model`` at each corner on
revision 5f040dc merged with main at b1a2909. The controller delay is UPDATE's routed arrival
after DIVCLK at the library corner the supply picks (clocking figures at 3f1205a). The decode,
divider and rank delays are measured at 4.0 GHz from the CLKBI or CLKI edge before them, and the
decide delay is the latest EARLY after REF falls at 6.5T in the detector bench's 4.0 GHz run.

==========================  =======  =======  =======
parameter (ps)              tt       ss       ff
==========================  =======  =======  =======
decode_delay_ps             52.41    76.37    37.06
divider_delay_ps            27.88    40.68    19.61
decide_delay_ps             82.42    118.09   65.40
rank_delay_ps               17.76    24.94    12.96
late_threshold_ps           20.25    29.57    14.03
precharge_ps                23.38    32.64    17.21
controller_delay_ps         180.76   276.52   127.61
==========================  =======  =======  =======

The full sets are in ``tests/cases/model_{tt,ss,ff}.params``, which the logic bench reads.

Model results
-------------

Same runs. Every rate locked on the fundamental, and no assertion failed.

==========================  =======  =======  =======
figure                      tt       ss       ff
==========================  =======  =======  =======
lock_time_us (2.5 GHz)      0.1887   0.1887   0.1888
rates_locked                6        6        6
worst quarter error (ps)    0.087    0.131    0.047
bench CPU (s)               231      272      243
==========================  =======  =======  =======

Of the CPU, the line table takes 134 to 171 s at its 0.5 ps step, the detector run 64 to 67 s,
the clocking deck 22 to 25 s and the slave path 9 to 10 s. The model's own runs take about 2 s.

Model against the schematic
---------------------------

The model keeps two simplifications. Its detector offset is read with FB on a stand-in for the
core's slow FB edge, which matches the core at tt alone (design note on the balance moved by FB's
slow edge). The detector also keeps a blind rule: a lead whose
FB fell less than precharge_ps before REF rose counts with the wrong sign. The detector bench
decides every error up to 70 ps right at 5.0 GHz, and at ss a 70 ps lag lets FB fall only 30 ps
before REF rises, inside the fitted 32.6 ps, so the rule is pessimistic there. It stays because
the logic bench needs a wrong-sign zone next to T/2 to show what LATE is for (see the note on
the model's blind rule). The decide delay is fitted at 4.0 GHz, while EARLY settles up to 121 ps
after REF falls at ss and 5.0 GHz, which still leaves 79 ps to the rank's sample.
