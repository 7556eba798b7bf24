# ig-taperloop.  `make driver` runs the closed loop for a spec (RS, CL, TAU, WINDOW, POLARITY) and hands
# over the converged driver; `make size` is the fast model estimate; `make test` runs the tests.
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
STAMP   := $(VENV)/.installed
# klayout-pex wants Python 3.12: pyenv's, as this kind of machine has it
PY312   ?= $(firstword $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12*/bin/python) $(shell command -v python3.12))
PEX     := .venv-pex
PEXSTAMP:= $(PEX)/.installed
KPEX_VERSION ?= 0.6.12

RS     ?= 100meg
CL     ?= 1p
TAU    ?= 2n
WINDOW ?= 30%
OUT    ?= build/runs/size
POLARITY ?=
# make driver's folder: build/runs/<cell> (taperloop loop's default) unless DRIVER_OUT names one
DRIVER_OUT ?=

.PHONY: bench-ci driver size loop cells lib compare fit drivers test template venv clean release bench

$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $(STAMP)

$(PEXSTAMP):
	@test -n "$(PY312)" || { echo "no Python 3.12 found for klayout-pex (set PY312=...)"; exit 1; }
	$(PY312) -m venv $(PEX)
	$(PEX)/bin/pip install -q --upgrade pip
	$(PEX)/bin/pip install -q klayout-pex==$(KPEX_VERSION)
	touch $(PEXSTAMP)

# both environments at once: two independent installs, mostly waiting on the package index
venv:
	@$(MAKE) --no-print-directory -j2 $(STAMP) $(PEXSTAMP)

# the closed loop: size, draw, extract, simulate, refit until the sizes settle; then the driver
# (GDS, CDL, LEF, Verilog, Liberty at every corner, report) in its folder; exit 1 unless converged
driver: venv
	$(BIN)/taperloop loop --rs $(RS) --cl $(CL) --tau $(TAU) --window $(WINDOW) \
		$(if $(POLARITY),--polarity $(POLARITY)) $(if $(DRIVER_OUT),--out $(DRIVER_OUT))

loop: driver

# the fast model estimate: sized by the models, drawn and signed off, not extracted
size: venv
	$(BIN)/taperloop size --rs $(RS) --cl $(CL) --tau $(TAU) --window $(WINDOW) --out $(OUT) \
		$(if $(POLARITY),--polarity $(POLARITY))

cells: venv
	$(BIN)/taperloop cells

fit: venv
	$(BIN)/taperloop fit

drivers: venv
	$(BIN)/taperloop drivers

lib: venv
	$(BIN)/taperloop lib

compare: venv
	$(BIN)/taperloop compare

template: $(STAMP)
	$(BIN)/taperloop template

# the suite on one xdist worker per core (tests/conftest.py: a module whole to one worker, the groups
# in conftest's order: --no-loadscope-reorder, else xdist sorts them by their number of tests), then
# the checks of the suite's own structure, which read what the first run did (tests/after/)
test: venv
	$(BIN)/python -m taperloop.slots
	$(BIN)/pytest -q -rs -n $$($(BIN)/python -m taperloop.cores) --dist loadgroup --no-loadscope-reorder \
		--junitxml=build/junit.xml --ignore=tests/after tests; main=$$?; \
	$(BIN)/pytest -q -rs --junitxml=build/junit-after.xml tests/after; after=$$?; \
	exit $$(( main ? main : after ))

# CI's wall time and core use on a clean clone, on every core and pinned to two: reports/bench_ci.md
bench-ci: venv
	$(BIN)/python -m taperloop.bench_ci

# timings (sizing per case, Liberty from scratch and from cache, one closed loop): reports/bench.md
bench: venv
	$(BIN)/python -m taperloop.bench

clean:
	rm -rf build

# The only way a release is cut: refused while UNMET.md holds a row (naming the rows), then the
# version into pyproject.toml and taperloop/__init__.py, a commit and an annotated tag.
release:
	@$(PY) -m taperloop.unmet --release-check
	@test -n "$(VERSION)" || { echo "release: say which, e.g. make release VERSION=0.2.0" >&2; exit 2; }
	@test -z "$$(git status --porcelain --untracked-files=no)" || { echo "release refused: uncommitted changes" >&2; exit 1; }
	sed -i 's/^version = ".*"/version = "$(VERSION)"/' pyproject.toml
	sed -i 's/^__version__ = ".*"/__version__ = "$(VERSION)"/' taperloop/__init__.py
	git commit -q -am "Release $(VERSION)"
	git tag -a v$(VERSION) -m "taperloop $(VERSION)"
