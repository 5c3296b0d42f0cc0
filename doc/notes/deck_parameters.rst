Deck parameters move the time steps
===================================

When the model bench's fixed clocks moved out of Python strings into decks under ``benches/``,
the receiver skew at tt moved from 0.0000 ps to -0.0060 ps although nothing in the circuit had
changed. The cause was a pulse written through ``.param``, for example ``{period/2-20p}`` or even
a plain ``{high}``. Numparam rewrites each parameter to 16 digits, and ngspice can read that back
one bit away from the same number written short. The breakpoints then move, and with them the
time grid of the whole run.

It was found by bisecting variants of the clocking deck (model bench at tt, run folders under the
bench's own ``build`` folder). The fix is to write fixed stimulus times in the model and loop
decks as plain numbers, and to pass only switches such as ``controller`` through ``.param``. The
PWL sources that Python still writes (the line table's codes, CLKB and the register writes) give
exactly the strings they gave before the move, compared over 401 line-table schedules and 35 loop
lengths.
