# OCDOM cell library
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/layout.py))))
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all gds lef verilog views test signoff extract clean

all: gds lef verilog

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# layout
gds: $(GDS)

build/gds/%.gds: cells/%/layout.py cells/%/cell.toml ocdom/layout/__init__.py tech/template.toml | $(PYTHON)
	$(PYTHON) $< $@

# abstract and model views
lef: gds | $(PYTHON)
	$(PYTHON) -m ocdom.lef build/gds build/lef

verilog: | $(PYTHON)
	$(PYTHON) -m ocdom.verilog build/verilog

# copy rebuilt views over the committed ones
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: all | $(PYTHON)
	$(PYTHON) -m pytest -q tests

extract: gds
	signoff extract signoff/ocdom.toml

signoff: all
	signoff run signoff/ocdom.toml

clean:
	rm -rf build
