# Settling floor study: make run (needs build/extracted from make extract at the top)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
WORK ?= ../../build/studies/settling_floor

.PHONY: run tables
run:
	$(PYTHON) run.py --work $(WORK)

tables:
	$(PYTHON) run.py --tables
