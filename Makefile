# OCDOM cell library
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/layout.py))))
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all gds lef extract lib verilog views datasheets pages test signoff clean

all: gds lef lib verilog

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# layout
gds: $(GDS)

build/gds/%.gds: cells/%/layout.py cells/%/cell.toml $(wildcard ocdom/layout/*.py) tech/template.toml | $(PYTHON)
	$(PYTHON) $< $@

# abstract and model views
lef: gds | $(PYTHON)
	$(PYTHON) -m ocdom.lef build/gds build/lef

# extraction and characterisation
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := build/lib/ocdom_tt.lib build/lib/ocdom_ss.lib

extract: $(EXTRACTED)

.SECONDEXPANSION:
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/ocdom.toml $*

lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(wildcard cells/*/cell.toml) ocdom/cell.py ocdom/characterise.py ocdom/liberty.py ocdom/spice.py | $(PYTHON)
	$(PYTHON) -m ocdom.characterise --cells $(CELLS) --out build/lib

verilog: $(LIBS) | $(PYTHON)
	$(PYTHON) -m ocdom.verilog build/verilog --liberty build/lib/ocdom_tt.lib

# copy rebuilt views over the committed ones
views: lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# datasheet pictures and PDFs from the committed pages; the pages come from a signoff run
datasheets: gds | $(PYTHON)
	$(PYTHON) -m ocdom.datasheet render --cells $(CELLS)

pages: | $(PYTHON)
	$(PYTHON) -m ocdom.datasheet pages --cells $(CELLS)

test: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ocdom.toml

clean:
	rm -rf build
