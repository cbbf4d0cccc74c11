# zarc

zarc characterises sky130_fd_sc_hd sequential cells from its own ngspice runs of the kit's transistor netlists. It is built for ring oscillators whose stages are joined by long metal runs, where NLDM tables, ramp-based effective capacitance and tp = 0.69 Req CL all fail. Every number zarc writes comes from a simulation it ran itself. No table is copied from a shipped library.

Today zarc writes an NLDM Liberty library of the two clock gates sky130_fd_sc_hd__dlclkp_1 and sky130_fd_sc_hd__dlclkp_4 at the tt corner. The current-source models, the wire reductions, the ring predictor and the other four cells are planned. `signoff/pending` lists every part that is not built yet.

## Design

Data moves in one direction.

1. `kit.py` finds the kit's netlist, device models and Liberty file for a corner. It reads the nine measurement thresholds from the header of the kit's Liberty file, and the table index and `max_capacitance` of each arc.
2. Deck templates in `src/zarc/decks/` are filled in and handed to the runner.
3. The runner (`runner.py`) runs each deck in batch mode in its own folder, one single-threaded ngspice at a time per worker. It hashes the expanded deck with every file the deck reads and the ngspice version, and keeps results in `build/cache/`. A failed run raises an error that names the deck and its log, and is never cached.
4. `raw.py` reads ngspice's binary raw files. `measure.py` finds crossings, delays, slews and charges on the waveforms.
5. The Liberty characteriser (`liberty/`) simulates the kit's index, checks the centre of every table cell and refines the index where bilinear interpolation misses ngspice by more than 2.5% or 1 ps.
6. The writer produces the Liberty file. A cell whose tables still miss after refinement is left out and reported.

Cell pins, functions, storage nodes and side states are kept in `src/zarc/cells.toml`. The Liberty functions, the statetable and the clock-gating attributes are generated from it.

## Requirements

You need these on your PATH:

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| `sta` (OpenSTA) and `yosys` | read the Liberty files (through `signoff`) |
| `signoff` | the project's sign-off |
| Python 3.11 | zarc itself |

Set `PDK_ROOT` to the folder that holds `sky130A`. zarc uses the device models in `$PDK_ROOT/sky130A/libs.tech/combined` and the cell netlists in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice`, the same files that `signoff` simulates.

The Python packages are numpy, scipy, spicelib, matplotlib and pytest. The Makefile installs them into `.venv` on first use.

## Use

Build the default library at tt:

```
make run
```

It writes `build/liberty/zarc_tt_025C_1v80.lib` and a report beside it, `build/liberty/zarc_tt_025C_1v80.json`, with the index, the worst centre-check error of each table, the pin capacitances and the leakage of every state. The last lines say where it wrote both files.

Run the tests:

```
make test
```

`JOBS=N` sets how many ngspice runs go at once (the default is the core count). A second `make run` takes its results from `build/cache/` and runs only what changed.

## Sign-off

`signoff` is the project's sign-off tool. It simulates the Liberty file again in ngspice and judges its logic, arcs, capacitance, leakage and its median error against the kit's tables. Run it from the repository root after `make run`:

```
signoff run signoff/zarc.toml
```

Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. `signoff/zarc.limits.toml` is an exact copy of the locked specification and is never edited here.

`signoff/pending` holds one row for every cell, arc, corner, figure, case and fault that is not built or not met yet, each with its reason. Keys that begin with `zarc:` are signoff's items. The others are the project's own.

## Layout

| path | content |
|---|---|
| `src/zarc/` | the package: `kit`, `raw`, `runner`, `measure`, `cells.toml`, `decks/`, `liberty/`, `cli` |
| `tests/` | pytest tests, `cases/` (the project's own decks and cases), `fixtures/` (files from elsewhere), `faults/` |
| `signoff/` | `zarc.toml`, `zarc.limits.toml`, `pending` |
| `doc/` | `design_review.rst` |
| `.ci/run` | installs, tests, builds and signs off |
