# Korq build and test entry points

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)/model
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test unit signoff ringdown table clean

all: venv

# python environment for the model, the fit and the benches' scripts
venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# unit tests, then every sign-off configuration whole
test: unit signoff

unit: venv
	$(PYTHON) -m pytest tests -q

signoff: venv
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the main job: typical ring-down at the mid codes, the pick and the trimmed ring-down
ringdown: venv
	signoff sim signoff/korq.toml filter_trim --corner tt --samples 0

# README results table from the last run's spec/table.md
table: venv
	$(PYTHON) scripts/results_table.py

clean:
	rm -rf build $(VENV)
