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
PRIMITIVES := demo_mirror demo_unit_array demo_cmim_array demo_ptap_ring \
              demo_ntap_ring demo_isolbox_ring demo_strap

APT_PACKAGES := python3-venv patch

.PHONY: all setup models cells driver primitives wells check layout-check test signoff sweep-t-m1 train-20 crossings clean

all: models cells wells primitives driver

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

build/gds/vcsel_unit.gds: taivo/blocks/vcsel_unit.py taivo/blocks/vcsel_unit.toml \
                          signoff/vcsel_driver.limits.toml $(wildcard taivo/layout/*.py)
	$(PYTHON) -m taivo.blocks.vcsel_unit --spice cells/vcsel_unit.spice --gds $@

# driver schematic, until its layout exists
driver: cells/vcsel_driver.spice

cells/vcsel_driver.spice: taivo/blocks/vcsel_driver.py taivo/blocks/vcsel_driver.toml
	$(PYTHON) -m taivo.blocks.vcsel_driver --spice $@

# demo cells of the layout primitives, written by one generator
primitives: $(foreach c,$(PRIMITIVES),build/gds/$(c).gds)

$(foreach c,$(PRIMITIVES),build/gds/$(c).gds) &: taivo/blocks/primitives.py $(wildcard taivo/layout/*.py)
	$(PYTHON) -m taivo.blocks.primitives --spice-dir cells --gds-dir build/gds

# isolbox junctions of the isolated wells, for every driver bench
wells: build/models/vcsel_unit_wells.spice

build/models/vcsel_unit_wells.spice: build/gds/vcsel_unit.gds taivo/checks/isolation.py
	$(PYTHON) -m taivo.checks.isolation $< --block vcsel_unit --include $@

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

layout-check: build/gds/vcsel_unit.gds
	$(PYTHON) -m taivo.checks.isolation $< --block vcsel_unit

check: layout-check test signoff

# ------------------------------------------------------------------
# Studies outside CI
# ------------------------------------------------------------------
# M1 turn-on delay of the unit-cell note, extracted netlist at tt
sweep-t-m1: all
	$(SIGNOFF) sim signoff/vcsel_driver.toml unit_pulse --corner tt \
	  --at t_m1=150p,200p,250p,300p,350p,400p

# steady state of the pulse train, 20 pulses at tt on the schematic
train-20: all
	$(SIGNOFF) sim signoff/vcsel_driver.toml pulse --corner tt --schematic --at n_pulses=20

# pulse bench at the corner crossings, schematic, three runs at once; each run
# gets its own --out folder, because signoff empties a run's folder as it starts
crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	@printf '%s\n' tt_low ss_cold ff_hot_low ss_wcs ff_bcs | xargs -P 3 -I NAME sh -c \
	  '$(SIGNOFF) sim signoff/studies/crossings.toml pulse --corner NAME --schematic -j 1 \
	     --out build/crossings/NAME >build/crossings/NAME.out 2>&1; \
	   echo "crossings: NAME finished, exit $$?"'
	$(PYTHON) -m taivo.sim.crossings --limits signoff/vcsel_driver.limits.toml \
	  build/crossings/tt_low build/crossings/ss_cold build/crossings/ff_hot_low \
	  build/crossings/ss_wcs build/crossings/ff_bcs

clean:
	rm -rf build
