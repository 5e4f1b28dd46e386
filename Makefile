# oltherm: the venv, the main job, the test command and the full library's sign-off
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

VENV := .venv
BIN := $(VENV)/bin
INSTALLED := $(VENV)/.installed

# pip keeps its cache under build/, so that CI can run with an empty HOME
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1

TIMED = /usr/bin/time -f 'stage $(1): wall %e s, cpu %U s user + %S s system'
# pytest's workers, one a core that this process may run on
PYTEST_WORKERS ?= $(shell nproc)
QUIET := $(if $(CI),--quiet)
SIGNOFF_FLAGS ?=

.PHONY: all venv check full release

all: $(INSTALLED)
	$(BIN)/oltherm all $(QUIET)

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv --clear $(VENV)
	$(BIN)/python -m pip install -e '.[test]'
	touch $@

# The CI sample builds into build/ci, so that it neither reads nor replaces what make built. The own
# checks, the report, the direction check that reads it, both of signoff's verdicts, the kit histograms
# and the guard all run before any can fail the target.
CI_BUILD := build/ci
# The CI sample's convergence check takes one corner and each cell's reference arc, which costs about
# 50 CPU s; every arc there took 165 CPU s. make full takes every arc at each cell's slowest and fastest corner.
CONVERGENCE_CORNER := tt_1p20V_25C

check: $(INSTALLED)
	$(call TIMED,pytest) $(BIN)/pytest -q -n $(PYTEST_WORKERS) --dist loadscope --durations=10
	$(BIN)/oltherm all --sample ci --constraint-corner tt_ztc_25C --build $(CI_BUILD) $(QUIET)
	@status=0; \
	$(BIN)/oltherm check unseen device-supply found-supply mapping paths constraints --build $(CI_BUILD) || status=1; \
	$(BIN)/oltherm check convergence --corner $(CONVERGENCE_CORNER) --arcs reference --build $(CI_BUILD) || status=1; \
	$(BIN)/oltherm report --build $(CI_BUILD) || status=1; \
	$(BIN)/oltherm check direction --build $(CI_BUILD) || status=1; \
	$(call TIMED,signoff) signoff run signoff/oltherm_ci.toml $(SIGNOFF_FLAGS) || status=1; \
	$(call TIMED,signoff-pex) signoff run signoff/oltherm_pex.toml $(SIGNOFF_FLAGS) || status=1; \
	$(BIN)/oltherm report --kit --sample ci --signoff oltherm_ci --signoff oltherm_pex --build $(CI_BUILD) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	$(BIN)/oltherm pending || status=1; \
	exit $$status

# every cell at every corner, its own checks and report, and signoff on the full library, plain and extracted
full: $(INSTALLED)
	$(call TIMED,all) $(BIN)/oltherm all --constraint-corner all $(QUIET)
	@status=0; \
	$(BIN)/oltherm check unseen device-supply found-supply mapping paths constraints convergence || status=1; \
	$(BIN)/oltherm report || status=1; \
	$(BIN)/oltherm check direction || status=1; \
	$(call TIMED,signoff) signoff run signoff/oltherm_full.toml $(SIGNOFF_FLAGS) || status=1; \
	$(call TIMED,signoff-pex) signoff run signoff/oltherm_pex_full.toml $(SIGNOFF_FLAGS) || status=1; \
	$(BIN)/oltherm report --kit --signoff oltherm_full --signoff oltherm_pex_full || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	$(BIN)/oltherm pending || status=1; \
	exit $$status

# no release is cut while signoff/pending holds a row; every configuration is signed off with --release
release: $(INSTALLED)
	$(BIN)/oltherm pending --release
	$(MAKE) check SIGNOFF_FLAGS=--release
	$(MAKE) full SIGNOFF_FLAGS=--release
