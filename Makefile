# zarc build and test

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= tt
JOBS ?=
ZARC_LIB = $(BIN)/zarc lib $(if $(JOBS),--jobs $(JOBS))

.PHONY: run ci ci-models ci-corner-models ci-liberty ci-corner-liberty ci-yosys csm export yosys stages wires rings playback bench-stages bench-wires bench-rings bench-playback release test signoff clean

# create the virtual environment on first use
$(BIN)/zarc: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# every cell that cells.toml describes, at one corner, into build/liberty, then the three
# rings predicted from the current-source models with their SPEF, SDF and OpenSTA report
run: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)
	$(ZARC_LIB) --config signoff/zarc_full.toml --corner $(CORNER)
	$(BIN)/zarc rings $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)
	@echo "zarc: the library is $$(ls build/liberty/zarc_$(CORNER)_*.lib)"
	@echo "zarc: the ring report is build/report/rings/$(CORNER)/summary.txt, with each ring's SPEF, SDF and OpenSTA logs beside it"

# the cells whose current-source models CI builds at ss and ff as well as at tt
CORNER_CELLS := sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__dlxbn_1

# the CI sample, into build/ci/liberty, the current-source models that its benches solve,
# and the CI sample's latch mapped onto it at tt in Yosys, into build/ci/yosys
ci: ci-models ci-corner-models ci-liberty ci-corner-liberty ci-yosys

ci-models: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner tt

ci-corner-models: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_corners.toml --cells $(CORNER_CELLS)

ci-liberty: $(BIN)/zarc
	$(ZARC_LIB) --config signoff/zarc.toml --skip-left-out

ci-corner-liberty: $(BIN)/zarc
	$(ZARC_LIB) --config signoff/zarc_corners.toml --skip-left-out

ci-yosys: $(BIN)/zarc
	$(BIN)/zarc yosys --liberty build/ci/liberty/zarc_tt_025C_1v80.lib --design tests/cases/yosys/ci_latch.v --run build/ci/yosys

# the current-source model of every arc of the described cells at every corner, into build/csm
csm: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml

# the stage cases in ngspice against the current-source models and the Req baseline, into build/report/stages
stages: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)
	$(BIN)/zarc stages $(if $(JOBS),--jobs $(JOBS)) --config $(if $(filter tt,$(CORNER)),signoff/zarc.toml,signoff/zarc_corners.toml) --corner $(CORNER) $(if $(filter tt,$(CORNER)),,--cells $(CORNER_CELLS))

# the current-source models into the reduced wires of the stage cases, into build/report/wires
wires: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)
	$(BIN)/zarc wires $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)

# the rings from the current-source models against the whole rings in ngspice, into build/report/rings
rings: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)
	$(BIN)/zarc rings $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)

# the whole Yosys design mapped onto make run's library at tt, into build/yosys
yosys: run
	$(BIN)/zarc yosys --liberty build/liberty/zarc_tt_025C_1v80.lib --design tests/cases/yosys/ci_design.v --run build/yosys

# the exported subcircuits played back on the stage cases, into build/report/playback
playback: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)
	$(BIN)/zarc playback $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)

# each current-source model as an ngspice subcircuit, into build/export
export: $(BIN)/zarc
	$(BIN)/zarc csm $(if $(JOBS),--jobs $(JOBS)) --config signoff/zarc_full.toml --corner $(CORNER)
	$(BIN)/zarc export --config signoff/zarc_full.toml --corner $(CORNER)

# signoff's stages bench, run by signoff at each corner of CONFIG. The sources come
# from src/ by PYTHONPATH, so that a copy of the project with a fault in it runs its own.
bench-stages:
	PYTHONPATH=src $(BIN)/python -m zarc.cli stages --signoff --config $(CONFIG) $(if $(CELLS),--cells $(CELLS))

# signoff's wires bench, run in the same way
bench-wires:
	PYTHONPATH=src $(BIN)/python -m zarc.cli wires --signoff --config $(CONFIG) $(if $(CELLS),--cells $(CELLS))

# signoff's rings bench, run in the same way
bench-rings:
	PYTHONPATH=src $(BIN)/python -m zarc.cli rings --signoff --config $(CONFIG) $(if $(CELLS),--cells $(CELLS))

# signoff's playback bench, run in the same way; SAMPLE=edges plays back one case for
# each arc and output edge in place of every case
bench-playback:
	PYTHONPATH=src $(BIN)/python -m zarc.cli playback --signoff --config $(CONFIG) $(if $(CELLS),--cells $(CELLS)) $(if $(filter edges,$(SAMPLE)),--one-case-per-edge)

# every cell at every corner, signed off with nothing open
release: $(BIN)/zarc csm
	$(ZARC_LIB) --config signoff/zarc_full.toml
	signoff run signoff/zarc_full.toml --release

test: $(BIN)/zarc
	$(BIN)/python -m pytest -v

signoff: ci
	signoff run signoff/zarc.toml
	signoff run signoff/zarc_corners.toml

clean:
	rm -rf build
