# zarc build and test

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= tt
JOBS ?=
ZARC_LIB = $(BIN)/zarc lib $(if $(JOBS),--jobs $(JOBS))

.PHONY: run ci stages release test signoff clean

# create the virtual environment on first use
$(BIN)/zarc: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# every cell that cells.toml describes, at one corner, into build/liberty
run: $(BIN)/zarc
	$(ZARC_LIB) --config signoff/zarc_full.toml --corner $(CORNER)

# the CI sample, into build/ci/liberty
ci: $(BIN)/zarc
	$(ZARC_LIB) --config signoff/zarc.toml
	$(ZARC_LIB) --config signoff/zarc_corners.toml

# the stage cases in ngspice against the Req baseline, into build/report/stages
stages: $(BIN)/zarc
	$(BIN)/zarc stages $(if $(JOBS),--jobs $(JOBS)) --corner $(CORNER)

# every cell at every corner, signed off with nothing open
release: $(BIN)/zarc
	$(ZARC_LIB) --config signoff/zarc_full.toml
	signoff run signoff/zarc_full.toml --release

test: $(BIN)/zarc
	$(BIN)/python -m pytest -v

signoff: ci
	signoff run signoff/zarc.toml
	signoff run signoff/zarc_corners.toml

clean:
	rm -rf build
