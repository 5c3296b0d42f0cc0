Fine loads with the metal part grounded
=======================================

Each fine load is a metal capacitor in parallel with an n MOS capacitor, and the two share a
bottom plate that the bit's switch grounds. The fault ``fine_metal_grounded`` draws every metal
capacitor from ``back0`` to VSS instead of to its plate, as a wire load would be drawn. The netlist
still reads naturally, and the line table stays monotonic, so the model bench runs to the end.

What the model bench sees
-------------------------

The metal part is about two thirds of each weight, and now it loads ``back0`` at every code. Only
the MOS part follows the fine code. On the schematic the model bench reads a fine span of 2.78 ps
at tt against 13.08 ps without the fault, while a coarse step is still about 8 ps. The minimum
delay rises from 30.2 ps to 41.2 ps. LOCK needs four vote reversals within 16 votes. When a rate's
quarter period falls between two fine ranges, the code runs to the end of one range, jumps to the
re-entry point of the next and walks back, so it reverses too seldom and LOCK never rises.
At ss the minimum delay of 58.7 ps also lies above the 50 ps quarter period at 5.0 GHz.

.. list-table:: Model bench on the schematic, with the fault
   :header-rows: 1

   * - corner
     - fine span (coarse 0)
     - rates_locked
     - lock_time_us
   * - tt
     - 2.78 ps
     - 3 (3.5, 4.0 and 4.5 GHz fail)
     - 0.1855
   * - ss
     - 2.75 ps
     - 1 (only 3.5 GHz locks)
     - 99 (2.5 GHz never locks)
   * - ff
     - 2.93 ps
     - 4 (3.0 and 3.5 GHz fail)
     - 0.1856

Without the fault the same bench gives 6 rates at every corner, and a lock time of 0.1855 us at
tt and 0.1856 us at ss and ff.

Slips that make poor faults
---------------------------

The line table reads each coarse code at fine 0 and fine 63 only, and the model interpolates in
between. A slip that reorders the fine bits, such as a switch gated by the wrong bit, leaves both
ends alone and so never reaches the model. Only a bench that reads the middle codes can show it.
A slip that puts the top bit's switch on the inverted rail leaves a span of about one LSB, of
either sign, and a negative span stops the bench on its monotonic check, which is a crash and
not a catch.

A slip in one bit is a weak fault. With bit 4's switch on the inverted rail the span halves to
6.3 ps at tt. The model bench then gives 5 rates at tt, 4 at ss and 5 at ff, but the rate that
fails at tt and ff (4.5 GHz) lies within 0.6 ps of the end of a fine range, so a small trim
anywhere in the line could hide it. The fine range has to lose well over half of its
span before the rates fall into the gaps at every corner.

The line table's bounds
-----------------------

In the clean-clone CI run of ca3ab4f the fault was caught at tt and ff (3 and 4 rates) but not
counted, because at ss the model bench stopped in its line table: with the fault the line's lowest
delay is 0.27 of its top code's at ss, and the first pulse came out 2 ps after its bound, which
assumed 0.18. The bounds now start at 0.32 of the top delay (revision 90ad5d9). The fault's model
bench runs under ``signoff run --only faults`` on 90ad5d9 then gave 3 rates at tt, 3 at ss (2.5 GHz
never locks, lock time 99 us) and 4 at ff, schematic. That run was stopped before its clean
specification run ended, so signoff gave no verdict on the fault. The model bench without the fault
gave 6 rates and 0.1887 us at tt on the same revision.
