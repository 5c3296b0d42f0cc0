Quiet-line check over the taps' settling
========================================

What was seen
-------------

The model's code retimer moved the code 5 ps after the MID (or FB) edge, and each half-line
checked for an edge inside it only at that instant. The circuit's taps take much longer. The line
bench measures 40.5 ps from the MID edge that opens the latches to the last tap-select node
settled, at ss. So the model's quiet-line assertion passed where the circuit moves taps under an
edge. The case is the band of the design review's R30: locked at 3.85 GHz at ss and stepped to
5.0 GHz, the master walks down from about 130 ps, LATE and HARM read 0, and for most of the walk
the next edge enters a half-line less than 40.5 ps after its code has moved.

Cause
-----

The settling time was a fixed guess in the retimer, not a fitted figure, and the check looked at
one moment instead of the interval in which the taps move.

Fix
---

The fit measures the settling time at each corner and the half-line checks the whole interval.

* The line table run of the model bench ends with two loads through the half-line's own latches,
  7/63 to 8/0 and back, so every code pin toggles, as in the line bench. The pins move while the
  output is low and wait at the closed latches, and CLK stays high until the rising edge has been
  out for 100 ps, so no edge enters while the taps settle. ``tap_settle_ps`` is the longest time
  from the output's rise to the last of the 18 tap-select and fine-latch nodes staying within 10 %
  of the supply of its final level, the same rule as the line bench's ``retimer_to_switch_ps``.
  The run is the table's own, at its 0.5 ps step, so it costs one more nanosecond of the same
  transient.
* The retimer hands the code to the lines at the clock edge itself (third MID edge for A and S,
  the next FB edge for B). From there each half-line counts a failure if an edge is still inside
  it, or if an edge enters before ``tap_settle_ps`` has passed. Line S is timed from MID, where
  the circuit's S latches open on its own output, which rises with MID to within the slave offset.

Results
-------

Schematic, model bench (``signoff sim signoff/strobe.toml model``) at each corner on revision
56bc13a, through ``make model-params``:

=========================================  =======  =======  =======
figure                                     tt       ss       ff
=========================================  =======  =======  =======
``tap_settle_ps``, model fit               30.24    40.81    23.39
``retimer_to_switch_ps``, line bench       29.94    40.47    22.72
=========================================  =======  =======  =======

The line bench's figures are those of the design note on code settling, with the retimer driving
the pins. The fit drives them from ideal sources, and the two agree because the pins have settled
well before the window opens in both.

The R30 band now shows. The model on the ss fit of that run, locked at 3.85 GHz and stepped to
5.0 GHz (a short test module outside the repository, the controller of 56bc13a), counts
52 quiet-line failures during the walk to the new lock, where the model with the fixed 5 ps
counted none. The model bench's own scenarios (lock from reset and the six rates) count none at
any corner, because from reset the search drains the lines before every trial and tracking
starts near T/2.
