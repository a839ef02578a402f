# ------------------------------------------------------------------
# Makefile   models, schematics, layouts and checks
# ------------------------------------------------------------------
VENV    ?= .venv
PYTHON  ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
SIGNOFF ?= signoff
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS   := vcsel_unit

APT_PACKAGES := python3-venv

.PHONY: all setup models cells check test signoff sweep-t-m1 clean

all: models cells

# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------
setup:
	@missing=""; for package in $(APT_PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi
	@for tool in ngspice openvaf klayout magic netgen signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'

# ------------------------------------------------------------------
# Models
# ------------------------------------------------------------------
models: build/models/vcsel.osdi

build/models/vcsel.osdi: models/vcsel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ------------------------------------------------------------------
# Schematics and layouts
# ------------------------------------------------------------------
cells: $(foreach c,$(CELLS),build/gds/$(c).gds)

build/gds/vcsel_unit.gds: taivo/blocks/vcsel_unit.py taivo/blocks/vcsel_unit.toml $(wildcard taivo/layout/*.py)
	$(PYTHON) -m taivo.blocks.vcsel_unit --spice cells/vcsel_unit.spice --gds $@

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: test signoff

# ------------------------------------------------------------------
# Studies outside CI
# ------------------------------------------------------------------
# M1 turn-on delay of the unit-cell note, extracted netlist at tt
sweep-t-m1: all
	$(SIGNOFF) sim signoff/vcsel_driver.toml unit_pulse --corner tt \
	  --at t_m1=150p,200p,250p,300p,350p,400p

clean:
	rm -rf build
