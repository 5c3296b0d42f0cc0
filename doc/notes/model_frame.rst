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

The model keeps one simplification. Its detector offset is read with FB on a stand-in for the
core's slow FB edge and REF on the bench's own driver, which matches the core at tt and ff but not
at ss (design note on where the model balances against the transistor core). Since that run the
fit has also taken the taps' settling time, the blind time from lags up to 95 ps at 5.0 GHz in
place of the precharge time, and the decide delay at the smallest errors at 5.0 GHz (design notes
on the quiet-line check over the taps' settling, on the model's blind rule and on the model's
decide delay).
