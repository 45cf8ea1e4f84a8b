# ELKIN build

PYTHON ?= python3
VENV := build/venv
JOBS ?= $(shell nproc)
ELKIN := $(VENV)/bin/elkin

.PHONY: all test signoff sample clean-cache

all: $(VENV)/.installed
	$(ELKIN) all --jobs $(JOBS)

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

test: $(VENV)/.installed
	$(VENV)/bin/pytest -v

signoff:
	signoff run signoff/elkin.toml

# Copy the written library into the committed sample, with the run named in its header
sample:
	cp build/lib/tt/elkin_tt.lib doc/samples/elkin_tt.lib

clean-cache:
	rm -rf build/cache build/runs build/failed
