# zarc

zarc characterises sky130_fd_sc_hd sequential cells from its own ngspice runs of the kit's transistor netlists. It is built for ring oscillators whose stages are joined by long metal runs, where NLDM tables, ramp-based effective capacitance and tp = 0.69 Req CL all fail. Every number zarc writes comes from a simulation it ran itself. No table is copied from a shipped library.

Today zarc characterises the clock gates sky130_fd_sc_hd__dlclkp_1 and sky130_fd_sc_hd__dlclkp_4, the latch sky130_fd_sc_hd__dlxbn_1 and the flip-flop sky130_fd_sc_hd__dfxtp_4 into NLDM Liberty libraries. The tt and ff libraries hold all four. At ss, dlclkp_1, dlxbn_1 and dfxtp_4 miss the kit-median bound, so the ss library holds dlclkp_4 alone and `signoff/pending` lists the other three. It also builds a current-source model of every arc of the six cells: CLK to GCLK of dlclkp_1, dlclkp_4 and sdlclkp_2, D to Q_N and D to Q of dlxbn_1, and CLK to Q of dfxtp_4 and dfrtp_2. It holds each model and the first-order Req baseline against stage cases in ngspice. It reduces each wire to a pi and to the Elmore lump by moments and solves the current-source models into them. It chains the models around rings of 3, 5 and 7 stages and holds their periods and stage delays against the whole rings in ngspice. It writes each ring's wires as SPEF and its stage delays as SDF, and times the rings in OpenSTA beside the models. It writes each model as an ngspice subcircuit and plays it back against the transistor netlists. Yosys maps a small design onto zarc's library. The Liberty views of sdlclkp_2 and dfrtp_2, and the constraints and internal power of every cell, are planned. `signoff/pending` lists every part that is not built yet.

## Getting started

On a fresh machine with the tools of Requirements on your PATH and `PDK_ROOT` set, you type two commands from the project's folder.

```
make run
make test
```

`make run` installs the Python packages into `.venv`, builds the current-source model of every arc at tt, characterises every cell that has a Liberty view into `build/liberty/zarc_tt_025C_1v80.lib`, and predicts the three rings of `tests/cases/rings/`. The rings are held against the whole rings in ngspice and timed in OpenSTA from the SPEF and SDF that zarc writes beside the report, `build/report/rings/tt/summary.txt`. Its last two lines name the library and the ring report. `make test` runs the tests, which write only to temporary folders.

| command | time on this machine, 2 cores, empty cache |
|---|---|
| `make run` | 12.4 min (743 s) |
| `make test` | 3.0 min (177 s), and 36 s more to install where `make run` has not |

Both were timed pinned to 2 of this machine's cores with `taskset`, `make run` on a fresh clone of 2f937ed and `make test` (971 tests) in the CI run of 36c2a5d. The library took 331 s of that `make run` and the rings 205 s, before the decks read the models as the lines of their section. A second `make run` takes its ngspice results from `build/cache/` and runs only what changed.

## Design

Data moves in one direction.

1. `kit.py` finds the kit's netlist, device models and Liberty file for a corner. It reads the nine measurement thresholds from the header of the kit's Liberty file, and the table index and `max_capacitance` of each arc.
2. Deck templates in `src/zarc/decks/` are filled in and handed to the runner.
3. The runner (`runner.py`) runs each deck in batch mode in its own folder, one single-threaded ngspice at a time per worker. It hashes the expanded deck with every file the deck reads and the ngspice version, and keeps results in `build/cache/`. A failed run raises an error that names the deck and its log, and is never cached. Where an included subcircuit names its table files without a folder, the runner sets `NGSPICE_INPUT_DIR` to that subcircuit's folder for the run, so ngspice reads the tables that the hash took.
   Each deck reads the kit's device models as the lines of the corner's section of `sky130.lib.spice`, every included file named by its absolute path, and not through a `.lib` line. ngspice 45 reads the files of every section of a `.lib` file before it takes the one named. On dlclkp_1's fitting deck at tt that load took 10.0 s of the run's 10.4 s, against 0.77 s for the section's own lines, with every sample of the nine transients the same. `tests/test_kit.py` runs an inverter both ways and compares every sample. signoff's model header reads the section the same way.
4. `raw.py` reads ngspice's binary raw files. `measure.py` finds crossings, delays, slews and charges on the waveforms.
5. The Liberty characteriser (`liberty/`) simulates the kit's index, checks the centre of every table cell and refines the index where bilinear interpolation misses ngspice by more than 2.5% or 1 ps.
6. The writer produces the Liberty file. A cell or arc whose tables still miss after refinement is left out only where `signoff/pending` names it with its measured error. Any other miss fails the build, and no library is written.

Cell pins, functions, storage nodes and side states are kept in `src/zarc/cells.toml`. The Liberty functions, the statetable and the clock-gating attributes are generated from it.

The stage cases and the two stage models use four more parts.

1. `wire/ladder.py` builds a uniform RC ladder for a wire class and length. R and C per um come from the kit's nominal technology LEF (`RESISTANCE RPERSQ`, `CAPACITANCE CPERSQDIST`, `EDGECAPACITANCE` and the layer's `WIDTH`).
2. `csm/stages.py` splits a cell's netlist into channel-connected components and finds the chain of an arc. For a clock gate this is the NAND on CLK (with M0 held) and the output inverter. For dlxbn_1 D to Q_N it is the D inverter, the clocked inverter, two inverters and the driver, with no middle. D to Q leaves one inverter earlier. A gate that the side state sets through an inverter, such as a latch's internal clock, is held at the level that inverter gives. The feedback gate of the open latch is held low, because it sits in series with a clock device that is off. For the flip-flops the chain is the CLK inverter, then a middle, then the inverter that drives the output stage's gate, and the driver. `csm/tables.py` takes each stage's DC table I(vin, vout) by a nested `.dc` sweep in a copy of the netlist whose internal nodes are brought out as ports, written to `build/netlists/`. Every other gate input is forced, and a sweep fails when a held node leaves its rail by more than 10% of vdd.
3. `baseline.py` is the first-order analysis of "Digital Integrated Circuits", Section 5.4.2. Each stage's Req is the average of V/I of its switching network over the half swing, read from its DC table. Its C is the small-signal capacitance of its output node, averaged over the half swing, with the gate-drain coupling to its input counted twice. The load at the output pin is the wire's capacitance plus the receiver's pin capacitance, lumped. The stage delay is 0.69 Req C summed over the stages, and the output slew is ln(4) Req C of the last stage.
4. `csm/` is the current-source model. `build.py` takes each stage's DC table from `tables.py` and runs nine fitting ramps (three slews by three loads of the kit's index) with every path node probed. `fit.py` fits the capacitances of each input edge by bounded linear least squares on the node currents and the input source's current, with no ODE solved. Each capacitance is piecewise linear in a node voltage at five breakpoints from 0 to vdd: the input pin's and each node's in its own voltage, and each Miller coupling in the voltage of its stage's output. One confirming solve of each fitting edge is stored with the model. `solve.py` integrates a stage against a sampled input with its own Radau IIA of order 5, which takes scipy's Newton iteration, error estimate and step control, the project's own bilinear lookup and its exact Jacobian, at rtol 1e-4 and atol 1e-5 V, and takes crossings from the dense output. Each step ends on the next sample time of the input, where its slope jumps, and the step size, Jacobian and factorisations carry across it. `tests/test_csm_solve_models.py` holds a copy of the scipy integration that this replaced, one `solve_ivp` for each sample interval, and in a run on 5d6ef41 found every arc's stage delay within 22.3 fs of it, each solve 2.5 to 4.4 times faster. `model.py` stores a model as an `.npz` file with a JSON header, reads it once and solves many points. The load of a stage case is the RC ladder with the receiver stage of the next cell at its far end.
   A flip-flop's middle (`middle.py`: the second clock inverter and the slave latch) has no DC table. Ramp transients with every storage node set by `.ic` give its output as a step between the stored levels with a delay and a first-order lag, tabulated for each Q edge against the slew of the CLK inverter's output. Each Q edge has a deck of one flip-flop, with a transient for each of the kit's seven CLK slews. The lag is matched from the 50% crossing to 90% of the swing, where the next stage switches. `clocked.py` solves the CLK inverter first, builds the middle's waveform from its crossing and slew, and drives the rest of the chain with it. The CLK inverter's capacitances are fitted once for each D level, on the fitting runs of that level, and the level of the output edge picks them. The capacitances after the middle are fitted on the runs of both levels, without an input current, since no source drives the slave's node.
