The model's blind rule and the LATE fault
=========================================

We tried to drop the detector's blind rule from the model, because the detector now decides
errors up to 70 ps right at 5.0 GHz. The logic bench still passed, but its planted fault (the
vote rule leaving out LATE) no longer made it fail, so the sign-off's fault row would have been
missed. With the rule in place the same fault gives three false locks.

The cause is that LATE only matters where the detector gives the wrong sign. Without the rule
the model's detector is wrong only between a lag of T/2 and T/2 plus the LATE threshold (20 to
30 ps), and no search trial of the logic bench lands there.

The rule was kept and the pending item restated. Removing it needs a logic-bench case whose
trial master lies in that narrow band, and a detector-bench figure for lags between 70 ps and
T/2 at 5.0 GHz, which has not been run.
