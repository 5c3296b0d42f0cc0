# islet-strobe

islet-strobe is the read-strobe DLL of a wide stacked-memory PHY on ASAP7 at 0.7 V. It takes the forwarded
clock CLK/CLKB at 2.5 to 5.0 GHz and delivers STROBE, a copy of CLK delayed by a quarter period, centred on
the read data at every corner. A master line of two identical half-lines is locked to half a period against
CLKB by a precharge phase-frequency detector whose UP and DN pulses are integrated on two matched sense nodes
and compared by a sense-amplifier flip-flop. A slave half-line carries the master's code and gives the quarter
period. The controller is synthesisable SystemVerilog clocked at CLK/8.

```
CLK  -[50R]-> receiver -CLKI-+-> half_line A -MID-> half_line B -FB--> pfd -UP/DN-> pulse_integrator -> saff
                             |                 |                  |      ^                               |
                             |                 +-> vote_samplers <+      |                          EARLY_RAW
                             |                     (HARM, LATE, EARLY on CLKI)                           |
                             +-> half_line S -SQ-> out_buffer -> STROBE -> strobe wire and 8 flops        |
CLKB -[50R]-> receiver -CLKBI-----------------------------------------------+-> tspc_div8 -> DIVCLK        |
                                                                                  |                      |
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

Figures come from the runs named beside them. "Transistors" means the hand-written schematics in
`circuits/` simulated in ngspice with the ASAP7 models, wire loads and ideal passives through the corner's
spread; nothing is laid out yet. "Model" means the SystemVerilog real-number loop in `tests/rtl/`.

All figures below are from the schematic (transistors) at the corners tt (0.70 V, 25 C), ss (0.665 V,
125 C) and ff (0.735 V, -40 C), from `signoff sim signoff/strobe.toml BENCH` runs on this revision. The
limit column gives the specification's limit, or the project's own row where the specification sets none
(coarse step, codes of lines A and S). Nothing is from the model yet.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| half-line delay, lowest code | at most 45 ps | 28.9 | 40.1 | 21.6 | line bench |
| half-line delay, highest code | at least 110 ps | 166.7 | 228.7 | 127.3 | line bench |
| coarse step (largest) | under 18.75 ps at ss | 9.06 | 12.34 | 7.06 | line bench |
| fine LSB of one half-line | | 0.203 | 0.287 | 0.148 | line bench |
| detector dead zone | at most 1 ps at ss | 0.25 | 0.25 | 0.25 | detector bench, smallest swept error |
| detector sign reach at 5.0 GHz | at least 55 ps | 70 | 70 | 70 | detector bench, largest swept error |
| PFD precharge time | at most 45 ps at ss | 25.5 | 36.6 | 18.3 | detector bench |
| ripple jitter, slave and buffer, 4.0 GHz | at most 3 ps pp at ss | | 2.48 | | ripple bench |
| closed loop locks, from a 4 ps CLKB step | locked at every corner | yes | yes | yes | loop bench |
| static quarter-phase error at 4.0 GHz | within 4 ps | +0.41 | -0.49 | +0.24 | loop bench |
| analog power at 4.0 GHz | at most 2 mW at tt | 0.33 | 0.30 | 0.40 | loop bench |
| updates for the 4 ps step (expected from the fine LSB) | | 10 (10) | 8 (8) | 12 (14) | loop bench |
| votes from the step to LOCK | | 12 | 11 | 15 | loop bench |
| cycles in which lines A and S differ | 0 | 0 | 0 | 0 | loop bench |

The loop rows come from the closed loop on transistors (loop bench): the core's 1,405 transistors and the
strobe load's eight flops, with the controller in ngspice's d_cosim, started with the code preset for CLKB 4 ps late, then
CLKB stepped to exactly half a period after CLK, at 4.0 GHz and a 2 ps maximum time step. The run stops
4.6 votes after LOCK rises, and lock means that LOCK was high at the last four votes of the run. The quarter-phase error is the mean of the slave
half-line's delay less T/4 over those four votes. Analog power is the mean power from the core's supply over
the same window, without the controller and without the strobe flops' own supply. The lock transient in
`doc/lock_transient.png` is drawn by `make lock` from the tt run, and the tuning curves in
`doc/tuning_curve.png` by `make tuning` from the line bench.

Random jitter, mismatch, lock from reset and the model's agreement are not measured yet, and the search,
the registers, the model and the flow are not built. These are listed in `signoff/pending`.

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
| `scripts/` | the command benches and their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the controller, with their inputs in `tests/cases/` |
| `doc/` | design review table, design notes and plots |
