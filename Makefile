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
JOBS ?= 4

VENV := .venv/installed
PYTHON := .venv/bin/python
CONFIG := signoff/uwb_tx.toml
LIBRARY := $(wildcard src/cunning/*.py)
DESIGN := design/uwb_tx

.PHONY: lock tx primitives rings sizes shaping lobe_study bias_study lobe_spread drc lvs pex sim mc test clean

# Virtual environment
$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'
	touch $@.tmp
	mv $@.tmp $@

# Locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Edge lines: the delay line and the fixed delays, each its own cell
LINES := delay_line delay_fixed
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PYTHONPATH=src klayout -zz -r

$(LINES:%=build/%.gds): build/%.gds: $(DESIGN)/delay_line_layout.py $(DESIGN)/sizes.toml $(LIBRARY)
	mkdir -p build
	$(KLAYOUT) $(DESIGN)/delay_line_layout.py -rd cell=$* \
	  -rd gds=build/$*.gds.tmp -rd spice=build/$*.spice.tmp
	mv build/$*.gds.tmp build/$*.gds
	mv build/$*.spice.tmp build/$*.spice

# Pulse generator: DL4 and the PMOS lobe's gate below, DL5's bias, DL5 and the NMOS lobe's gate above
build/pulse_gen.gds: $(DESIGN)/pulse_gen_layout.py $(DESIGN)/delay_line_layout.py $(DESIGN)/sizes.toml $(LIBRARY)
	mkdir -p build
	$(KLAYOUT) $(DESIGN)/pulse_gen_layout.py -rd gds=build/pulse_gen.gds.tmp -rd spice=build/pulse_gen.spice.tmp
	mv build/pulse_gen.gds.tmp build/pulse_gen.gds
	mv build/pulse_gen.spice.tmp build/pulse_gen.spice

# Delay reference, its devices read from the schematic
build/bias_ref.gds: $(DESIGN)/bias_ref_layout.py $(DESIGN)/bias_ref.spice $(LIBRARY)
	mkdir -p build
	$(KLAYOUT) $(DESIGN)/bias_ref_layout.py -rd gds=build/bias_ref.gds.tmp -rd spice=build/bias_ref.spice.tmp
	mv build/bias_ref.gds.tmp build/bias_ref.gds
	mv build/bias_ref.spice.tmp build/bias_ref.spice

tx: $(LINES:%=build/%.gds) build/pulse_gen.gds build/bias_ref.gds

# Example primitives, drawn by the command line
PRIMITIVES := mirror_1x4 pair_w4_f8 idac_4b capbank_4
CUNNING := PYTHONPATH=src $(PYTHON) -m cunning
COMMAND_mirror_1x4 := mirror --ratio 1:4 --w 2 --l 0.5 --pattern ABBA --dummies --ring ptap
COMMAND_pair_w4_f8 := pair --w 4 --l 0.3 --fingers 8 --centroid --ring ptap
COMMAND_idac_4b := idac --bits 4 --unit-w 1 --unit-l 0.5
COMMAND_capbank_4 := capbank --unit 20x20 --count 4

$(PRIMITIVES:%=build/%.gds): build/%.gds: $(LIBRARY) src/cunning/generate.py | $(VENV)
	$(CUNNING) $(COMMAND_$*) -o $@ --spice build/$*.spice

primitives: $(PRIMITIVES:%=build/%.gds)

# Guard-ring rule script on the transmitter's cells and the primitives; extraction carries no substrate
# Each check names the table's folder under design, the GDS under build and the cell
RING_CHECKS := $(addprefix uwb_tx:,delay_line:delay_line delay_fixed:delay_fixed pulse_gen:lobe_gate \
  pulse_gen:edge_buffer pulse_gen:delay_lobe pulse_gen:lobe_bias bias_ref:bias_ref) $(foreach name,$(PRIMITIVES),primitives:$(name):$(name))
rings: tx primitives $(VENV)
	status=0; \
	for check in $(RING_CHECKS); do \
	  IFS=: read -r folder gds cell <<< "$$check"; \
	  echo "rings: $$cell in build/$$gds.gds against design/$$folder/rings.toml"; \
	  $(PYTHON) -m cunning.analysis.rings build/$$gds.gds design/$$folder/rings.toml --cell $$cell || status=1; \
	done; \
	exit $$status

# Device sizes
sizes: $(VENV)
	$(PYTHON) $(DESIGN)/sizing.py --out $(DESIGN)/sizes.toml.tmp
	mv $(DESIGN)/sizes.toml.tmp $(DESIGN)/sizes.toml

# Pulse-shaping study on the extracted paths; writes doc/pulse_shaping_runs.rst and its plot
shaping: tx $(VENV)
	.venv/bin/pip install -q -e '.[study]'
	PYTHONPATH=src $(PYTHON) $(DESIGN)/shaping.py

# Stage study of the pulse generator on the schematic; writes doc/lobe_study_runs.rst
lobe_study: $(VENV)
	$(PYTHON) $(DESIGN)/lobe_study.py --jobs $(JOBS)

# Reference study: topologies and sizes of bias_ref on the extracted delay line; writes doc/bias_study_runs.rst
bias_study: tx $(VENV)
	signoff sim $(CONFIG) delay --samples 0 --corner mos_tt --out build/bias_study/ext -j 1
	$(PYTHON) $(DESIGN)/bias_study.py --jobs $(JOBS)

# Spread of the lobes by device group, on sample 1 of the lobe_copies bench
lobe_spread: tx $(VENV)
	signoff sim $(CONFIG) lobe_copies --out build/lobe_spread -j $(JOBS)
	$(PYTHON) $(DESIGN)/lobe_spread.py build/lobe_spread/spec/lobe_copies/mos_tt_sample_1 --seeds 12 --jobs $(JOBS)

# Physical checks
drc lvs pex: tx
	signoff run $(CONFIG) --only $@

# Simulation
sim: tx
	signoff sim $(CONFIG) delay --corner $(CORNER)

mc: tx
	signoff sim $(CONFIG) delay --samples $(N)

# Tests and full sign-off of both configurations
# Every part always runs, so one report does not hide another.
test: tx primitives $(VENV)
	status=0; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	$(MAKE) --no-print-directory rings || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/primitives.toml || status=$$?; \
	exit $$status

clean:
	rm -rf build
