islet-strobe read-strobe DLL
============================

islet-strobe is the read-strobe delay-locked loop of a wide stacked-memory PHY on ASAP7 at 0.7 V. It takes
the forwarded clock CLK/CLKB at 2.5 to 5.0 GHz and drives STROBE, a copy of CLK delayed by a quarter
period, into the read-data samplers. A master line of two identical half-lines is locked to half a period
against CLKB, and a slave half-line with the master's code gives the quarter period. Nothing is trimmed:
the loop searches and tracks its own code after reset.

The detector sets the design apart. It is a precharge phase-frequency detector of two identical blocks with
no reset feedback. Once every eight reference cycles, in a window decoded from the divider, one pulse
integrator takes the UP and DN pulses of two cycles, with the PFD's inputs and its sense nodes swapped in the
second so that the PFD's own offsets cancel, and one sense-amplifier flip-flop (SAFF) decides. Its dead zone
lies below the smallest error swept (0.05 ps) at every corner without mismatch, and it gives the right sign
up to 70 ps of error at 5.0 GHz. A vote rank hands the decision to the controller once a DIVCLK period, at a
phase at least 114 ps from the controller's capture edge.

This is a pre-layout design on the kit's predictive FinFET models. The analog core is hand-written SPICE
and has not been drawn. The controller has been placed and routed by the stock OpenROAD flow.

Block diagram
-------------

::

   CLK  -[50R]-> receiver -CLKI-+-> half_line A -MID-> half_line B -FB-> phase_detector ---------+
                                |                 |                 |    (PFD, swap, one         |
                                |                 +-> vote_samplers <+     integrator, one SAFF) EARLY_RAW
                                |                    (rank on CLKI)             ^ REF  ^ WINDOW   |
                                +-> half_line S -SQ-> out_buffer -> STROBE      |      |          |
   CLKB -[50R]-> receiver -CLKBI------------------------------------------------+-> tspc_div8 -> DIVCLK,
                                                                                   WINDOW, VOTE_EN
                   code_retimer <- CODE, UPDATE, GATE <- controller <- EARLY, HARM, LATE

Each half-line is a fold-back coarse chain of 16 elements, alternately NAND and NOR so that a code change
moves no node of a quiet line, followed by a binary-weighted fine stage of six switched loads (64 codes),
each a metal capacitor beside an n MOS capacitor. The
retimers latch a new code just after the line's own edge, so a code changes only while its line is quiet.
The controller runs on DIVCLK (CLK/8, at most 625 MHz).

Operating conditions
--------------------

============================  ==============================================================
Parameter                     Value
============================  ==============================================================
Supply VDD                    0.70 V ±5% (0.665 to 0.735 V)
Junction temperature          -40 to 125 °C
Clock CLK/CLKB                2.5 to 5.0 GHz, differential, 50 Ω source, 20 ps edges
STROBE load                   pi of 100 Ω and 20 fF into the clock pins of eight DFFHQNx1 flops
Passives                      ideal, ±15% over corners
Wire                          0.15 fF on every local net
Corners                       tt (0.70 V, 25 °C), ss (0.665 V, 125 °C), ff (0.735 V, -40 °C)
============================  ==============================================================

ASAP7 is slowest hot and fastest cold at this supply, so the slow corner is hot and the fast corner cold.

Ports
-----

The ports are those of the analog core (``dll_core``) and the controller (``strobe_ctrl``) together; the
core's code bus, UPDATE, GATE, EARLY, HARM and LATE join the two inside the IP.

=======================  =========  ============================================================
Port                     Direction  Description
=======================  =========  ============================================================
CLK, CLKB                input      forwarded clock
RST_N                    input      asynchronous reset, active low, released through two flops on DIVCLK
REG_WE                   input      register write enable, sampled on DIVCLK rising
REG_ADDR[3:0]            input      register address
REG_WDATA[7:0]           input      register write data
REG_RDATA[7:0]           output     data of the register at REG_ADDR
DIVCLK                   output     CLK/8, for the register port
STROBE                   output     quarter-phase clock into its load
LOCK                     output     lock flag
VDD, VSS                 supply     0.70 V
=======================  =========  ============================================================

Registers
---------

=======  ========  ======================================================================  =====
Address  Register  Bits                                                                    Reset
=======  ========  ======================================================================  =====
0        CTRL      0 enable, 1 restart (reads 0), 2 freeze, 3 override                     0x01
1        STATUS    0 lock, 1 fail, 4:2 state, 5 HARM seen while frozen (write 1 clears)    0x00
2        COARSE    3:0 applied coarse code; a write holds the coarse part of an override   0x00
3        FINE      5:0 applied fine code; a write with CTRL.override loads the code        0x00
4        REENTRY   5:0 fine code after a coarse step up; a step down re-enters at 63 less  28
5        LOCKCFG   3:0 reversals for lock within 16 votes, 7:4 loss count in 8 votes       0x84
=======  ========  ======================================================================  =====

