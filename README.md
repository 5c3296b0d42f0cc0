# islet-strobe

islet-strobe is the read-strobe DLL of a wide stacked-memory PHY on ASAP7 at 0.7 V. It takes the forwarded
clock CLK/CLKB at 2.5 to 5.0 GHz and delivers STROBE, a copy of CLK delayed by a quarter period, centred on
the read data at every corner. A master line of two identical half-lines is locked to half a period against
CLKB by a precharge phase-frequency detector. Its UP and DN pulses are integrated over a window of two
reference cycles, decoded from the divider once every eight cycles, with the PFD inputs and the sense nodes
swapped in the second cycle so that the PFD's own offsets cancel. One sense-amplifier flip-flop decides after
the window and holds EARLY until the next window. A vote rank samples EARLY, HARM and LATE once a DIVCLK
period at a known phase, far from the DIVCLK edge that reads them. A slave half-line carries the master's
code and gives the quarter period. The controller is synthesisable SystemVerilog clocked at CLK/8.

```
CLK  -[50R]-> receiver -CLKI-+-> half_line A -MID-> half_line B -FB--> phase_detector -------------------+
                             |                 |                  |     (pfd, swap, one integrator,       |
                             |                 +-> vote_samplers <+      one saff, window flops)     EARLY_RAW
                             |                     (rank on CLKI, VOTE_EN)          ^ WINDOW              |
                             +-> half_line S -SQ-> out_buffer -> STROBE -> strobe wire and 8 flops        |
CLKB -[50R]-> receiver -CLKBI-----------------------------------------------+-> tspc_div8 -> DIVCLK,      |
                                                                                  |   WINDOW, VOTE_EN    |
                 code_retimer <- CODE, UPDATE, GATE <- controller (rtl/strobe_ctrl.sv) <- EARLY, HARM, LATE
```

### Decision frame

The edges of CLKBI in one DIVCLK period are numbered e0 to e7, where DIVCLK rises at e0. Times are in
reference periods T after e0.

| event | time | block |
|---|---|---|
| controller registers the code and toggles UPDATE | e0 plus the divider's and the clock tree's delay | controller |
| lines A and S load the new code | third MID edge after the toggle | code retimer |
| line B loads the new code | the FB edge after A | code retimer |
| WINDOW high | from e3 to e4, plus one divider stage | tspc_div8 |
| pulses integrated, inputs straight | e5 | phase_detector |
| pulses integrated, inputs and sense nodes swapped | e6 | phase_detector |
| decision, EARLY held | after REF falls at 6.5T | phase_detector |
| VOTE_EN high | from e7 to e8, plus one divider stage | tspc_div8 |
| rank samples EARLY, HARM and LATE | CLKI rising at 7.5T | vote_samplers |
| controller reads the votes | e8 plus the divider's and the clock tree's delay | controller |

The first FB edge that has passed through both A and B on the new code is e5, so every vote is read on the
code registered one DIVCLK edge before, and the loop dithers between two codes.

## Controller

The controller (`rtl/strobe_ctrl.sv`) runs on DIVCLK and reads one vote a cycle. A vote asks for more delay
when EARLY is 1 and neither HARM nor LATE is. After reset it starts at the minimum code, searches the four
coarse bits and then the six fine bits MSB first, and then tracks bang-bang with one fine step a vote.
Outside tracking every code change drains the lines first: GATE falls, the code changes one cycle later,
GATE rises, and the vote after the lines refill is dropped, so a search trial takes four DIVCLK cycles. In
TRACK and LOCKED the code changes under a toggle of UPDATE, which the retimers follow at a MID edge. A
tracking vote with LATE or HARM, or a long one-sign run in TRACK, restarts through START instead, because
a master that long leaves the taps no quiet window to move in.

