# OCDOM cell library
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/layout.py))))
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all gds lef extract lib verilog views datasheets pages test signoff block timing block-picture clean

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

signoff: all
	signoff run signoff/ocdom.toml

# placed and routed block, ORFS work folders under build/block
FLOW_HOME ?= /opt/orfs/flow
BLOCK_CORES ?= 4
BLOCK_CELLS := ocd_dbuf_1 ocd_dand2_1 ocd_dao22_1 ocd_dor4_1 ocd_modl4_1
BLOCK_SOURCES := block/ocdom_block.v block/config.mk block/constraint.sdc block/make_tracks.tcl block/clk_driver_keep.tcl block/clk_driver_release.tcl block/dh_rows.tcl
BLOCK_VIEWS := $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=lef/%.lef) lef/ocdom_sites.lef $(wildcard lib/*.lib)
BLOCK_RESULTS := build/block/results/ihp-sg13g2/ocdom_block/base
BLOCK := build/block/6_final.odb build/block/6_final.gds build/block/6_final.v build/block/6_final.spef

block: $(BLOCK)

$(BLOCK) &: $(BLOCK_SOURCES) $(BLOCK_VIEWS)
	rm -rf build/block
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(BLOCK_CORES)
	cp $(BLOCK:build/block/%=$(BLOCK_RESULTS)/%) build/block/

# the routed block against the clock plan of block/constraint.sdc, at tt and ss
CLOCK_PERIOD := $(shell sed -n 's/^set clk_period //p' block/constraint.sdc)
CLOCK_HIGH := $(shell sed -n 's/^set clk_high //p' block/constraint.sdc)

timing: $(BLOCK) | $(PYTHON)
	$(PYTHON) -m ocdom.timing check --netlist routed --corner tt --period $(CLOCK_PERIOD) --high $(CLOCK_HIGH)
	$(PYTHON) -m ocdom.timing check --netlist routed --corner ss --period $(CLOCK_PERIOD) --high $(CLOCK_HIGH)

block-picture: $(BLOCK) | $(PYTHON)
	$(PYTHON) block/picture.py build/block/6_final.gds build/block/6_final.png

# the tests simulate and check the routed netlist too
test: $(BLOCK) | $(PYTHON)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
