Mismatch bench
==============

The mismatch bench gives every transistor of the slave path (slave half-line and output
buffer), the master half-lines A and B, the two receivers and the detector its own threshold
offset, and measures what that does to the quarter-phase error at tt and 2.5 GHz. It is a
command bench (``scripts/mismatch_bench.py``) with two decks, ``benches/mismatch_line.sp``
and ``benches/mismatch_detector.sp``.

Method
------

BSIM-CMG takes a threshold offset as the instance parameter ``delvtrand``. The script copies
the netlist that signoff gives and appends ``delvtrand={agauss(0,delvt_sigma,1)}`` to every
transistor line, with ``delvt_sigma`` = 20 mV, one sigma whatever the device's size. ngspice
draws the value once for every expanded device, so two devices of one subcircuit get
different offsets. The nominal runs use the same copy with ``delvt_sigma`` = 0.

Each deck sets its own seed with ``.option seed``, placed ahead of the corner header. ngspice
keeps the first seed option it reads, and the header carries one of its own. Seed k runs the
line deck with seed 1000 + k and the detector decks with seed 2000 + k, so that the two
circuits draw from different streams. Every run prints the offset it drew for one receiver
transistor. The bench fails if two runs drew the same value, or if the two detector runs of
one seed did not draw the same one.

No kit cell is used in the varied blocks. The decks load the lines and the detector with
standard input stages (2 + 3 fins) in place of the sampler flops' D pins (3 + 3 fins behind
the kit's extracted wiring), because the kit flop cost a fifth of the line run and half of the
detector run. A kit cell in the netlist would be varied like the rest, and the bench lists any
it finds.

Lock code
   The codes are static levels on the C0..C3 and F0..F5 pins with GATE high. Without
   mismatch, the bench takes the coarse code as the controller's search would (the highest
   whose master delay at fine 0 stays within T/2 = 200 ps), then closes in on the fine code
   whose master delay is closest to 200 ps. This takes seven runs. The code is found afresh
   in every run of the bench, so it follows the line when the line changes.

Half-lines and receivers
   CLK and CLKB come from 50 ohm sources with 20 ps edges, half a period apart, through the two
   receivers. Lines A and B form the master, line S drives the output buffer into the strobe
   wire, and every line output carries the core's load (next stage, retimer clock stage,
   sampler input, wire). CLKI and CLKBI carry the same entry stages as in the core. The first
   clock edge after GATE rises is timed at the 50 % points: A is CLKI to MID, B is MID to FB,
   S is CLKI to SQ, and the receiver skew is (CLKB to CLKBI) minus (CLK to CLKI).

Detector
   REF and FB come from 50 ohm sources through receivers into ``phase_detector``, with the
   core's pin loads. FB's lateness against REF is held for three cycles at each step, and
   the first cycle after a step is not judged, because the detector decides it differently
   (a 12 ps step was decided the old way for one cycle in one seed). EARLY is read just
   before the next REF fall, and the lateness is measured at the detector's pins, so the
   drivers' own mismatch drops out. A coarse run steps from -9 to +9 ps in 3 ps steps, and
   a fine run steps 0.75 ps at a time over the coarse steps on either side of every coarse
   reading that changed sign.

The detector's integrator has two halves that take turns, so even and odd cycles are decided
by different devices, and near the flip the decisions alternate. The bench finds the flip of
each half apart, from that half's readings, as the lateness with as many readings below it as
EARLY called FB early (for a clean step, midway between the last 1 and the first 0). The
controller reads EARLY once every eight cycles, always from the same half, so the loop
balances one half's offset, and which half depends on the divider's start state. The figure
therefore takes the worse of the two halves. The spread between the halves
(``offset_split_sigma_ps``) and the figure with the halves averaged are printed too.

Offset sign
-----------

Take CLKI rising at 0. CLKBI then rises at T/2 plus the receiver skew, and the loop settles
where the detector balances, which is with FB late on REF by the offset. So
A + B = T/2 + skew + offset, and the quarter error is

   e = S - T/4 = S - (A + B)/2 + (skew + offset)/2.

The offset is therefore FB's lateness at REF (FB minus REF at the pins) at which EARLY turns
from 1 (FB early) to 0. A detector that balances with FB late raises e.

Budget
------

With 20 mV per device, the plan allows a sigma of 1.2 ps for each half-line and 2.0 ps for
the detector and receivers together. S - (A + B)/2 then has a sigma of 1.2 ps × √1.5 = 1.47 ps,
and the detector and receivers add 1.0 ps, so e has a sigma of 1.78 ps and 3 sigma is 5.3 ps,
against the specification's 6 ps.

Figures
-------

=================================  ==========  ==========  ======
term (40 seeds)    mean (ps)   sigma (ps)  budget
=================  ==========  ==========  ======
A                  100.42      2.02        1.2
B                  100.53      1.36        1.2
S                  100.99      1.64        1.2
receiver skew      0.23        0.91
detector offset    0.98        2.27
e                  1.12        2.77        1.78
=================  ==========  ==========  ======

The eight seeds (544 CPU s) meet the row at 5.49 ps, but the forty seeds (2,709 CPU s) miss it at
8.30 ps, and 8.01 ps with the two halves' offsets averaged. The eight-seed figure is a lucky draw,
and the forty-seed miss is listed in ``signoff/pending``. Every term is over its budget: the
half-lines spread 1.4 to 2.0 ps against 1.2 ps, and the detector's worse half 2.27 ps. The two
halves' offsets differ by 2.07 ps (sigma), and the vote reads one half only. No design change for
this row has been tried yet. The half-lines would need their devices split into repeated single-fin
instances, because with 20 mV per device whatever its size only repeated instances average.

Problems met and their fixes
----------------------------

The header's seed wins
   A ``.option seed`` after the header's include was ignored with a warning, and every seed
   drew the same offsets. ngspice keeps the first seed option, so the bench now puts its own
   ahead of the header, and checks the drawn values.

Sweeping the detector one cycle at a time
   With FB's lateness moving every cycle, the flip found on a 2 ps ramp lay up to 3 ps from
   the one on a 0.5 ps ramp, and ramps up and down disagreed by about 1 ps. The cycle after a
   step is decided differently from a steady one, so the bench now holds each step for three
   cycles and skips the first.

Two halves, two offsets
   With the alternating integrator, decisions at one lateness alternated from cycle to cycle
   over up to 2.5 ps, and a single flip could not be found. The bench now finds the flip of even
   and odd cycles apart.

Run time
   One line run took 42 s with the whole strobe load and the kit flops, and a detector run
   took twice as long with the kit flops as without. The strobe load is now lumped (SQ moved
   by under 0.001 ps), the flops' D pins have stand-ins, and the first clock edge after GATE
   is timed, because the second moved the quarter error by under 0.02 ps for almost twice the
   run time. The eight seeds now take about 590 s of CPU, two ngspice runs at a time.
