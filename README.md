# islet-strobe

islet-strobe is the read-strobe DLL of a wide stacked-memory PHY on ASAP7 at 0.7 V. It takes the forwarded
clock CLK/CLKB at 2.5 to 5.0 GHz and delivers STROBE, a copy of CLK delayed by a quarter period, centred on
the read data at every corner. A master line of two identical half-lines is locked to half a period against
CLKB by a precharge phase-frequency detector. Its UP and DN pulses are integrated on alternate reference
cycles by two matched halves, each with its own pair of sense nodes and its own sense-amplifier flip-flop, so
that integrating, deciding and resetting each take a whole period. A slave half-line carries the master's code and gives the quarter
period. The controller is synthesisable SystemVerilog clocked at CLK/8.

```
CLK  -[50R]-> receiver -CLKI-+-> half_line A -MID-> half_line B -FB--> phase_detector ------------------+
                             |                 |                  |     (pfd, two integrator halves,     |
                             |                 +-> vote_samplers <+      two saff, REF/2 toggle)    EARLY_RAW
                             |                     (HARM, LATE, EARLY on CLKI)      ^                    |
                             +-> half_line S -SQ-> out_buffer -> STROBE -> strobe wire and 8 flops       |
CLKB -[50R]-> receiver -CLKBI-----------------------------------------------+-> tspc_div8 -> DIVCLK       |
                                                                                  |                     |
                 code_retimer <- CODE, UPDATE, GATE <- controller (rtl/strobe_ctrl.sv) <- EARLY, HARM, LATE
```

## Controller

The controller (`rtl/strobe_ctrl.sv`) runs on DIVCLK and reads one vote a cycle. A vote asks for more delay
when EARLY is 1 and neither HARM nor LATE is. After reset it starts at the minimum code, searches the four
coarse bits and then the six fine bits MSB first, and then tracks bang-bang with one fine step a vote.
Outside tracking every code change drains the lines first: GATE falls, the code changes one cycle later,
GATE rises, and the vote after the lines refill is dropped, so a search trial takes four DIVCLK cycles. In
TRACK and LOCKED the code changes under a toggle of UPDATE, which the retimers follow at a MID edge.

| state | what it does | leaves when |
|---|---|---|
| START | GATE low, code 0, eight cycles | always, to COARSE |
| COARSE | four trials with fine 0 | the fourth trial, to FINE |
| FINE | six trials | the sixth trial, to TRACK with the result |
| TRACK | one fine step a vote, coarse step with fine re-entry at the fine ends | LOCKCFG reversals within 16 votes, to LOCKED |
| LOCKED | as TRACK, LOCK high | a run of one-sign votes reaching the loss count, or HARM, to START |
| FAIL | code held, LOCK low, STATUS.fail high | reset or CTRL.restart |

A vote that points past either end of the code range in TRACK restarts the search once. The second one
ends in FAIL, which is how a clock outside the line's range shows. RST_N clears every register at once and
is released through two flops on DIVCLK.

### Registers

Registers are written on a DIVCLK edge with REG_WE high, and REG_RDATA shows the register at REG_ADDR.
Unmapped addresses read 0.

| address | register | bits | reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (reads 0), 2 freeze, 3 override | 0x01 |
| 1 | STATUS | 0 lock, 1 fail, 4:2 state, 5 HARM seen while frozen (write 1 to clear); read only | 0x00 |
| 2 | COARSE | 3:0 applied coarse code; a write holds the coarse part of the next override load | 0x00 |
| 3 | FINE | 5:0 applied fine code; a write with CTRL.override loads the code and enters TRACK | 0x00 |
| 4 | REENTRY | 5:0 fine code after a coarse step up; a step down re-enters at 63 less this | 18 |
| 5 | LOCKCFG | 3:0 reversals for lock within 16 votes, 7:4 loss count in units of 8 votes (0 turns it off) | 0x84 |

States read from STATUS as START 0, COARSE 1, FINE 2, TRACK 3, LOCKED 4 and FAIL 5. While CTRL.freeze is
set the code, the state and the lock and loss counts hold, and HARM only sets STATUS bit 5. Restart and
enable act even while frozen.

The loop benches preset the code through this port, as software would: CTRL = 0x09 (enable and override),
then COARSE, then FINE. The controller has no pin that only a bench drives.

## Model

The real-number model in `model/` has one SystemVerilog module a block, with edges as events at real times,
and wraps the controller unchanged. Its parameters are fitted at each corner by the model bench from
transistor runs at that corner: the line table (every coarse code at fine 0 and 63, 0.5 ps maximum step),
the receivers, the detector's zero crossing, dead zone and precharge time, the LATE threshold, the divider
and the output buffer. The loop bench adds the line's absolute offset from the master measured in the core
at the loop's own 2 ps step. `make model-params` writes the fitted sets into `tests/cases/`, where the
logic bench reads them. The model counts three invariant failures: lines A and S carrying different codes
at a CLKI edge, a code changing while an edge is inside its line, and LOCK rising with the master more
than two coarse steps from half a period.