| state | what it does | leaves when |
|---|---|---|
| START | GATE low, code 0, eight cycles | always, to COARSE |
| COARSE | four trials with fine 0 | the fourth trial, to FINE |
| FINE | six trials | the sixth trial, to TRACK with the result |
| TRACK | one fine step a vote, coarse step with fine re-entry at the fine ends | LOCKCFG reversals within 16 votes, to LOCKED; LATE, HARM or the 49th one-sign vote, to START |
| LOCKED | as TRACK, LOCK high | a run of one-sign votes reaching the loss count, LATE or HARM, to START |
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
| 4 | REENTRY | 5:0 fine code after a coarse step up; a step down re-enters at 63 less this | 28 |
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
the receivers, the detector's zero crossing (with FB on a stand-in for the core's slow FB edge), dead zone, precharge time and decision delay, the LATE threshold,
the divider and its decodes, the vote rank and the output buffer. The model keeps the circuit's latency: the
lines take a new code on the third MID edge after UPDATE (B at the next FB edge), the detector decides a
fitted delay after REF falls at 6.5T, and the rank samples at CLKI 7.5T. The loop bench adds the line's absolute offset from the master measured in the core
at the loop's own 2 ps step. `make model-params` writes the fitted sets into `tests/cases/`, where the
logic bench reads them. The model counts three invariant failures: lines A and S carrying different codes
at a CLKI edge, a code changing while an edge is inside its line, and LOCK rising with the master more
than two coarse steps from half a period.

## Results

The datasheet (`doc/datasheet.rst`) gathers operation, ports, registers, results, area and plots.

