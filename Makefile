# Build every layout and netlist from source, then test and sign off.
PYTHON ?= python3
VENV := .venv
VPYTHON := $(VENV)/bin/python
BUILD := build
SOURCES := $(shell find poise_sigma -name '*.py')
GRID := tests/cases/primitive_points.toml
RING_LISTS := $(shell find poise_sigma -name '*.rings.toml')
DECIMATOR := $(BUILD)/cosim/sinc3.so

.PHONY: all rings extracted extracted-rc unit signoff test sizing picture sndr-long converter-load converter-picture crossings clean

all: $(BUILD)/.built $(DECIMATOR)

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(BUILD)/.built: $(VENV)/.installed $(SOURCES) $(GRID)
	$(VPYTHON) -m poise_sigma.build $(BUILD)
	$(VPYTHON) -m poise_sigma.grid $(GRID) $(BUILD)
	touch $@

# The decimator's Verilator library for d_cosim, by ngspice's vlnggen script. The script ends with exit code 0
# when Verilator or the compiler fails, so the library's presence is the test.
$(DECIMATOR): rtl/sinc3.v
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $<) > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen wrote no $@ (see $(@D)/vlnggen.log)" >&2; exit 1; }

$(VENV)/.study: $(VENV)/.installed
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,study]'
	touch $@

# The sizing study: passives at every corner, the sweep, the chosen values and the plots.
# It writes poise_sigma/sizing/passives.toml, poise_sigma/sizing/values.toml and doc/sizing/.
sizing: $(VENV)/.study
	$(VPYTHON) -m poise_sigma.sizing.study doc/sizing

# The modulator's layout for doc/modulator.rst.
picture: all
	$(VPYTHON) -m poise_sigma.picture $(BUILD)/gds/modulator.gds doc/modulator/layout.png

# Each block's ring list sits beside its source as BLOCK.rings.toml.
rings: all
	@test -n "$(RING_LISTS)" || { echo "rings: no *.rings.toml under poise_sigma" >&2; exit 1; }
	@status=0; for list in $(RING_LISTS); do \
	  $(VPYTHON) -m poise_sigma.rings $(BUILD)/gds/$$(basename $$list .rings.toml).gds $$list || status=1; \
	done; exit $$status

# signoff's own extraction, which the benches simulate
extracted: all
	signoff extract signoff/modulator.toml comparator modulator
	signoff extract signoff/converter.toml converter
	signoff extract signoff/primitives.toml grid_mim_1to4_w17p5_l17p5_4x5_ring

# the modulator with wire resistance as well, beside sign-off's capacitance-only netlist
extracted-rc: all
	signoff extract signoff/modulator_rc.toml modulator --to $(BUILD)/extracted_rc

# The sndr bench's long form outside CI: 8 warm-up words and 256 words with the tone at bin 7, at nine corners,
# beside the numpy loop; doc/modulator/sndr_long.rst and the spectra at tt_27 and at the corner of least SNDR.
# About 35 minutes of ngspice a corner with four side by side; JOBS runs at a time.
JOBS ?= 4
sndr-long: extracted $(VENV)/.study
	$(VPYTHON) benches/sndr_runs.py $(BUILD)/sndr_long --form long --keep-warmup --reuse --jobs $(JOBS) --out doc/modulator

# The converter outside CI: efficiency, VOUT and ripple against the load at tt_27 on the extracted netlist, and the
# layout picture, into doc/converter.
converter-load: extracted $(VENV)/.study
	$(VPYTHON) benches/converter_load.py $(BUILD)/converter_load --netlist $(BUILD)/extracted/converter.spice --corner tt_27
	cp $(BUILD)/converter_load/converter_load.txt $(BUILD)/converter_load/converter_load.png doc/converter/

converter-picture: all
	$(VPYTHON) -m poise_sigma.picture $(BUILD)/gds/converter.gds doc/converter/layout.png

# The crossing study outside CI: each block's shortest benches at the crossings of study/corners.toml by signoff sim,
# one bench at a time with JOBS runs side by side, and their tables in doc/comparator.rst, doc/modulator.rst and
# doc/converter.rst.
crossings: all
	$(VPYTHON) study/crossings.py run --jobs $(JOBS)
	$(VPYTHON) study/crossings.py tables

unit: extracted
	$(VPYTHON) -m pytest -q -n auto --dist loadgroup tests

# every configuration runs, and the target fails if one failed
signoff: all
	status=0; for config in primitives modulator converter; do signoff run signoff/$$config.toml || status=1; done; exit $$status

test: rings unit signoff

clean:
	rm -rf $(BUILD)
