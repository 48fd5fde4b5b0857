# Build every layout and netlist from source, then test and sign off.
PYTHON ?= python3
VENV := .venv
VPYTHON := $(VENV)/bin/python
BUILD := build
SOURCES := $(shell find poise_sigma -name '*.py')

.PHONY: all extracted unit signoff test clean

all: $(BUILD)/.built

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(BUILD)/.built: $(VENV)/.installed $(SOURCES)
	$(VPYTHON) -m poise_sigma.build $(BUILD)
	touch $@

# signoff's own extraction, which the benches simulate
extracted: all
	signoff extract signoff/modulator.toml comparator

unit: extracted
	$(VPYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/modulator.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