5. `wire/reduce.py` reduces a ladder, with the receiver's pin capacitance at its far end, by the moments y1, y2 and y3 of its driving-point admittance and the first two moments of its far end's transfer. The pi (O'Brien and Savarino) has C2 = y2²/y3 at the far end, C1 = y1 - C2 at the near end and R = -y3²/y2³ between them. The Elmore lump puts all of y1 at the driver. For the pi, the far end follows the near end through 1 / (1 + a1 s + a2 s²), with a1 = -m1 and a2 = m1² - m2 matched to the transfer moments. For the Elmore lump it follows through one pole at the Elmore delay. The solver carries this transfer as two extra states that draw no current from the near end.

## Requirements

You need these on your PATH:

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| `sta` (OpenSTA) | times the rings from their SPEF and SDF, and reads the Liberty files through `signoff` |
| `yosys` | reads the Liberty files through `signoff` |
| `signoff` | the project's sign-off |
| Python 3.11 | zarc itself |

Set `PDK_ROOT` to the folder that holds `sky130A`. zarc uses the device models in `$PDK_ROOT/sky130A/libs.tech/combined` and the cell netlists in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice`, the same files that `signoff` simulates.

The Python packages are numpy, scipy, spicelib, matplotlib and pytest. The Makefile installs them into `.venv` on first use.

## Use

Each build follows a sign-off configuration in `signoff/`, which names the cells, the corners and the path of each library.

| command | configuration | cells and corners | writes |
|---|---|---|---|
| `make run` | `zarc_full.toml` | every cell whose Liberty view cells.toml describes, at `CORNER` (default tt), then the three rings from the current-source models of every arc | `build/liberty/`, `build/csm/`, `build/report/rings/` |
| `make ci` | `zarc.toml`, `zarc_corners.toml` | the CI sample: dlclkp_1 and dlxbn_1 at tt, dlclkp_1 at ff (at ss it is left out and not characterised); the current-source models of every arc at tt, and of dlclkp_1, dlclkp_4 and dlxbn_1 at ss and ff; the Yosys mapping of the latch | `build/ci/liberty/`, `build/csm/`, `build/ci/yosys/` |
| `make release` | `zarc_full.toml` | every cell at every corner and the current-source models, then `signoff run --release` | `build/liberty/`, `build/csm/` |

`make release` writes one library for each corner. A cell that misses at a corner is left out of that corner's library, and `signoff/pending` gives its measured error. The kit medians are from `signoff run signoff/zarc_full.toml --only reference` on the libraries that `zarc lib` built at 023f647, with dlclkp_1, dlxbn_1 and dfxtp_4 left out at ss.

| corner | library | cells | kit median |
|---|---|---|---|
| tt | `zarc_tt_025C_1v80.lib` | dlclkp_1, dlclkp_4, dlxbn_1, dfxtp_4 | 16.52% |
| ss | `zarc_ss_100C_1v60.lib` | dlclkp_4 | 24.69% |
| ff | `zarc_ff_n40C_1v95.lib` | dlclkp_1, dlclkp_4, dlxbn_1, dfxtp_4 | 11.46% |

At ss every arc of the four cells passes signoff's arcs check, and every delay and slew table runs faster than the kit's ss table at its median. So the kit's ss tables and the transistor netlists at ss disagree, by 23.7% to 43.4% at the median for the delays of dlxbn_1 and dfxtp_4.

Build the default library at tt and predict the rings with it:

```
make run
```

It writes `build/liberty/zarc_tt_025C_1v80.lib` and a report beside it, `build/liberty/zarc_tt_025C_1v80.json`, with the index, the worst centre-check error of each table, the pin capacitances and the leakage of every state. A cell of the configuration that cells.toml does not describe yet is skipped only where `signoff/pending` lists it, and the build says so. It then builds the current-source models at the corner and predicts the three rings of `tests/cases/rings/`, as the Rings section describes, into `build/report/rings/CORNER/`. The last two lines say where the library and the ring report are.

`make release` fails while anything of the product stands in `signoff/pending`, because a release allows no open item but a left-out cell.

The command underneath is `zarc lib --config signoff/NAME.toml`. Add `--corner` to build one corner and `--cells` to build some of the configuration's cells while you work. A cell that `signoff/pending` leaves out at a corner is characterised again and then left out, so its row can be checked against a new run. `--skip-left-out` characterises no such cell and says so in one line for each, which `make ci` uses.

### Latch and flip-flop

cells.toml describes dlxbn_1 by a `latch` group, enabled while GATE_N is low, and dfxtp_4 by an `ff` group clocked on the rising edge of CLK. The writer gives their outputs a `function` in the group's state variables, IQ and IQ_N.

| cell | arc | timing type | sense | side state |
|---|---|---|---|---|
| dlxbn_1 | D to Q, D to Q_N | combinational | positive, negative | GATE_N low, the latch open |
| dlxbn_1 | GATE_N to Q, GATE_N to Q_N | falling_edge | non_unate | D at each level, the opposite value stored |
| dfxtp_4 | CLK to Q | rising_edge | non_unate | D at each level, the opposite value in both latches |

An edge-triggered arc takes each output edge from runs of its own. The clock makes one edge from the other rail, D is tied to the level that gives the output edge, and `.ic` sets the stored values that the edge leaves. The run fails unless the output starts at the other rail and settles. A point's delay and transition of each edge come from the run of that edge, and where an arc has more than one side state, each table keeps the slowest. The GATE_N arcs have no current-source model, since a ring passes through the open latch's D arcs.

The leakage states of dfxtp_4 come from a table of its master and slave latches in cells.toml. Its complements give the level of each latch's second node, MASTER_N and IQ_N.

Every table of both cells met the centre check on the kit's index, with no refinement. In the CI run of 6539e9c, whose sample still held dfxtp_4, signoff passed all 64 arc items of the sample, and its reference item gave a kit median of 18.06% for the library against the 25% bound. By cell, from signoff's table of that run:

| cell | table entries | median difference from the kit's tables |
|---|---|---|
| dlclkp_1 | 252 | 13.81% |
| dlxbn_1 | 784 | 18.09% |
| dfxtp_4 | 196 | 25.22% |

The kit's CLK to Q of dfxtp_4 is slower than ngspice on its netlist, by 108 ps on the fall at the first grid point, so its own median passes 25%. signoff's bound holds the library's median.

A test times GATE_N to Q at one grid point through the characteriser's decks and through a plain transient written apart from the template. The rise took 319.03 ps and 319.02 ps, the fall 223.98 ps in both.

Run the tests:

```
make test
```

The tests share one build folder for the session. A test module lists its long decks in `EARLY_DECKS`, and `tests/conftest.py` runs them at the start on every core, in a process of its own that holds their locks, while the modules without such decks run first. A test that asks the shared runner for one of them finds it cached or waits for it. The runner's own tests keep their fresh build folders.

Build the current-source models of every described cell at every corner into `build/csm/CORNER/`:

```
make csm
```

The build runs a deck for each stage's DC sweep, one for each arc's fitting ramps (a flip-flop has one for each D level) and one for each Q edge of a flip-flop's middle. Each deck holds one copy of its cell and changes its stimulus between transients. A deck that two arcs share, such as the D inverter of dlxbn_1's two arcs, runs once. The confirming solves of the arcs run side by side, those with the most fitting edges first.

The build prints its cost and writes it to `build/csm/CORNER/report.json`: its wall time, the CPU time of each ngspice run it made, each arc's fit and confirming solves, and the time it spent building and reading decks. Each ngspice run loads the models once. A deck shared by two arcs counts for the first, and a deck taken from the cache counts nothing. This is `make ci-models` in the CI run of 36c2a5d, on 2 cores with nothing in the cache.

| arc | core-seconds | ngspice runs | of which ngspice | fitting and confirming |
|---|---|---|---|---|
| dlclkp_1 CLK to GCLK | 6.2 | 3 | 5.5 | 0.7 |
| dlclkp_4 CLK to GCLK | 9.6 | 3 | 8.7 | 0.9 |
| sdlclkp_2 CLK to GCLK | 7.1 | 3 | 6.4 | 0.7 |
| dlxbn_1 D to Q_N | 14.6 | 6 | 12.7 | 1.9 |
| dlxbn_1 D to Q | 6.6 | 2 | 5.3 | 1.3 |
| dfrtp_2 CLK to Q | 24.9 | 7 | 22.9 | 2.0 |
| dfxtp_4 CLK to Q | 25.9 | 7 | 24.3 | 1.5 |

With 3.8 s of building and reading decks the build took 98.6 core-seconds, 14.1 an arc, in 54.8 s of wall time. At the start of this change, `zarc csm` at tt took 226 s of wall time on 2 cores of this machine.

The architecture asks for every DC sweep of a corner in one deck, and for the fitting ramps of several arcs to share decks, so that one model load serves them all. Once the models load in 0.77 s, copies of a cell side by side in one deck cost more CPU than the loads they save. These runs at tt compare the two layouts:

| decks | CPU |
|---|---|
| the corner's 18 distinct DC sweeps in one deck | 51.4 s |
| the same 18 sweeps, a deck each | 27.6 s |
| dfxtp_4's middle, 14 flip-flops in one transient | 20.5 s of analysis and 6.0 s of expansion |
| dfxtp_4's middle, one flip-flop in one transient | 0.67 s of analysis and 0.24 s of expansion |

The shared sweep's tables also differed from those of a deck each by up to 7.9e-4 of each table's largest current, at ngspice's default tolerances. The build therefore keeps one copy of a cell to a deck.

Run the stage cases against them and against the baseline at tt. `make stages` builds the models of its corner first:

```
make stages
```

`CORNER=ss make stages` runs them at ss, with the limits of `signoff/zarc_corners.toml`. At ss and ff it runs only the cases whose cell under test and receiver are both among dlclkp_1, dlclkp_4 and dlxbn_1, whose models CI builds at every corner.

Each case in `tests/cases/stages/` is one TOML file. It names an upstream cell and its input ramp, the upstream wire, the cell under test with its arc and side pins, the wire it drives and the receiver pin at the far end. The upstream wire's tail is the only stimulus of the cell under test. The reference runs the whole case in ngspice at a 2 ps maximum step, with every clock gate's M0 set by `.ic`. A flip-flop's case ties D to one level and sets both latches by `.ic`, so Q takes that level at the rising CLK edge, and only that edge is measured. Each flip-flop has a case for each D level in each wire class. The waveforms stay in `build/cache/`, and nothing of them is committed.

The receiver can be any input pin that starts a modelled arc: CLK of the five clocked cells, or D of dlxbn_1. In the current-source model it is the first stage of that arc's model. Where the arc has more than one side state, as a flip-flop's CLK has, the case's `[receiver]` gives `side_pins`:

```toml
[receiver]
cell = "sky130_fd_sc_hd__dfrtp_2"
pin = "CLK"
side_pins = { D = 1, RESET_B = 1 }
```

The reference ties these pins and sets the stored values that go with them by `.ic`. A flip-flop's model holds a first stage fitted in the state of each D level, and the receiver takes the one of its case. The baseline and the wire reductions lump the receiver's pin capacitance, which one deck takes as charge over swing, with each receiver held as its cases hold it. A case is refused with a message where the receiver needs side pins and has none, names an unknown side pin, ends at a pin that starts no modelled arc (such as dlxbn_1 GATE_N), or holds a state that the arc does not define (such as RESET_B low). A flip-flop receiver must see its rising CLK edge first, since its stored values are those before that edge. The upstream arc must follow its input's edge, because the reference takes the source's rise as the input's rise.

The command writes these files to `build/report/stages/tt/`:

| file | content |
|---|---|
| `references.csv` | cell, wire and stage delay, output and far-end slew of each case and edge, from ngspice |
| `errors.csv` | both models against each reference: case, edge, figure, reference, model, error in ps and % |
| `histograms/` | a histogram of the stage-delay and far-end slew errors for each model, cell, arc and wire class |
| `slew_table.csv` | output rise and fall times against input ramps of 1 to 20 ns and the kit's index slews, from ngspice, beside the baseline's prediction, for the arcs whose output edge follows the input edge |
| `summary.txt` | what the command prints |

It prints the slew table, the median and worst error of each model, arc and wire class, and three figures. Each is the largest, over every point, of the point's error over its own bound (5% or 2 ps, whichever is larger).

| figure | model | judged by |
|---|---|---|
| `csm_delay_ratio` | current-source model, stage delay | `spec:csm_stage_delay`, at most 1 |
| `csm_slew_ratio` | current-source model, far-end slew | `spec:csm_stage_slew`, at most 1 |
| `baseline_delay_ratio` | Req baseline, stage delay | printed only |

A point whose solve has no crossing, or a negative delay, is a failed point. The command then prints its message and leaves both current-source figures without a value, so their rows fail. An arc under test is left out only where `signoff/pending` lists `csm:CELL/CORNER/ARC` with its measured error.

The baseline ignores the input slope and lumps the wire, which is why it misses. A flip-flop's middle has no DC table, so the baseline takes the middle's delay from the current-source model at the slew that the baseline gives the CLK inverter. The slew table shows the first. dlclkp_1's output rise time at 8.7 fF goes from 100 ps with a 0.01 ns input slew to 220 ps with a 20 ns input ramp, while the baseline gives 149 ps for every input.

These are the errors at tt against ngspice, from `make stages` on the change that added the latch and flip-flop models. Each point is one case and one measured edge. The baseline runs on the same points.

| arc | wire class | points | model stage delay, median and worst | baseline stage delay, median and worst | model far-end slew, median and worst |
|---|---|---|---|---|---|
| dlclkp_1 CLK to GCLK | resistive (li1) | 8 | 0.48%, -2.04% | 52.71%, -74.58% | 0.29%, +1.42% |
| dlclkp_1 CLK to GCLK | intermediate (met1) | 6 | 0.40%, -1.70% | 25.85%, -46.23% | 0.15%, +0.39% |
| dlclkp_1 CLK to GCLK | capacitive (met3) | 6 | 0.21%, -1.15% | 15.81%, -38.00% | 0.19%, +0.28% |
| dlclkp_4 CLK to GCLK | resistive (li1) | 8 | 0.48%, -1.77% | 71.12%, -78.36% | 0.29%, +1.06% |
| dlclkp_4 CLK to GCLK | intermediate (met1) | 6 | 0.73%, -1.83% | 55.85%, -68.60% | 0.44%, -1.52% |
| dlclkp_4 CLK to GCLK | capacitive (met3) | 6 | 0.67%, -1.75% | 53.20%, -62.66% | 0.36%, -1.50% |
| sdlclkp_2 CLK to GCLK | resistive (li1) | 4 | 0.50%, -1.53% | 58.53%, -75.17% | 0.18%, +0.59% |
| sdlclkp_2 CLK to GCLK | intermediate (met1) | 2 | 0.32%, -0.61% | 24.20%, -28.20% | 0.15%, +0.21% |
| sdlclkp_2 CLK to GCLK | capacitive (met3) | 2 | 0.36%, -0.67% | 27.26%, -33.54% | 0.12%, +0.14% |
| dlxbn_1 D to Q_N | resistive (li1) | 4 | 1.78%, -3.53% | 46.57%, -57.57% | 0.73%, +1.55% |
| dlxbn_1 D to Q_N | intermediate (met1) | 2 | 1.30%, -2.16% | 19.39%, -24.73% | 0.18%, +0.30% |
| dlxbn_1 D to Q_N | capacitive (met3) | 2 | 0.86%, -1.43% | 11.17%, -15.75% | 0.10%, +0.17% |
| dlxbn_1 D to Q | resistive (li1) | 4 | 2.00%, -3.33% | 45.96%, -67.97% | 0.13%, +0.50% |
| dlxbn_1 D to Q | intermediate (met1) | 2 | 2.39%, -3.82% | 38.34%, -50.30% | 0.26%, +0.39% |
| dlxbn_1 D to Q | capacitive (met3) | 2 | 1.58%, -2.35% | 24.57%, -30.57% | 0.25%, +0.38% |
| dfxtp_4 CLK to Q | resistive (li1) | 4 | 0.60%, -1.28% | 54.90%, -67.35% | 0.43%, +0.82% |
| dfxtp_4 CLK to Q | intermediate (met1) | 2 | 0.54%, -0.95% | 34.02%, -34.76% | 0.76%, -1.36% |
| dfxtp_4 CLK to Q | capacitive (met3) | 2 | 0.34%, -0.62% | 24.82%, -27.12% | 0.22%, -0.26% |
| dfrtp_2 CLK to Q | resistive (li1) | 2 | 0.77%, -1.49% | 58.74%, -58.97% | 0.19%, +0.26% |
| dfrtp_2 CLK to Q | intermediate (met1) | 2 | 1.77%, -2.89% | 44.10%, -44.97% | 0.57%, -0.99% |
| dfrtp_2 CLK to Q | capacitive (met3) | 2 | 0.66%, -0.89% | 23.60%, -27.14% | 0.16%, +0.19% |

The same command gave these figures at each corner, with the kit's device models. At ss and ff it ran the cases of dlclkp_1, dlclkp_4 and dlxbn_1 only, as CI does.

| corner | cases | `csm_delay_ratio` | `csm_slew_ratio` | `baseline_delay_ratio` | median solve |
|---|---|---|---|---|---|
| tt | 54 | 0.765 | 0.310 | 15.7 | 0.32 s |
| ss | 36 | 0.769 | 0.365 | 15.2 | 0.26 s |
| ff | 36 | 0.633 | 0.647 | 15.8 | 0.25 s |

Those solve times came from scipy's Radau. With the solver's own Radau stepper, signoff's stages bench at tt in the CI run of 36c2a5d gave a median of 0.049 s of CPU over 94 solves and 0.112 s at the longest, with `csm_delay_ratio` 0.761 and `csm_slew_ratio` 0.310, within the 0.1 s budget of one core.

Eight of the cases at tt end at the CLK pin of a flip-flop, each wire class with both D levels among them. A clock gate or dlxbn_1 D to Q drives the wire. These are their errors from `zarc stages` and `zarc wires` at tt on the change that added them. Each point is one case and one edge.

| receiver | points | model stage delay, median and worst | model far-end slew | pi stage delay | pi far-end slew | baseline stage delay |
|---|---|---|---|---|---|---|
| dfxtp_4 CLK | 8 | 0.39%, -1.28% | 0.23%, -1.19% | 0.34%, +2.80% | 0.32%, -1.69% | 49.16%, -66.20% |
| dfrtp_2 CLK | 8 | 0.77%, -1.64% | 0.28%, -1.07% | 0.65%, +1.81% | 0.35%, -1.31% | 40.70%, -69.26% |

The D level of a flip-flop receiver changes little. dlclkp_1 into 300 um of li1 and the CLK of dfxtp_4 gives these stage delays, from the same run.

| edge | ngspice, D = 0 | ngspice, D = 1 | model, D = 0 | model, D = 1 |
|---|---|---|---|---|
| rise | 482.22 ps | 481.95 ps | 479.36 ps | 478.98 ps |
| fall | 406.07 ps | 406.07 ps | 405.27 ps | 405.29 ps |

The CLK pin's capacitance is 1.331 fF at both levels, within 0.002%.

### Reduced wires

Solve the current-source models into the pi and the Elmore reduction of every stage case's wire:

```
make wires
```

It builds the models of its corner first, runs the same references as `make stages` (from the cache, where those have run), and writes `errors.csv`, `histograms/`, `reductions.csv` (C1, R, C2, a1 and a2 of each case and edge) and `summary.txt` to `build/report/wires/tt/`. The pi is held to the stage bound on the resistive wires. The Elmore lump and the other wire classes are reported only.

The command also runs the longest resistive case on ladders of 16 and 64 segments side by side and prints the stage delays. It fails if the two differ by more than the stage bound, because the references would then not stand for the distributed wire.

| figure | reduction | judged by |
|---|---|---|
| `pi_delay_ratio` | pi, stage delay, resistive wires | `spec:pi_stage_delay`, at most 1 |
| `pi_slew_ratio` | pi, far-end slew, resistive wires | `spec:pi_far_slew`, at most 1 |
| `elmore_delay_ratio` | Elmore lump, stage delay, resistive wires | printed only |

These are the errors against ngspice on the full ladders, from `make wires` at tt on the change that added the latch and flip-flop models.

| arc | wire class | points | pi stage delay, median and worst | pi far-end slew | Elmore stage delay | Elmore far-end slew |
|---|---|---|---|---|---|---|
| dlclkp_1 CLK to GCLK | resistive (li1) | 8 | 1.65%, +2.82% | 1.10%, -3.79% | 14.21%, +19.57% | 3.99%, +7.34% |
| dlclkp_1 CLK to GCLK | intermediate (met1) | 6 | 0.53%, -1.42% | 0.38%, +0.84% | 2.69%, +8.12% | 1.70%, -2.78% |
| dlclkp_1 CLK to GCLK | capacitive (met3) | 6 | 0.43%, -0.99% | 0.24%, +0.51% | 0.78%, +2.13% | 0.55%, -0.78% |
| dlclkp_4 CLK to GCLK | resistive (li1) | 8 | 1.38%, +3.73% | 1.77%, -3.39% | 4.41%, +5.75% | 11.07%, +14.97% |
| dlclkp_4 CLK to GCLK | intermediate (met1) | 6 | 0.64%, -1.67% | 0.89%, -1.48% | 2.49%, +11.51% | 2.27%, -4.40% |
| dlclkp_4 CLK to GCLK | capacitive (met3) | 6 | 0.54%, -1.64% | 0.43%, -1.28% | 0.95%, +2.43% | 1.59%, -1.67% |
| sdlclkp_2 CLK to GCLK | resistive (li1) | 4 | 1.28%, +2.38% | 1.08%, -4.98% | 9.46%, +10.57% | 5.92%, +11.86% |
| sdlclkp_2 CLK to GCLK | intermediate (met1) | 2 | 0.47%, -0.50% | 0.17%, -0.33% | 4.87%, +6.48% | 2.33%, -2.79% |
| sdlclkp_2 CLK to GCLK | capacitive (met3) | 2 | 0.44%, -0.64% | 0.06%, +0.06% | 1.51%, +2.41% | 1.02%, -1.10% |
| dlxbn_1 D to Q_N | resistive (li1) | 4 | 0.57%, -2.81% | 2.19%, -2.37% | 4.95%, +14.22% | 3.59%, -7.43% |
| dlxbn_1 D to Q_N | intermediate (met1) | 2 | 1.12%, -1.84% | 0.20%, -0.30% | 1.29%, +1.50% | 1.68%, -1.68% |
| dlxbn_1 D to Q_N | capacitive (met3) | 2 | 0.70%, -1.13% | 0.10%, -0.19% | 0.31%, +0.45% | 0.66%, -0.68% |
| dlxbn_1 D to Q | resistive (li1) | 4 | 2.06%, -2.93% | 1.99%, -3.78% | 8.95%, +12.43% | 3.89%, -6.39% |
| dlxbn_1 D to Q | intermediate (met1) | 2 | 2.06%, -3.61% | 0.95%, +0.95% | 1.64%, -3.14% | 0.86%, -1.49% |
| dlxbn_1 D to Q | capacitive (met3) | 2 | 1.20%, -2.19% | 0.71%, +0.77% | 1.07%, -2.01% | 0.68%, -0.81% |
| dfxtp_4 CLK to Q | resistive (li1) | 4 | 0.85%, +2.37% | 1.08%, -1.71% | 1.92%, +2.59% | 7.38%, +14.99% |
| dfxtp_4 CLK to Q | intermediate (met1) | 2 | 0.46%, -0.90% | 0.86%, -1.32% | 3.49%, +4.19% | 3.13%, -4.11% |
| dfxtp_4 CLK to Q | capacitive (met3) | 2 | 0.34%, -0.57% | 0.13%, -0.16% | 1.94%, +2.66% | 1.71%, -1.80% |
| dfrtp_2 CLK to Q | resistive (li1) | 2 | 1.56%, +2.84% | 1.99%, -3.57% | 7.04%, +8.05% | 7.00%, +8.92% |
| dfrtp_2 CLK to Q | intermediate (met1) | 2 | 1.81%, -2.84% | 0.69%, -0.95% | 1.82%, -2.33% | 1.42%, -1.55% |
| dfrtp_2 CLK to Q | capacitive (met3) | 2 | 0.74%, -0.81% | 0.23%, +0.25% | 0.87%, +1.62% | 0.61%, -0.80% |

`make wires` gave these figures at each corner, with the kit's device models, on every case.

| corner | `pi_delay_ratio` | `pi_slew_ratio` | `elmore_delay_ratio` |
|---|---|---|---|
| tt | 0.746 | 0.996 | 3.91 |
| ss | 0.631 | 0.599 | 4.06 |
| ff | 0.773 | 0.927 | 3.91 |

At ff the far-end rise of sdlclkp_2 into 100 um of li1 through the pi is 5.08% fast, 1.016 of the bound, so sdlclkp_2 CLK to GCLK is left out of the wires bench at ff and `signoff/pending` lists it under `wires:`. The ff row above is without it. A row `wires:CELL/CORNER/ARC` with its measured error leaves an arc out of the wires bench alone, and `csm:CELL/CORNER/ARC` out of both benches. At tt the same edge sets `pi_slew_ratio`. Most of this error arises beyond the near end: the ngspice near-end waveform of dlclkp_1 into 100 um of li1, passed through the two poles with the receiver's pin capacitance lumped into the moments, already gives a far-end rise 3.7% fast.

On 300 um of li1 at tt the 16-segment ladder gives a stage delay 0.10 ps (rise) and 0.11 ps (fall) above the 64-segment one. The pi's far end runs late on li1 because two poles matched to a uniform line cross 50% at 0.389 RC, where the line itself crosses at 0.379 RC.

### Rings

Predict the rings of `tests/cases/rings/` from the current-source models and run each whole ring in ngspice:

```
make rings
```

A ring file lists its stages in order. Each gives a cell, a transparent arc with its side pins, and the wire from its output pin to the next stage's input pin. The last wire returns to stage 0.

```toml
[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q_N"
side_pins = { GATE_N = 0 }
wire = { class = "resistive", length_um = 150, segments = 8 }
```

A ring is refused with a message where its arcs give an even number of inversions, or where a stage is a flip-flop's CLK to Q, which no edge passes through. The three rings have 3, 5 and 7 stages, one wire class each. Together they hold every arc that a ring can pass through, and the 3-stage ring uses only dlclkp_1, dlclkp_4 and dlxbn_1, whose models CI builds at every corner.

The predictor (`src/zarc/ring/`) starts stage 0 with a rising ramp and solves one stage at a time, with the next stage's model as the receiver at the far end of its ladder. The far end's solved waveform is the next stage's input. Lap n starts at stage 0's input crossing of lap n - 1, and the loop stops once that lap time moves by less than 0.1 ps between laps n and n + 2, since like edges are two laps apart. After 12 laps it fails with the last movement. The period is the sum of the stage delays over the last two laps, one starting with each edge.

The reference (`src/zarc/cases/ring_reference.py`) runs the whole ring in ngspice at a 2 ps maximum step, with the same ladders, for 15 predicted periods plus one lap, rounded up to a whole ns. Every storage node and stage 0's input are set by `.ic`. A latch's stored value follows its statetable at the levels it starts with, and a value that the statetable keeps is the arc's held value. The run fails unless every storage node is within 10% of its rail at time zero and every stage input crosses vdd/2 at least 24 times. A run too short for that says so in its own message. The first 4 periods are dropped, and the rest must agree within 0.5%. Each stage delay runs from its input's 50% crossing to the next stage's input, for each edge, on the same run.

The command writes `errors.csv`, `histograms/` and `summary.txt` to `build/report/rings/tt/`. For each ring it prints the periods from zarc, from ngspice and from the Req baseline, each stage delay beside ngspice's, and the predictor's CPU time beside the reference's analysis CPU time. The predictor's time is the process time of its solves. The reference's is the CPU time of its ngspice process less that of the same deck without its analysis, which runs beside it. A reference that comes from the cache was not run in this call, so its ring prints that it was not timed instead of a ratio. Its two figures are these.

| figure | definition | judged by |
|---|---|---|
| `period_error_pct` | the largest absolute period error over the rings, in % of ngspice's period | `spec:ring_period`, at most 10 |
| `stage_delay_ratio` | the largest stage delay error over every stage and edge, over its bound (5% or 2 ps) | `spec:ring_stage_delay`, at most 1 |

A ring that does not converge, or whose reference fails, leaves both figures without a value. A ring is left out only where `signoff/pending` lists `rings:RING/CORNER` with its measured error.

These are the rings at tt from signoff's rings bench in the CI run of 36c2a5d, on 2 cores with nothing in the cache.

| ring | laps | zarc period | ngspice period | error | Req baseline error | worst stage ratio | predictor CPU | ngspice analysis CPU | speed ratio |
|---|---|---|---|---|---|---|---|---|---|
| ring3_li1 | 4 | 2367.53 ps | 2386.61 ps | -0.80% | -60.19% | 0.630 | 0.75 s | 13.61 s | 18.3 |
| ring5_met1 | 4 | 4969.73 ps | 5010.90 ps | -0.82% | -29.89% | 0.722 | 1.50 s | 66.56 s | 44.4 |
| ring7_met3 | 4 | 7877.79 ps | 7959.97 ps | -1.03% | -26.68% | 0.575 | 2.39 s | 142.03 s | 59.3 |

The architecture asks the predictor to be at least 20 times faster than the transistor-level ring. ring5_met1 and ring7_met3 meet that. ring3_li1, whose reference is the shortest, does not, and `signoff/pending` lists it under `budget:ring-speed`. Its ratio moves with both CPU times: the CI run of fbedba0 gave 25.8, from 0.67 s against 17.30 s.

From the third lap on, each stage's solve stops where the far end of the last solve of the same stage and edge settled within 0.1% of vdd of its rail, stretched by 10% and 0.1 ns, and not later than the cold stop. A solve whose far end settles later than 0.1 ns before that stop is solved again to the cold stop, and the prediction keeps a message of each such fallback. On the same inputs the learned stops save 0.5% to 3.2% of the solver's evaluations, because the integrator takes a few long steps once the far end has settled. The lap count weighs more. With the learned stops turned off, lap times still moved by up to 0.33 ps between like laps, from the solver's tolerance alone, which is the size of the 0.1 ps convergence limit, so a small change can move a ring between 4 and 6 laps.

The model runs about 1% fast on every ring. Most of it comes from the falling output of dlxbn_1 D to Q_N, which is 2.2% to 3.6% fast, as on the single stages.

#### OpenSTA on the rings

The rings bench also writes each predicted ring for OpenSTA, into `build/report/rings/tt/sta/RING/`:

- `RING.v`, a Verilog netlist of the ring opened at stage 0's input pin. Stage 0's input is the port `ring_in`, and the last wire ends at the port `ring_out`. Side pins are tied to their levels, except a latch's GATE_N, which goes to a port of its own name.
- `RING.spef`, one `*D_NET` a wire with its ladder. Each receiver pin carries zarc's measured pin capacitance on its `*CONN` line, the mean of its rise and fall. The node capacitances hold the wire alone, so OpenSTA adds each receiver's capacitance from its Liberty.
- `RING.sdf`, an `IOPATH` for each stage's cell arc and an `INTERCONNECT` for each wire, rise and fall, from the predictor's last two laps, in ps to three decimals.

The Tcl scripts in `tcl/` read one Liberty at a time. GATE_N carries a clock whose low phase starts two predicted periods before time zero and lasts as long after it, so every latch stays open and every arc after it sees a slew. Stage 0's input is launched by that falling edge and arrives at time zero. OpenSTA passes a path through a latch only where its D arrives after the latch opens. A D that arrives at the very edge that opens its latch borrows no time, and OpenSTA then launches Q_N from GATE_N with the Liberty's delay, so a ring that starts at a latch would lose stage 0's delays from the SDF. Opened this early, GATE_N's own paths end before time zero. Stage 0's input transitions are the far-end slews of the last stage from the predictor, and `ring_out` carries stage 0's input pin capacitance from the same Liberty.

A 5-stage ring that starts at a latch, three dlxbn_1 D to Q_N stages with dlclkp_4 and sdlclkp_2 between them on met1, is not among the committed rings. `zarc rings` at tt with the kit's models ran it on the change that opened the latches early. Its SDF read back as written, with its 10 arcs annotated.

| figure | value |
|---|---|
| period, zarc against ngspice | 5907.67 ps against 5963.53 ps, -0.94% |
| stage delay ratio | 0.588 |
| OpenSTA against zarc, median and worst | 12.21%, 30.91% |
| OpenSTA against ngspice, median and worst | 11.34%, 27.06% |

Three OpenSTA runs time each ring with the kit's Liberty.

| run | reads | gives |
|---|---|---|
| `sta_dmp_ceff_elmore`, `sta_prima` | Liberty, Verilog, SPEF | each stage's cell delay and input slew from `report_dcalc` and the timing graph, and its wire delay from `report_edges` after `sta::find_delays` |
| `sta_sdf` | Liberty, Verilog, SDF, no SPEF | the annotated arcs, the arrival at every stage's input after `report_checks`, and each arc's delay for each edge |

The SDF run must find exactly the arcs that the SDF writes annotated, each with its written value for each edge. The input nets and dlxbn_1's GATE_N arcs stay unannotated. The latest arrival at each stage's input must be the sum of the written delays along the path, within one SDF digit a delay. OpenSTA pairs like edges through an open latch whatever its output's sense, so a falling D feeds a falling Q_N in its sums, and the check adds the delays the same way.

Every run fails on a warning or error in its log, on a line of a report that it cannot parse, on a missing report section and on a log that does not reach its end. A failed run or a missed SDF check fails the bench, so it fails CI. With the default calculator, `report_dcalc` and the timing graph must give the same cell delay. Under prima, `report_dcalc` prints a table lookup at the lumped load that the graph does not use, so the graph's delay is taken. The kit's Liberty holds no output current tables, and OpenSTA's prima then falls back to its table calculator on every arc, so its delays equal the default's.

The report pairs each latch arc by its output edge. It gives, for each stage and edge, OpenSTA's delays with both calculators beside zarc's and ngspice's, and the input edge and slew that OpenSTA used. For dlxbn_1 D to Q_N this is the slew of D's like edge, while in the ring Q_N falls after D rises. The bench prints one more figure.

| figure | definition | judged by |
|---|---|---|
| `sta_median_pct` | the median, over every stage and edge of the rings, of the absolute difference of OpenSTA's stage delay (kit Liberty, default calculator) from zarc's, in % of zarc's | `spec:sta_stage_delay_median`, printed against 25 |

These are OpenSTA's stage delays against zarc's and ngspice's at tt, from `zarc rings` with the kit's models, on the change that added them. Each cell gives the median and the worst absolute difference. prima gave the same delays on every stage.

| ring | default against zarc | default against ngspice |
|---|---|---|
| ring3_li1 | 11.26%, 40.28% | 10.71%, 35.88% |
| ring5_met1 | 9.66%, 36.37% | 9.20%, 31.41% |
| ring7_met3 | 11.91%, 30.40% | 10.96%, 26.62% |

`sta_median_pct` was 11.26. OpenSTA is slower than both zarc and ngspice on all 30 stage delays. The worst case is the falling Q_N of dlxbn_1 in the 3-stage ring, 557.08 ps in OpenSTA against 397.11 ps from zarc.

zarc's own Liberty times a ring a second time, in a run of its own, where the library of `make run` at the bench's corner defines every cell of the ring. `--liberty` names another library. A ring that it cannot time stands in `signoff/pending` as `sta:zarc_liberty/RING/*`, and the bench fails on a ring that neither its library nor the list covers. CI does not run `make run`, so no ring is timed this way there.

After `make run` at tt, `zarc rings` timed the 3-stage ring with zarc's own Liberty. OpenSTA's stage delays differed from zarc's by 4.06% at the median and 4.60% at the worst, and from ngspice's by 4.06% and 4.53%. The other two rings need sdlclkp_2, which has no Liberty view yet.

### Yosys

Map the whole design `tests/cases/yosys/ci_design.v` onto the library of `make run` at tt:

```
make yosys
```

The design holds a bank of four rising-edge registers, a transparent-low latch and a four-bit register with an enable, and no logic gate, since the CI library has none. The latch is Yosys's own `$_DLATCH_N_` cell, read with `read_verilog -icells`, because a latch written in Verilog always draws Yosys's "Latch inferred" warning. The library is read with `read_liberty -lib`. `clockgate -liberty` puts dlclkp_1 in front of the enabled register, `techmap` splits the registers into single bits, and `dfflibmap` maps them. The step fails on a warning or an error in Yosys's log, on a mapped cell that the library does not define, on an unmapped internal cell, and on a missing tool, library or netlist. It prints the mapped cell counts.

`make ci` maps only the latch, `tests/cases/yosys/ci_latch.v`, onto the CI library at tt, because the CI sample holds no flip-flop (see Sign-off). `signoff/pending` lists the rest as `yosys:flip-flops`. These are the counts of the whole design, mapped onto the CI library of 6539e9c, which still held dfxtp_4.

| cell | count |
|---|---|
| sky130_fd_sc_hd__dfxtp_4 | 8 |
| sky130_fd_sc_hd__dlclkp_1 | 1 |
| sky130_fd_sc_hd__dlxbn_1 | 1 |

### Export and playback

Write every current-source model as an ngspice subcircuit:

```
make export
```

It writes `build/export/tt/zarc_CELL__ARC__tt.sp` for each arc, and `build/export/tt/zarc_CELL__PIN_receiver__tt.sp` for each input pin that starts a modelled arc, with the table files beside them. Each subcircuit has the cell's own ports, so it drops into a deck in place of the cell. Its parts follow the model.

- Each stage's current I(vin, vout) is an XSPICE `table2D` source that reads its table file. table2D interpolates bilinearly, as zarc does, but holds its last output where an input leaves the table, so each axis gains a point 1.8 V out on both sides, extended linearly as zarc's own lookup extends its edge cells. A table file is named by a hash of its contents, so a changed table changes every deck that reads it.
- Each node that a table source drives inside the subcircuit leaks to VGND through 1 Gohm. table2D returns the bilinear value but takes its slopes from an essentially non-oscillatory fit of the table, and the slope in the node's own voltage can vanish at points that the operating-point iteration visits. The leak keeps a DC path there, and draws under 2 nA at each corner's supply.
- Each capacitance is a B source of current C(v) dv/dt, with C piecewise linear at the model's breakpoints. ngspice integrates dv/dt itself, as the current of a copy of the voltage into a 1 fF capacitor, because `ddt()` in a B source held the solver at steps of 1e-24 s.
- A chain takes the capacitances of the input edge in progress. A node of the subcircuit follows the direction of the input's last edge, and holds it between edges.
- A flip-flop's side pin D picks the output edge, as its level picks the stored values of the cell. Its CLK stage drives the middle, a step between the stored levels that is triggered where the CLK stage's output crosses its input threshold and held after the clock edge. Once the output edge's delay has passed, the middle rises along that edge's first-order lag. The subcircuit reads the delay and the lag from the middle table at the slew of the CLK stage's output, which it times itself between the library's slew thresholds, so it takes no parameter. A delay can end before the CLK stage's output has passed its last slew threshold. Until then, the slew is the larger of the span so far and the early part of the edge, from its first slew threshold to the trigger, scaled to the whole span. Past the table's slowest slew the delay and lag extend its last interval, where zarc's solver stops with an error.
- A receiver subcircuit holds only the first stage of the arc that starts at its pin, with its table, its pin and Miller capacitances and the capacitance of its output node. The Miller coupling of the stage after it counts to ground, as in zarc's solver. It loads the far end of a wire as the receiving cell does in zarc's own stage solves. A flip-flop's CLK receiver takes the capacitances of the side state that its D pin gives.

A subcircuit names its table files without a folder, so the folder's files keep working wherever you copy them together. ngspice looks for a table file in the folder of the deck it runs, then in the folder that the environment variable `NGSPICE_INPUT_DIR` names, then in its working folder. A deck beside the subcircuits finds its tables as it is. For a deck in another folder, include the subcircuits by their path and set `NGSPICE_INPUT_DIR` to their folder:

```
NGSPICE_INPUT_DIR=build/export/tt ngspice -b my_ring.sp
```

One run reads table files from one folder only, so keep the subcircuits that a deck includes together.

A test closes ring7_met3 at ss with every stage replaced by its subcircuit and starts it as the transistor ring starts, from `.ic` on stage 0's input alone. Each internal node's leak gives the ring its operating point, and the test holds its period within 10% of the transistor ring's. In its run on the change that named the tables without a folder, the exported ring oscillated at 12.3036 ns and the transistor ring at 12.4259 ns.

The playback bench runs every stage case with no transistor in it:

```
make playback
```

Each case first runs at transistor level, as in the stages bench. The wave that this reference records at the upstream driver's output pin then drives the near end of the upstream wire as a PWL source, in a deck that holds the upstream ladder, the exported subcircuit in place of the cell under test, its wire and the receiver subcircuit of the far end's pin. The PWL keeps only the samples that a line between their neighbours would miss by more than 1 mV, because ngspice cuts its step at every corner of a PWL. The subcircuit's input pin loads the upstream wire as the cell did, so its pin capacitance stays under test, and the slew at that pin is a playback figure beside the delays and slews. A playback deck includes no device model.

Every subcircuit plays back as it is written, with nothing set for the case. zarc's own solver also runs on each case's input, and on the upstream wire from the recorded drive into the cell's first stage, so the report gives the playback's error against ngspice and against the solver, by arc and wire class. The bench prints three figures and the input slew's worst ratio against ngspice.

| figure | definition | judged by |
|---|---|---|
| `delay_ratio` | the largest stage delay error of the playback against ngspice, over its bound (5% or 2 ps) | `spec:playback_delay`, at most 1 |
| `slew_ratio` | the same for the far-end slew | `spec:playback_slew`, at most 1 |
| `speed_ratio` | the lowest, over the pairs of decks of the same cases, of the transistor-level deck's analysis CPU time over the playback deck's | `spec:playback_speed`, at least 3 |

A deck's analysis CPU time is the user and system time of its ngspice process, read from the operating system when the runner reaps it, less that of the same deck with its analysis and write commands removed, which still reads its models and its circuit. ngspice's own "Total analysis time" is elapsed time, which doubles when another process shares the core. CPU time moves too on a shared host. One 3-case playback deck took between 1.21 and 2.10 s of CPU in repeated runs on an idle machine, and three runs of the nine-case bench pinned to 2 cores gave its pair of decks ratios of 4.71, 2.88 and 3.90, each deck timed once. So each deck and its copy without analysis run three times, and the least CPU time of each counts. The reference and playback decks and their copies without analysis run afresh in every invocation of the bench, never from the cache, so a second `make playback` simulates everything again and its ratio is of its own runs.

A case whose playback cannot be measured leaves both error figures without a value, and `speed_ratio` has none unless every pair of decks has positive analysis times. An arc is left out only where `signoff/pending` lists `playback:CELL/CORNER/ARC` with its measured error.

`--one-case-per-edge` plays back one case for each arc and output edge, the first in name order on a resistive wire. A flip-flop's middle follows the slew of its CLK stage, so each output edge of a flip-flop plays back instead on its case whose upstream wire has the most capacitance. A clock gate's or the latch's case measures both output edges, and a flip-flop's case one, so the stage cases of today give nine. CI plays back this sample, and `make playback` and `make release` play back every case.

These are the playback's errors at tt from `zarc playback --config signoff/zarc_full.toml` with the kit's models, over all 55 cases, on the change that let the exported flip-flops time their own CLK stage. Each cell gives the median and the worst error over every case and edge of the arc.

| arc | points | stage delay against ngspice | far-end slew against ngspice | input slew against ngspice | stage delay against zarc's solver | input slew against zarc's solver |
|---|---|---|---|---|---|---|
| dlclkp_1 CLK to GCLK | 26 | 0.33%, -1.67% | 0.24%, +1.42% | 0.24%, +2.48% | 0.10%, +0.81% | 0.04%, -0.80% |
| dlclkp_4 CLK to GCLK | 24 | 0.43%, -1.69% | 0.36%, -1.50% | 0.08%, +0.64% | 0.16%, +0.99% | 0.04%, -0.95% |
| sdlclkp_2 CLK to GCLK | 12 | 0.34%, -1.06% | 0.18%, -0.99% | 0.12%, +1.69% | 0.07%, +0.60% | 0.04%, -0.62% |
| dlxbn_1 D to Q | 10 | 0.95%, -3.56% | 0.17%, +0.60% | 0.12%, +0.97% | 0.31%, +0.88% | 0.04%, +0.31% |
| dlxbn_1 D to Q_N | 8 | 0.72%, -2.49% | 0.24%, +1.55% | 0.57%, +1.43% | 0.42%, +1.48% | 0.08%, -0.51% |
| dfxtp_4 CLK to Q | 9 | 0.19%, -1.16% | 0.26%, +1.81% | 0.07%, +0.24% | 0.23%, +0.74% | 0.00%, +0.06% |
| dfrtp_2 CLK to Q | 6 | 0.95%, -2.07% | 0.18%, -0.96% | 0.14%, +0.22% | 0.37%, -0.96% | 0.00%, +0.04% |

`delay_ratio` was 0.711, `slew_ratio` 0.361 and the input slew's worst ratio 0.496. The same command with `--corner ss` and `--corner ff`, on the 15 flip-flop cases alone, played back every flip-flop case within the bound. This table gives the worst stage delay error of each flip-flop over its bound at each corner, and the case with the longest clock wire.

| corner | dfxtp_4, 9 points | dfrtp_2, 6 points | dfxtp_4_q_fall_met1_900 in ngspice | the same played back |
|---|---|---|---|---|
| tt | 0.23 | 0.41 | 391.64 ps | 387.11 ps |
| ss | 0.21 | 0.36 | 665.98 ps | 659.11 ps |
| ff | 0.26 | 0.46 | 270.47 ps | 266.97 ps |

These are the CPU times of the playback's runs. Each row names its run, and each time is the least of three runs of every deck.

| run | pairs of decks | references less their model load | playback less its load | `speed_ratio`, lowest pair | highest pair |
|---|---|---|---|---|---|
| all 54 cases, 8 cores, the change that took the transistors out | 9 | 42.48 to 60.49 s a deck | 4.17 to 9.39 s a deck | 5.72 | 11.15 |
| nine-case sample, 2 cores | 2 | 19.68 and 6.88 s | 4.00 and 1.02 s | 4.92 | 6.71 |
| nine-case sample, 2 cores, again | 2 | 20.07 and 7.09 s | 3.62 and 0.99 s | 5.55 | 7.13 |
| nine-case sample, 2 cores, CI run of fbedba0 | 2 | 21.58 and 7.54 s | 5.71 and 1.83 s | 3.78 | 4.13 |
| nine-case sample, 2 cores, CI run of 36c2a5d | 2 | 23.50 and 6.15 s | 4.54 and 1.45 s | 4.23 | 5.17 |
| all 55 cases, 6 decks at once on 8 cores, the change that let the flip-flops time their CLK stage | 10 | 9.30 to 13.31 s a deck | 2.62 to 4.63 s a deck | 2.54 | 4.77 |
| nine-case sample under signoff, 2 cores, the same change | 2 | 11.05 and 2.90 s | 3.21 and 0.87 s | 3.33 | 3.45 |

The playback decks that kept the upstream cell and the receiver at transistor level had given ratios of 1.01 and 1.28, so taking the transistors out is what makes the subcircuits worth using. In the run of all 55 cases, the deck of the latch's six cases and the two decks of flip-flop cases miss the bound of 3, so `make release` does not sign off `playback_speed`, and `signoff/pending` lists it with their ratios. In the two CI runs of the change that gave the solver its own Radau stepper, the playback decks took 1.3 to 1.8 times the CPU of the earlier runs of the same cases, with the references about where they were. The cause is not found.

`JOBS=N` sets how many ngspice runs go at once (the default is the core count). Every build shares `build/cache/`, so a second build runs only what changed.

## Sign-off

`signoff` is the project's sign-off tool. It simulates the Liberty files again in ngspice and judges their logic, arcs, capacitance, leakage and median error against the kit's tables. It also holds the project's own bench figures to the `[[spec]]` rows of the locked specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

CI signs off two configurations, each on what `make ci` has just built. `make signoff` does the same for you:

```
make ci
signoff run signoff/zarc.toml
signoff run signoff/zarc_corners.toml
```

| configuration | locked specification | corners | cells |
|---|---|---|---|
| `signoff/zarc.toml` | `signoff/zarc.limits.toml` | tt | dlclkp_1, dlxbn_1 |
| `signoff/zarc_corners.toml` | `signoff/zarc_corners.limits.toml` | ss, ff | dlclkp_1 |
| `signoff/zarc_full.toml` | `signoff/zarc_full.limits.toml` | tt, ss, ff | all six, by `make release` only |
| not written yet | `signoff/zarc_extracted.limits.toml` | tt | dlclkp_1 on Magic-extracted netlists, listed as `extracted:magic` |
| not written yet | `signoff/zarc_full_extracted.limits.toml` | tt, ss, ff | all six on Magic-extracted netlists, listed as `extracted:magic` |

The CI sample at tt was dlclkp_1, dlxbn_1 and dfxtp_4 until two CI runs with all three, both pinned to 2 cores, took 44.7 and 47.4 minutes (6539e9c and 6bb73c6). The second passes the 45 minutes of the drop rule in the architecture's Budgets section, so dfxtp_4 left the CI sample's Liberty at tt. Its current-source model and stage cases stay in CI, and `make release` still builds its Liberty view at every corner and keeps it at tt and ff.

The `*.limits.toml` files are exact copies of the locked specification and are never edited here. When the lock changes, copy its files again with `cp`.

### The stages bench

Each configuration has a `[[bench]]` named `stages`, which signoff runs at each of its corners with `make bench-stages`. It is `zarc stages --signoff`: the corner comes from `SIGNOFF_CORNER`, and the transistor-level references include `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` in place of the kit's models and netlist, so they simulate what signoff judges. The models are those that `make ci` built into `build/csm/`. The bench takes its sources from `src/` by `PYTHONPATH`, so a copy of the project with a fault planted in it runs its own code. Each bench first copies signoff's header and netlist into `build/staged/` without their comment lines, named by a hash of what is left. signoff hands every bench and every fault copy these files in folders of its own, and names the bench in the netlist's first comment line. The staged copies give their decks the same text, so the benches and the fault copies share one cache of references.

`signoff/zarc.toml` and `signoff/zarc_full.toml` also have a `[[bench]]` named `wires`, run in the same way with `make bench-wires`. It is `zarc wires --signoff`. Both also have a `[[bench]]` named `playback`, which is `zarc playback --signoff` by `make bench-playback`. `signoff/zarc.toml` sets `SAMPLE=edges`, so CI plays back one case for each arc and output edge. Every configuration has a `[[bench]]` named `rings`, which is `zarc rings --signoff` by `make bench-rings`. `signoff/zarc_corners.toml` runs only the 3-stage ring at ss and ff.

`signoff/zarc.toml` has three `[[fault]]` entries.

| patch | what it breaks | must fail |
|---|---|---|
| `tests/faults/transpose_table.patch` | the model writer stores dlclkp_4's I(vin, vout) tables transposed with their axis names kept; the entry's `build` rewrites dlclkp_4's model at tt in the copy | `spec:csm_stage_delay` |
| `tests/faults/pi_swap.patch` | the pi reduction swaps its near and far capacitances; the reduction is made when the bench runs, so the entry builds nothing | `spec:pi_stage_delay` |
| `tests/faults/no_initial_conditions.patch` | the ring template loses its `.ic` line, so the DC solver sets the storage nodes and stage 0's input at time zero | `spec:ring_period` |

### The pending list

`signoff/pending` holds one row for every cell, arc, corner, figure, case and fault that is not built or not met yet, each with its reason. Keys that begin with a configuration's name, such as `zarc:spec:ring_period`, are signoff's items. The others are the project's own. A `[[spec]]` row whose bench is not built yet stands as `NAME:spec:ROW`. Once its bench is built, the row passes, or what misses is left out and listed. A row of how fast a model runs (unit `times`, such as `playback_speed`) is no accuracy gate, so it may stay unmet, with a reason that starts `not met: FIGURE VALUE` and gives the measured value.

The list is also the only place that leaves a part out. A cell that misses is left out where `NAME:liberty:CELL/CORNER/present` stands with its measured error, and a single arc where `liberty:CELL/CORNER/ARC` does. A delay, slew or kit-median item never stands on the list. `tests/test_pending.py` checks every row against the configurations and cells.toml.

## Layout

| path | content |
|---|---|
| `src/zarc/` | the package: `kit`, `config`, `pending`, `raw`, `runner`, `measure`, `stimulus` (the deck values and input ramps that every characteriser shares), `cells.toml`, `decks/`, `liberty/`, `wire/`, `cases/` (the stage and ring case readers and their transistor-level reference decks), `csm/`, `baseline`, `ring/` (the predictor and its netlist, SPEF, SDF and OpenSTA runs), `export/` (the subcircuit writer), `yosys` (the mapping check), `bench/` (the stages, wires, rings and playback benches), `report/`, `cli` |
| `tests/` | pytest tests, `cases/` (the project's own decks, the stage cases in `cases/stages/`, the rings in `cases/rings/` and the Yosys design and test library in `cases/yosys/`), `fixtures/` (files from elsewhere), `faults/`, `conftest.py` and `early_runs.py` (the shared build and the long decks run ahead of their tests), and `benchmark_solve.py`, a timing of the stage solver that CI does not run |
| `tcl/` | the OpenSTA scripts of the rings |
| `signoff/` | the configurations, their locked specifications, `pending` |
| `doc/` | `design_review.rst` |
| `.ci/run` | installs, tests, builds and signs off |

Imports run downward only. From the bottom, the floors are the base modules (`thresholds`, `raw` and `cells`, then `kit` and `runner`, then `config` and `stimulus`, then `pending` and `measure`), `wire/`, `cases/`, `csm/` with `liberty/`, then `baseline`, `export/`, `report/` and `yosys`, then `ring/`, `bench/` and `cli`. A module imports from its own package or from a lower floor, so `csm/` and `ring/` read their cases through `cases/`, and every deck value comes from `stimulus`. `tests/test_layout.py` holds this order.
