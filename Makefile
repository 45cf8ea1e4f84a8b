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
	$(VENV)/bin/pytest -v -n $(JOBS) --dist loadfile

signoff:
	signoff run signoff/elkin.toml

# Copy the written library and the reports into the committed samples, each naming its run
sample:
	cp build/lib/tt/elkin_tt.lib doc/samples/elkin_tt.lib
	cp build/sky130/tt/fit/report.md doc/device_fits.md
	cp build/sky130/tt/effort/report.md doc/effort.md
	cp build/sky130/tt/stage/report.md doc/stage.md
	cat build/sky130/tt/ring/report.md build/sky130/tt/ring/every_input/report.md > doc/rings.md

clean-cache:
	rm -rf build/cache build/runs build/failed
