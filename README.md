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