Unmapped addresses read 0. STATUS reads the state as START 0, COARSE 1, FINE 2, TRACK 3, LOCKED 4 and
FAIL 5.

Operation
---------

After reset the controller gates the lines (GATE low) and sets the minimum code for eight DIVCLK cycles.
It then searches the four coarse bits and the six fine bits, MSB first. A trial counts as too late when
EARLY is 0, HARM is 1 or LATE is 1. HARM reads MID on CLKI rising and catches a master delay between one
and two periods, and LATE catches FB more than about 20 ps late at tt (32 ps at ss), so the PFD is only asked
near lock. During the search every code change drains the lines first, and the vote after they refill is
dropped, so a trial takes four DIVCLK cycles.

After the search the loop tracks bang-bang, one fine step a vote, and steps the coarse code with fine
re-entry at the fine ends. The code changes under a toggle of UPDATE that the retimers follow at a MID edge.
LOCK rises after four vote reversals within 16 votes (LOCKCFG), so in lock the code dithers between two
neighbours.

LOCK falls, and the search starts again, after a run of one-sign votes as long as the loss count (64 votes
by default) or on a LATE or HARM reading. In TRACK the same readings, or a 49th one-sign vote in a row,
restart the search too. A coarse step is at most 48 fine LSBs, so a longer walk means the loop is far from
lock, where the half-lines are too long for their taps to move between edges.

Special cases
~~~~~~~~~~~~~

* **Freeze.** With CTRL.freeze set the code, the state and the lock and loss counts hold, and HARM only sets
  STATUS bit 5.
* **Override.** With CTRL.override set, a write to FINE loads COARSE and FINE and enters TRACK. The loop
  benches preset their codes this way (CTRL = 0x09, then COARSE, then FINE).
* **Out of range.** A vote that points past either end of the code range in TRACK restarts the search once.
  The second one ends in FAIL (STATUS.fail high, LOCK low) until reset or CTRL.restart.

Results
-------

Every figure names its run and says whether it comes from the schematic (the circuits simulated in
ngspice on the kit's models, with wire loads and ideal passives through the corner's spread), from the
model (the SystemVerilog real-number model, fitted at each corner by transistor runs at that corner), or
from the routed layout (the controller only). "CI" is the whole ``.ci/run`` on a clean clone at the
revision named.

Binding rows
~~~~~~~~~~~~

Rows of the specification and the project's own rows, from the whole ``.ci/run`` on a clean clone of
revision 9260b4e (2026-12-24). Delays in ps.

===============================================  =====================  =======  ======  ======  =================================
row                                              limit                  tt       ss      ff      run
===============================================  =====================  =======  ======  ======  =================================
half-line delay, lowest code                     at most 45 ps          29.6     41.1    22.2    line bench, schematic
half-line delay, highest code                    at least 110 ps        165.6    228.3   125.3   line bench, schematic
coarse step, largest                             under 18.75 ps at ss            12.3            line bench, schematic
fine full scale over a coarse step               1.3 to 1.5             1.43     1.47    1.36    line bench, schematic
MID edge to the taps settled, 5.0 GHz            at most 50 ps at ss             40.4            line bench, schematic
extra MID edges after a code load                0                      0        0       0       line bench, schematic
code moved at LATE's threshold: edges; runts     0; 0 at ss                      0; 0            line bench, schematic (2)
line delay, 0.75 ps against 0.5 ps time step     at most 0.3 ps         0.17     0.11    0.22    line bench, schematic
retimer settle after a load (QA)                 at most 50 ps          30.4     41.0    23.4    retimer bench, schematic
retimer glitches; transparent while gated        0; 1                   0; 1     0; 1    0; 1    retimer bench, schematic
LATE, HARM and divider checks                    1 each                 1        1       1       clocking bench, schematic
vote change to capturing DIVCLK edge (least)     at least 100 ps        111.1    116.3   109.2   clocking bench, schematic (4)
capturing DIVCLK edge to next vote change        at least 100 ps        1472.6   1456.7  1478.1  clocking bench, schematic (4)
vote freshness                                   at least 20 ps         137.9    32.8    149.2   clocking bench, schematic (4)
detector dead zone                               at most 1 ps at ss              0.05            detector bench, schematic
detector sign reach at 5.0 GHz                   at least 55 ps         70       70      70      detector bench, schematic
PFD precharge time                               at most 45 ps at ss             37.8            detector bench, schematic
SAFF clock after the later pulse end             at least 15 ps         27.9     22.4    32.7    detector bench, schematic
quarter error from mismatch, 3 sigma, 8 seeds    at most 6 ps           3.31     3.31    3.47    mismatch bench, schematic (3)
ripple jitter, slave and buffer, 4.0 GHz         at most 3 ps pp at ss           2.43            ripple bench, schematic
lock from reset at 2.5 GHz, worst of 32 (µs)     at most 1.5 µs         0.189    0.189   0.189   model bench, model
rates locked on the fundamental within 4 ps      6 of 6                 6        6       6       model bench, model
quiet-line failures, 100 presets and changes     0                      3        164     3       model bench, model; missed (5)
those 100 runs not locked within 4 ps            0                      0        0       0       model bench, model
quarter error with LOCK high, 5% rate step       within ±4 ps           3.86     4.40    3.68    model bench, model; missed (5)
closed loop locks after a 4 ps CLKB step         1                      1        1       1       loop bench, schematic (1)
static quarter-phase error at 4.0 GHz            within ±4 ps           -1.27    -2.18   -0.80   loop bench, schematic (1)
analog power at 4.0 GHz (mW)                     at most 2 mW at tt     0.400                    loop bench, schematic
model against transistors, settling (%)          within ±20%            9.3                      loop bench, model and schematic (6)
cycles in which lines A and S differ             0                      0        0       0       loop bench, schematic
logic bench failures; failure flagged; unknowns  0; 1; 0                0; 1; 0                  logic bench, RTL and model
===============================================  =====================  =======  ======  ======  =================================

