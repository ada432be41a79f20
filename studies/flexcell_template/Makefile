# flexcell template study; the venv lives outside the repository
VENV ?= /tmp/flexcell-venv
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE PDK_ROOT

.PHONY: run venv

run: $(VENV)/.installed
	$(VENV)/bin/python run.py

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/pip install -r requirements.txt
	touch $@
