PYTHON      ?= python3
VENV        = .venv
BUILD       = build
KLAYOUT     ?= klayout
SIGNOFF     ?= signoff

CELLS       = $(filter-out __init__,$(basename $(notdir $(wildcard muxlet/cells/*.py))))
SOURCES     = $(filter-out muxlet/png.py muxlet/liberty.py muxlet/verilog.py,$(wildcard rules/*.py muxlet/*.py muxlet/cells/*.py))
CHARACTERISER = $(wildcard muxlet/characterise/*.py) muxlet/liberty.py muxlet/cells/__init__.py signoff/muxlet.limits.toml
PICTURES    = $(CELLS:%=$(BUILD)/png/%.png)
CORNERS     = typ_1p20V_25C slow_1p08V_125C
LIBERTY     = $(CORNERS:%=$(BUILD)/lib/muxlet_%.lib)

# the pins are read from pyproject.toml, so they are written down once
PINS        = $(shell $(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')

.PHONY: all venv check views clean pdk block mux4-fault-study

all: venv $(BUILD)/draw.stamp $(PICTURES) $(LIBERTY) $(BUILD)/verilog.stamp block

# PYTHON ENVIRONMENT
venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "$(PYTHON) is Python %d.%d, Muxlet needs 3.11" % sys.version_info[:2])'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet $(PINS)
	touch $@

# LAYOUT, LEF AND TEMPLATE TABLE
$(BUILD)/draw.stamp: $(VENV)/stamp $(SOURCES) | pdk
	$(VENV)/bin/python -m muxlet draw --build $(BUILD)
	touch $@

# LAYOUT PICTURES
$(BUILD)/png/%.png: $(BUILD)/draw.stamp muxlet/png.py | pdk
	$(KLAYOUT) -zz -rd gds=$(BUILD)/gds/$*.gds -rd png=$@ -r muxlet/png.py

# EXTRACTED NETLISTS
$(BUILD)/extract.stamp: $(BUILD)/draw.stamp cells/*.cdl signoff/muxlet.toml | pdk
	$(SIGNOFF) extract signoff/muxlet.toml $(CELLS)
	touch $@

# LIBERTY, ONE LIBRARY PER CORNER
$(BUILD)/lib/muxlet_%.lib: $(BUILD)/extract.stamp $(CHARACTERISER) | pdk
	$(VENV)/bin/python -m muxlet characterise --corner $* --build $(BUILD)

# VERILOG MODELS
$(BUILD)/verilog.stamp: $(BUILD)/lib/muxlet_typ_1p20V_25C.lib muxlet/verilog.py $(wildcard muxlet/cells/*.py)
	$(VENV)/bin/python -m muxlet verilog --build $(BUILD)
	touch $@

# PLACED AND ROUTED BLOCK
block: $(BUILD)/draw.stamp $(LIBERTY) | pdk
	$(MAKE) -C block

pdk:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "no ihp-sg13g2 kit under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }

# TESTS AND SIGN-OFF
check: all
	$(VENV)/bin/python -m pytest -q
	$(SIGNOFF) lock
	$(SIGNOFF) run signoff/muxlet.toml
	$(SIGNOFF) run signoff/template.toml
	$(MAKE) mux4-fault-study

# FAULT STUDY OF mu_mux4_1
mux4-fault-study: $(VENV)/stamp $(BUILD)/draw.stamp | pdk
	$(VENV)/bin/python benches/mux4_fault_study.py

# COMMITTED VIEWS
views: $(BUILD)/draw.stamp $(LIBERTY) $(BUILD)/verilog.stamp block
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/doc/template.md doc/
	mkdir -p lib verilog
	cp $(LIBERTY) lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/block/block.md doc/block.md

clean:
	rm -rf $(BUILD)
