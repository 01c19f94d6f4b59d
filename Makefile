# cunning-cells build and sign-off

.DELETE_ON_ERROR:
SHELL := bash
export OMP_NUM_THREADS := 1

ifeq ($(strip $(PDK_ROOT)),)
  PDK_ROOT := /opt/pdk
endif
export PDK_ROOT
CORNER ?= mos_tt
N ?= 40

VENV := .venv/installed
PYTHON := .venv/bin/python
CONFIG := signoff/uwb_tx.toml
LIBRARY := $(wildcard src/cunning/*.py)
DESIGN := design/uwb_tx

.PHONY: lock tx sizes drc lvs pex sim mc test clean

# Virtual environment
$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'
	touch $@.tmp
	mv $@.tmp $@

# Locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Delay line layout and netlist
build/delay_line.gds build/delay_line.spice &: $(DESIGN)/delay_line_layout.py $(DESIGN)/sizes.toml $(LIBRARY)
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PYTHONPATH=src \
	  klayout -zz -r $(DESIGN)/delay_line_layout.py \
	  -rd gds=build/delay_line.gds.tmp -rd spice=build/delay_line.spice.tmp
	mv build/delay_line.gds.tmp build/delay_line.gds
	mv build/delay_line.spice.tmp build/delay_line.spice

tx: build/delay_line.gds build/delay_line.spice

# Device sizes
sizes: $(VENV)
	$(PYTHON) $(DESIGN)/sizing.py --out $(DESIGN)/sizes.toml.tmp
	mv $(DESIGN)/sizes.toml.tmp $(DESIGN)/sizes.toml

# Physical checks
drc lvs pex: tx
	signoff run $(CONFIG) --only $@

# Simulation
sim: tx
	signoff sim $(CONFIG) delay --corner $(CORNER)

mc: tx
	signoff sim $(CONFIG) delay --samples $(N)

# Tests and full sign-off
# Both parts always run, so one report does not hide the other.
test: tx $(VENV)
	status=0; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	exit $$status

clean:
	rm -rf build
