Held-code runs that never open the detector's window
====================================================

The ss loop bench (fallback, revision 4706101, schematic) moved its held pair up the full six
steps, from 80/81 to 86/87, and every code called for more delay, even with the master 2.72 ps
over T/2 at code 86. The calls did not follow the master, which went from -0.97 to 2.72 ps
over T/2 across the seven codes.

The held runs start the divider in the state entered at e5, so that the frame and the rank's
sample at 7.5T fit in ten cycles. The detector makes its window from WINDOW (the state entered at
e3) through its own flops on REF falling, and in that first frame it never saw WINDOW. It
therefore made no decision, and the rank read EARLY at its power-up level, which is 1.

The fix is to start the divider before e3 (or set the detector window's flops with .ic as the
divider's are) and to lengthen the held run to the next rank sample. It has not been made yet.
