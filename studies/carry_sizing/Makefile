# Carry sizing study: make run
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: run
run:
	python3 run.py
