# ig-taperloop.  `make cells` builds and signs off the row library; `make test` runs the tests.
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
STAMP   := $(VENV)/.installed

.PHONY: cells test template venv clean

$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $(STAMP)

venv: $(STAMP)

cells: $(STAMP)
	$(BIN)/taperloop cells

template: $(STAMP)
	$(BIN)/taperloop template

test: $(STAMP)
	$(BIN)/pytest -q -rs tests

clean:
	rm -rf build