## Results

Figures come from the whole `.ci/run` on a clean clone of revision 7c778f2 (2026-12-22), except where a row
names another run. "Schematic" means the hand-written circuits in `circuits/` simulated in ngspice with the
ASAP7 models, wire loads and ideal passives through the corner's spread; nothing is laid out. "Model" means
the real-number model in `model/`, fitted at that corner by transistor runs at that corner. Corners are tt
(0.70 V, 25 C), ss (0.665 V, 125 C) and ff (0.735 V, -40 C). The sign-off verdict was SIGNOFF OPEN, with every
failed item on `signoff/pending`.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| half-line delay, lowest code | at most 45 ps | 28.9 | 40.1 | 21.6 | line bench, schematic |
| half-line delay, highest code | at least 110 ps | 166.7 | 228.7 | 127.3 | line bench, schematic |
| coarse step (largest) | under 18.75 ps at ss | | 12.34 | | line bench, schematic |
| detector dead zone | at most 1 ps at ss | | 0.25 | | detector bench, schematic, smallest swept error |
| detector sign reach at 5.0 GHz | at least 55 ps | 70 | 70 | 70 | detector bench, schematic |
| PFD precharge time | at most 45 ps at ss | | 36.6 | | detector bench, schematic |
| ripple jitter, slave and buffer, 4.0 GHz | at most 3 ps pp at ss | | 2.48 | | ripple bench, schematic |
| lock from reset at 2.5 GHz, worst of 32 starts | at most 1.5 us | 0.186 | 0.186 | 0.186 | model bench, model |
| rates locked on the fundamental within 4 ps | 6 of 6 | 6 | 6 | 6 | model bench, model |
| closed loop locks after a 4 ps CLKB step | locked | yes | yes | yes | loop bench: tt whole loop on schematic; ss and ff model settling run and schematic lock-point runs |
| static quarter-phase error at 4.0 GHz | within 4 ps | -0.04 | -0.49 | +0.23 | loop bench, schematic (tt whole loop; ss and ff slave at the bracketing pair) |
| analog power at 4.0 GHz | at most 2 mW at tt | 0.34 | | | loop bench, schematic |
| model against transistors, settling after the 4 ps step | within 20% | +6.7 | | | loop bench, model and schematic |
| cycles in which lines A and S differ | 0 | 0 | 0 | 0 | loop bench, schematic |
| logic bench failures, calibration failure flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic bench, RTL around the model (no corner) |

At tt the model and the transistors both settle on codes 228 and 229 (15.98 ns against 14.97 ns from the
step). At ss and ff the model's final pair was bracketed by the transistors with no move (opposite EARLY
calls at the two codes, DIVCLK counting eight CLKB cycles). The lock transient in `doc/lock_transient.png`
was drawn by `make lock` on a clean clone of the same revision, and the tuning curves in
`doc/tuning_curve.png` by `make tuning` from an earlier line bench run.

Mismatch, random jitter, the controller's flow and doubled wire are not measured on this revision. They
are listed in `signoff/pending`.

### Longer runs

`make loop-corners` runs the whole transistor loop at ss and ff. Its run on 2026-12-22 at revision 39fc1a3
(schematic and model):

| corner | locked | quarter error | power | settling, model against transistors | agreement |
|---|---|---|---|---|---|
| ss | yes | -0.49 ps | 0.30 mW | 14.0 ns against 11.0 ns, pair 95/96 in both | +27.4%, missed |
| ff | yes | +0.24 ps | 0.40 mW | 26.0 ns against 20.9 ns, pair 398/399 in both | +23.9%, missed |

The model settles one or two votes later than the transistors at both corners. The agreement row is held
at tt in CI, and these misses are listed in `signoff/pending`. `make wire2` (doubled wire on every block
bench) has not been run whole on this revision.

## Set-up

Two commands cover the work. The first runs the closed loop on transistors at the typical corner and draws
`doc/lock_transient.png`. The second builds the controller and runs the project's own tests.

```
make lock
make test
```

`make` alone builds what the benches need (the controller for ngspice's d_cosim), and `make signoff` runs the
whole sign-off. The project needs these tools on the machine: ngspice 45 with its XSPICE code models and the
Icarus shim `ivlng`, Icarus Verilog, Python 3 with numpy, pytest and matplotlib (`requirements.txt`), the ASAP7
kit under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command. `signoff run signoff/strobe.toml` prints a
verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. CI (`.ci/run`) installs the Python packages, runs `make`, `make test` and then
`signoff run` on every configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, the analog blocks and the core `dll_core` |
| `benches/` | ngspice decks for the block benches, and the strobe load |
| `rtl/` | the controller and its d_cosim wrapper |
| `model/` | the real-number model of each block and its runner |
| `scripts/` | the command benches and their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the controller, with their inputs in `tests/cases/` |
| `doc/` | design review table, design notes and plots |