The last whole `.ci/run`, on a clean clone of 9260b4e (2026-12-24) with `../shared` beside it and an empty
HOME, ran on two cores (`taskset`, the other six idle) and passed (exit 0) with SIGNOFF OPEN: 46 of 48 specification items passed, the two failed items being the
open `model_quiet_line` and `model_rate_step_error`, and all four faults were caught. It took 173 minutes and
20,200 CPU seconds (GNU time), over both the 120 minutes in which a CI run must land on two cores and the
project's 11,000 CPU seconds (`ci_cpu_budget` in `signoff/pending`). No whole run of this revision was made on
eight cores. The tt loop bench alone used 3,778 CPU s as one process, after the fit at tt and before the
faults, so more cores shorten the run only down to about 80 minutes by that path. The CPU of
each bench is in the design note on CI run time. The table gives that run's figures except where a row names another
run. "Schematic" means the hand-written circuits in `circuits/` simulated in ngspice with the ASAP7 models,
wire loads and ideal passives through the corner's spread; nothing is laid out. "Model" means the
real-number model in `model/`, fitted at that corner by transistor runs at that corner. Corners are tt
(0.70 V, 25 C), ss (0.665 V, 125 C) and ff (0.735 V, -40 C).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| half-line delay, lowest code | at most 45 ps | 29.6 | 41.1 | 22.2 | line bench, schematic |
| half-line delay, highest code | at least 110 ps | 165.6 | 228.3 | 125.3 | line bench, schematic |
| coarse step (largest) | under 18.75 ps at ss | | 12.3 | | line bench, schematic |
| fine full scale over a coarse step | 1.3 to 1.5 | 1.43 | 1.47 | 1.36 | line bench, schematic |
| MID edge to the taps settled, 5.0 GHz | at most 50 ps at ss | | 40.4 | | line bench, schematic |
| extra MID edges after a code load | 0 | 0 | 0 | 0 | line bench, schematic |
| code moved with the master at LATE's threshold, 5.0 GHz: extra edges, runts | 0, 0 at ss | | 0, 0 | | line bench, schematic |
| line delay, 0.75 ps against 0.5 ps maximum step | at most 0.3 ps | 0.17 | 0.11 | 0.22 | line bench, schematic |
| retimer settle after a load (QA) | at most 50 ps | 30.4 | 41.0 | 23.4 | retimer bench, schematic |
| detector dead zone | at most 1 ps at ss | | 0.05 | | detector bench, schematic, smallest swept error |
| detector sign reach at 5.0 GHz | at least 55 ps | 70 | 70 | 70 | detector bench, schematic |
| PFD precharge time | at most 45 ps at ss | | 37.8 | | detector bench, schematic |
| SAFF clock after the later pulse end | at least 15 ps | 27.9 | 22.4 | 32.7 | detector bench, schematic |
| vote change to the capturing DIVCLK edge, least over 2.5, 4.0, 5.0 GHz | at least 100 ps | 111.1 | 116.3 | 109.2 | clocking bench, schematic, with the routed controller's clock latency |
| capturing DIVCLK edge to the next vote change | at least 100 ps | 1472.6 | 1456.7 | 1478.1 | clocking bench, schematic |
| vote freshness (UPDATE to MID, EARLY to the rank) | at least 20 ps | 137.9 | 32.8 | 149.2 | clocking bench, schematic |
| quarter error added by mismatch, 3 sigma, 8 seeds | at most 6 ps | 3.31 | 3.31 | 3.47 | mismatch bench, schematic (forty seeds below) |
| ripple jitter, slave and buffer, 4.0 GHz | at most 3 ps pp at ss | | 2.43 | | ripple bench, schematic |
| lock from reset at 2.5 GHz, worst of 32 starts | at most 1.5 us | 0.189 | 0.189 | 0.189 | model bench, model |
| rates locked on the fundamental within 4 ps | 6 of 6 | 6 | 6 | 6 | model bench, model |
| quiet-line assertion failures over 100 presets and rate changes | 0 | 3 | 164 | 3 | model bench, model; missed, pending |
| of those 100 runs, not locked on the fundamental within 4 ps | 0 | 0 | 0 | 0 | model bench, model |
| quarter error with LOCK high after a 5% rate step | within 4 ps | 3.86 | 4.40 | 3.68 | model bench, model; missed at ss, pending |
| closed loop locks after a 4 ps CLKB step | 1 | 1 | 1 | 1 | loop bench: tt whole loop on schematic; ss and ff model settling run and schematic lock-point runs |
| static quarter-phase error at 4.0 GHz | within 4 ps | -1.27 | -2.18 | -0.80 | loop bench, schematic, the slave with the code held at the bracketing pair, 0.75 ps step |
| analog power at 4.0 GHz | at most 2 mW at tt | 0.400 | | | loop bench, schematic |
| model against transistors, settling after the 4 ps step | within 20% | 9.3 | | | loop bench, model and schematic |
| cycles in which lines A and S differ | 0 | 0 | 0 | 0 | loop bench, schematic |
| logic bench failures, calibration failure flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic bench, RTL around the model (no corner) |
| controller: route violations, DIVCLK period, derate | 0, at most 1600 ps, at least 5% | 0, 1600, 5 | | | flow bench, routed layout (no corner) |
| controller: setup and hold slack at the library's slow corner | at least 0 | 21.70, 44.39 ps | | | flow bench, routed layout |
| controller: setup and hold slack at the library's fast corner | at least 0 | 38.00, 8.95 ps | | | flow bench, routed layout |
| random jitter added by the slave path (stretch) | at most 0.3 ps rms | 0.191 | 0.320 | 0.130 | noise bench, schematic, an estimate from device noise and sensitivity |

In that run the whole tt loop settles on 224/225 and the model on 223/224, one code apart, so the
agreement is printed (the model settles 9.3% later). The held runs at 0.75 ps bracket the tt lock point on
226/227, the loop's pair moved by the two codes that the preset runs at the two steps predict. The ss
fallback brackets its lock point on 92/93, two moves from the model's 90/91, in four held runs, and the ff
fallback on the model's own pair, 400/401, in two (design note on where the model balances). The quiet-line count and the rate-step error at ss are missed after three recorded attempts each,
and the noise estimate misses the stretch row at ss; all three are listed in `signoff/pending`. The four
[[fault]] entries, all caught: the vote rule without LATE (logic bench), a divider stage clocked from the
wrong toggle (divider bench), the fine loads' metal part grounded (model bench's rates row) and the DIVCLK
period in the flow's constraints set for the slowest rate (flow bench's period row).
`doc/lock_transient.png`, `doc/tuning_curve.png` and `doc/jitter_by_source.png` were redrawn from this run's
tt loop, line and noise folders.