(1) The whole transistor loop at tt gives the lock. At ss and ff the specification's two-run fallback: the
model settles from the step, and transistor runs hold the model's final code pair and check that EARLY
brackets the lock point. At every corner the quarter error is the transistor slave's at the bracketing
pair, with the code held at a 0.75 ps maximum step (at tt after the whole loop, from its final pair).

(2) At ss and 5.0 GHz, a code moved through the retimer with the master at LATE's threshold, counted on
MID, FB and SQ (finding R30 of the design review).

(3) The eight CI seeds. ``make mismatch`` (forty seeds at 7c5513b) gave 2.87, 3.54 and 2.80 ps at tt, ss
and ff. The fine loads' capacitors have been 3% smaller since, and the forty-seed run has not been repeated.

(4) Least over 2.5, 4.0 and 5.0 GHz, at the controller's flops with the routed controller's clock latency.
Freshness is the lesser of UPDATE to MID and EARLY settled to the rank's CLKI edge.

(5) Missed after three recorded attempts each, and listed in ``signoff/pending`` with the cause (design
notes on the model scenarios and on the quarter error at the first vote after a rate step).

(6) CI judges this row at tt alone. ``make loop-corners`` at revision 973d45c (2026-12-24, model and
schematic) misses it at ss: after the 4 ps step the model settles in 19.97 ns on 89/90 and the whole
transistor loop in 14.94 ns on 91/92, +34% against the specification's 20%. The cause is the detector's
edge offset, which the model's fit reads two codes low (``detector_edge_offset`` in ``signoff/pending``).
At ff the same run gives +7.27% (met).


Stretch rows
~~~~~~~~~~~~

Random jitter added by the slave path (specification: at most 0.3 ps rms), from the noise bench in the same
CI run. It is an estimate from device noise and kick sensitivities, not a noise simulation (design note on
the noise budget):

==============================  ======  ======  ======  ==========================
figure                          tt      ss      ff      run
==============================  ======  ======  ======  ==========================
slave path random jitter (ps)   0.191   0.320   0.130   noise bench, schematic
==============================  ======  ======  ======  ==========================

At ss the estimate misses 0.3 ps. The slave's and the buffer's input stages give the most, and no change
for it has been tried; the item is listed in ``signoff/pending``.

Doubled wire and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

