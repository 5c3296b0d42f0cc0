CI ran past the loop bench's time-out
======================================

What we saw
-----------

On the CI machine the whole ``signoff run`` took 5,975 s and failed, because the loop bench at ff had not
finished after its 90 minutes. The same revision passed here on 8 cores. CI has two cores, so it runs two
simulations at a time, and the ff loop shared them with the block benches for most of its run.

Cause
-----

The plan assumed 6 s a simulated nanosecond for 400 transistors at a 2 ps maximum step. The core runs
at about 56 s a nanosecond with Sparse on this machine, nearly three times the plan's rate. Device
evaluation is most of it (the BSIM-CMG model is evaluated for every transistor at every Newton iteration),
and the step is held at its 2 ps maximum almost everywhere, so the cost follows the simulated time. One
whole ``signoff run`` of that revision used 21,556 CPU seconds here, 12,400 of them in the three loop runs.

Fix
---

The loop bench simulates less and solves faster, and the block benches drop what fed no figure.

* The run stops when LOCK rises and then runs on for 4.6 votes, in place of a fixed 16 votes past the
  predicted updates. At tt this cut 62 ns to 45.2 ns.
* The preset code comes from ten line points (the two end codes, then four coarse codes around the wanted
  delay at fine 0 and 63), not eighteen. At ss this picks the same code as the full table did.
* The core decks use KLU, which factors the core's matrix in a third of Sparse's time. The block benches
  stay on Sparse because KLU stopped one detector run with "timestep too small".
* The detector bench saves only the probes it reads, settles for one cycle and stops just after its last
  decision. The ripple bench ends 1 ns after the ripple's trough, where it ran on for another 5 ns.

The loop bench at tt went from 4,185 to 2,141 CPU seconds, with the same figures (quarter error
0.413 ps before, 0.408 ps after, from the last four votes of each run). Its time-out is now 150 minutes,
because on two cores a corner can wait for a core as long as it runs.

A whole ``.ci/run`` of this revision on a clean clone used 13,090 CPU seconds (48 minutes on 8 cores
here), against 21,556 before. The loop figures at tt, ss and ff are the same as before to 0.01 ps, and the
ff loop simulated 51.2 ns in place of 70 ns.

The specification aims CI at 30 minutes. With two cores and a transistor loop at every corner this is not
reached. The specification's fallback (a settling run on the model and ten reference cycles on
transistors) needs the real-number model, which is not built yet.
