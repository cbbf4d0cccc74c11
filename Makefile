# zarc build and test

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= tt
JOBS ?=

.PHONY: run lib test signoff clean

# create the virtual environment on first use
$(BIN)/zarc: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

run: $(BIN)/zarc
	$(BIN)/zarc lib --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

test: $(BIN)/zarc
	$(BIN)/python -m pytest -v

signoff: run
	signoff run signoff/zarc.toml

clean:
	rm -rf build