With every wire load doubled (the specification's stretch row), ``make wire2`` and ``make loop-wire2`` on
2026-12-22 with the circuits of revision 19816a0, schematic. The fine loads' capacitors have been 3% smaller
since a78ba18, and these runs have not been repeated. Binding rows, worst corner:

=====================================  ===================  ===================================  ====
row                                    limit                doubled wire                         met
=====================================  ===================  ===================================  ====
half-line delay, lowest code           at most 45 ps        51.0 ps at ss (35.8 tt, 26.0 ff)     no
half-line delay, highest code          at least 110 ps      144.5 ps at ff                       yes
coarse step at ss                      at most 18.75 ps     14.90 ps                             yes
fine full scale                        1.3 to 1.5           1.04 ss, 1.07 tt, 1.07 ff            no
MID edge to the taps settled at ss     at most 50 ps        45.2 ps                              yes
detector dead zone, reach, precharge   1, 55, 45 ps         0.05, 70, 41.07 ps at ss             yes
ripple jitter at ss                    at most 3 ps         3.03 ps                              no
closed loop at tt and ff               locked, ±4 ps        locked, -0.35 and -0.23 ps           yes
closed loop at ss                      locked               no figure: "timestep too small"      no
=====================================  ===================  ===================================  ====

Mismatch, ``make mismatch`` (forty seeds, 20 mV a device, 2.5 GHz, schematic) at revision c9d554d on
2026-12-23: the quarter error's 3 sigma is 2.91, 3.68 and 2.80 ps at tt, ss and ff against the
specification's 6 ps, and the error at STROBE, with the output buffer's spread, 3.30, 5.00 and 3.06 ps.
Every term is within the architecture's budget. The terms are listed in the design note on the mismatch
bench.

Controller layout
~~~~~~~~~~~~~~~~~

The controller (``rtl/strobe_ctrl.sv``) through the stock OpenROAD flow (ORFS) on the kit's 7.5-track
library, from the flow bench of the same CI run: synthesis by Yosys, floorplan at 40% utilisation, placement,
clock tree, global and detailed routing, timed at the library's slow (WC) and fast (BC) corners with a 5%
derate early and late and 20 ps of clock uncertainty, DIVCLK at 1.6 ns (625 MHz, CLK/8 at 5.0 GHz). Routed
layout, controller only.

=====================================  ==================  ==========
figure                                 limit               result
=====================================  ==================  ==========
route violations                       0                   0
DIVCLK period (ps)                     at most 1600        1600
derate (%)                             at least 5          5
setup slack, slow (ps)                 at least 0          21.70
hold slack, slow (ps)                  at least 0          44.39
setup slack, fast (ps)                 at least 0          38.00
hold slack, fast (ps)                  at least 0          8.95
=====================================  ==================  ==========

ORFS stops before ``make lvs``, which fails as installed. The layout is not extracted back into the
transistor benches: the controller meets the analog core only through the model and the d_cosim loop.

Area
----

=====================================  ==========  =====================================================
part                                   area (µm²)  method
=====================================  ==========  =====================================================
controller, die                        377.8       flow bench, routed layout
controller, standard cells             122.5       flow bench, routed layout (959 logic cells; fill, taps and ties left out)
analog core, estimate                  88.21       area bench at ss (1ae46ba), from the schematic's devices
=====================================  ==========  =====================================================

Nothing analog is drawn. The area bench (``scripts/core_area.py``) flattens ``dll_core`` and places each
device on the kit's grid as the kit's own cells are drawn: 3-fin fingers at the 0.054 µm gate pitch in
0.270 µm rows, n and p devices sharing columns, one pitch of diffusion break a device. The six DFFHQNx1
samplers take their LEF size, ideal capacitors become n MOS capacitors of the same value at ss (where a fin
gives the least), and wire capacitors take no area. The device area, 44.10 µm² at ss (revision 1ae46ba), is doubled for wiring,
taps, guard rings and the supply grid; that factor is an assumption that no layout backs. The half-lines
are 54% of the device area and the detector 18% (design note on the core's area). The core has 2,231
transistors of its own circuits and six kit flops.

Plots
-----

.. figure:: tuning_curve.png

   Half-line delay against coarse code at fine 0, tt, ss and ff (line bench, schematic, CI run of 9260b4e).

.. figure:: lock_transient.png

   Closed loop on transistors at tt and 4.0 GHz after a 4 ps step of CLKB: the code and the quarter error
   at each vote, LOCK high shaded (loop bench, schematic, CI run of 9260b4e).

.. figure:: detector_characteristic.png

   EARLY against phase error at 2.5, 4.0 and 5.0 GHz, and the SAFF clock margin at 5.0 GHz, at tt, ss and ff
   (detector bench, schematic, ``make detector-plot`` at 08938c6, whose circuits are those of 289200a).

.. figure:: jitter_by_source.png

   Random jitter of the slave path by source at tt, ss and ff (noise bench, schematic, CI run of 9260b4e,
   drawn as ``make noise-plot`` draws it). An estimate from device noise and sensitivity, not a noise simulation.

Open items
----------

The items not yet met are listed in ``signoff/pending``, which CI prints. The chief ones are the model's
quiet-line count and its quarter error after a 5% rate step at ss, each missed after three recorded
attempts, the model's settling agreement with the transistors at ss (+34% against 20%,
``make loop-corners`` at 973d45c, footnote 6), the doubled-wire stretch row, the fine full scale at the
crossings and the slave's random jitter at ss (a stretch row).