Release run: `signoff run signoff/strobe.toml --release`, once, on the clean clone of 289200a on
2026-12-22, printed `FAIL  spec  36 of 37 items passed`, `fail line_time_step: 1.4696 ps (at most 0.3) at ff`
(the open row), `PASS  faults  4 of 4 items passed`, `PASS  lock`, and as its last line
`SIGNOFF FAIL strobe (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs,
reference, rebuilt, goals`, exit 1. The time-step row has been met since, but a release takes nothing
open, so no release is cut while `strobe:spec:model_quiet_line` and `strobe:spec:model_rate_step_error`
stand in `signoff/pending`. No release run has been made since 289200a.

Controller area from the flow: die 377.8 µm², 122.5 µm² of 959 logic cells. Analog core, estimated from
its devices on the kit's grid (`make area`, ss, revision 1ae46ba): 88.21 µm², of which 44.10 µm² are devices
and the rest an assumed factor of two for wiring (design note on the core's area).

In the ss and ff fallback each held-code run reads the one vote that the rank takes in its frame, as the
controller would. Every held run of a bracket uses the deck's trap integration, and one that stops fails the
bench; Gear read the master 1.7 ps longer at the same code (design note on the unloaded controller pins).

### Longer runs

Doubled wire (cwire = 0.3 fF on every local net), `make wire2` and `make loop-wire2` on 2026-12-22 with the
circuits of revision 19816a0, schematic (the detector and clocking benches ran before that commit on the
same detector and clocking circuits). The fine loads' capacitors have been 3% smaller since a78ba18, and these
runs have not been repeated. Binding rows only, worst corner where a row holds at every corner:

| row | limit | doubled wire | met |
|---|---|---|---|
| half-line delay, lowest code | at most 45 ps | 51.0 ps at ss (35.8 tt, 26.0 ff) | no |
| half-line delay, highest code | at least 110 ps | 144.5 ps at ff | yes |
| coarse step at ss | at most 18.75 ps | 14.90 ps | yes |
| fine full scale | 1.3 to 1.5 | 1.04 ss, 1.07 tt, 1.07 ff | no |
| MID edge to the taps settled at ss | at most 50 ps | 45.2 ps | yes |
| extra MID edges after a load | 0 | 0 at every corner | yes |
| retimer QA settle, glitches, gated load | 50 ps, 0, 1 | 46.5 ps at ss, 0, 1 | yes |
| LATE, HARM and divider checks | 1 | 1 at every corner | yes |
| detector dead zone, sign reach, precharge | 1, 55, 45 ps | 0.05, 70, 41.07 ps at ss | yes |
| SAFF clock margin | at least 15 ps | 43.9 ps at ss | yes |
| ripple jitter at ss | at most 3 ps | 3.03 ps | no |
| closed loop, tt (whole loop) | locked, within 4 ps, 2 mW, 20% | locked, -0.35 ps, 0.41 mW, -4.7% | yes |
| closed loop, ff (whole loop) | locked, within 4 ps | locked, -0.23 ps, 0.49 mW, agreement -6.2% | yes |
| closed loop, ss (whole loop) | locked | no figure: the model bench's line table stopped with "timestep too small" | no |

Mismatch, `make mismatch` (forty seeds, 20 mV a device, 2.5 GHz, schematic) on 2026-12-23 at revision
7c5513b, with the detector's REF and FB pins on one input stage each and its flip read at the pins. The
quarter error meets 6 ps at three sigma at every corner. Sigma in ps. The last line is the architecture's
budget, which gives the skew and offset 1.5 ps together (0.98, 1.41 and 0.73 ps here).

| corner | A | B | S | receiver skew | detector offset | buffer | quarter error, 3 sigma | STROBE error, 3 sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 0.71 | 0.78 | 0.76 | 0.49 | 0.85 | 0.85 | 2.87 | 3.35 |
| ss | 0.87 | 1.02 | 0.85 | 0.51 | 1.32 | 1.23 | 3.54 | 4.99 |
| ff | 0.74 | 0.67 | 0.74 | 0.40 | 0.61 | 0.58 | 2.80 | 3.07 |
| budget | 1.2 | 1.2 | 1.0 | 1.5 | 1.5 | | 4.5 | |

The mean quarter error is -0.51, -0.84 and -0.34 ps at tt, ss and ff. An earlier forty-seed run at c9d554d,
on the windowed detector before its pin-load revision and with the flip read at the sources, gave 2.91,
3.68 and 2.80 ps, with detector offsets of 0.52, 0.85 and 0.32 ps. The line terms are the same in both
runs, seed for seed.

The STROBE error adds the output buffer's spread, which no row judges. The method, the eight-seed figures
and the run times are in `doc/notes/mismatch.rst`.

Crossings of the specification's ranges, `make crossings` on 2026-12-22 with the circuits of 19816a0
(schematic): slow process at -40 C, fast process at 125 C and 0.665 V, and the passives at 0.85 with slow and
1.15 with fast transistors. Every row of the line, retimer, clocking and detector benches is met there except
the fine full scale (1.64, 1.24, 1.23 and 1.52) and the time-step check. The ripple deck finds no operating
point at ss and -40 C nor at ff with passives at 1.15, and reads 2.29 ps and 1.50 ps at the other two. These
are listed in `signoff/pending`.

`make loop-corners` ran the whole transistor loop at ss and ff on 2026-12-24 at revision 973d45c (schematic,
the loop at a 2 ps maximum step, the quarter error from the slave over the last votes at that step). The target
exited with an error, because the ss agreement is not printed when the pairs differ. The ss figure below
compares the two settling times of the table, and misses the specification's 20% (`model_agreement_corners`
in `signoff/pending`). At c98d8e8 the whole ss loop ran again and applied no preset, because the transistor
divider at ss comes up at a DIVCLK phase that the bench's register writes miss, so it gave no figure
(`loop_preset_divclk_phase` in `signoff/pending`); the table keeps 973d45c's figures:

| figure | ss | ff |
|---|---|---|
| locked | 1 | 1 |
| transistor pair, settling after the step | 91/92, 14.94 ns | 394/395, 27.91 ns |
| model pair, settling after the step | 89/90, 19.97 ns | 393/394, 29.94 ns |
| model against transistors, settling | +34%, missed (pairs two codes apart) | +7.27% (met) |
| quarter error, 2 ps step | -2.06 ps | -0.67 ps |
| analog power | 0.356 mW | 0.474 mW |
| loop CPU, simulated time | 1,674 s, 50.27 ns | 2,344 s, 63.25 ns |
| bench CPU | 2,146 s | 2,789 s |

The ss loop takes under 30 minutes of one core, but with it whole a two-core CI run of 0be4170 was on course for
over 120 minutes, after which a run does not land, so CI keeps the fallback at ss as at ff (`loop_whole_ss` in
`signoff/pending`, design note on CI run time). At ss the
model balances two codes below the transistors, because the detector fit's REF edge is faster than CLKBI's
in the core (design note on where the model balances). Before that, at 39fc1a3, the model's agreement missed
at both corners (+27.4% and +23.9%).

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
kit under `$PDK_ROOT/asap7`, OpenROAD, Yosys and KLayout with OpenROAD-flow-scripts and its asap7 platform at
`$FLOW_HOME` (the flow bench, also `make flow`), and `signoff`, the sign-off command. `signoff run signoff/strobe.toml` prints a
verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. `make noise-plot`, `make detector-plot`, `make tuning`, `make area` and `make flow` run
one bench outside the sign-off and redraw its plot or print its figures. CI (`.ci/run`) installs the Python packages, runs `make`, `make test` and then
`signoff run` on every configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, the analog blocks and the core `dll_core` |
| `benches/` | ngspice decks for the block benches, and the strobe load |
| `rtl/` | the controller and its d_cosim wrapper |
| `flow/` | the controller's ORFS configuration, constraints, flow script and timing report |
| `model/` | the real-number model of each block and its runner |
| `scripts/` | the command benches and their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the controller, with their inputs in `tests/cases/` |
| `doc/` | design review table, design notes and plots |
