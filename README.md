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

RESULTS_TABLE

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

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
