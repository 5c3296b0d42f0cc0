Held-code calls and the two integrator halves
=============================================

After the detector moved to two integrator halves, the first clean-clone sign-off (revision 5400dd7)
failed ``lock_corners`` at ss. The model had locked on the pair 91/92, and the held-code run at 92
called for less delay on every read, but the run at 91 read EARLY as 0 0 1 0 1. The bench took any mix
as no call, so the pair did not bracket and ``locked`` read 0.

Two things were mixed in those reads. Consecutive reads come from different halves, and near the lock
point the halves can call differently, because each half has its own small offset (the REF/2 toggle
hands over at slightly different moments). The first read also still carried the start of the run,
because each half decides a cycle after it integrates.

The held-code measurement now splits the reads into the two halves. A code where both halves agree
calls that way, a code where each half is steady but they differ gives a split call (0), and a half
that changes its call during the run gives no call (2). A split call at one end of the pair still
brackets, because the controller's vote reads one half only, so the loop settles within one fine code
of either half's lock point. Reads start one cycle later than before. On the saved waveforms of that
failed run, the pair then read 0 at 91 and -1 at 92 at ss, and 1 and -1 at ff, with the same slave
delays.

Since the detector became one windowed integrator over e5 and e6, there are no halves to split.
A held-code run now starts the divider in the state entered at e5, so one whole frame and the
rank's sample at 7.5T fall inside its ten cycles, and its call is that one vote, read at the
DIVCLK edge that would capture it.
