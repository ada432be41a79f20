# Precharge length study: make run (needs build/extracted from make extract at the top)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: run
run:
	python3 run.py
