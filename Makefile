# adc8 build

ROOT := $(abspath .)
COSIM := build/cosim
RTL := rtl/adc_ctrl_cosim.v rtl/adc_ctrl.sv rtl/adc_sequencer.sv rtl/adc_clock_gate.sv
JOBS ?= $(shell nproc)

.PHONY: all cosim layout rules coupling tables test signoff convert crossings plots clean

all: cosim layout

# G2A layout from the kit's PCells; KLayout draws each PCell once into build/layout/pcells
layout: build/layout/amp.gds

build/layout/amp.gds: layout/*.py cells/amp.sp
	python3 -c "import gdstk" 2>/dev/null || python3 -m pip install -q gdstk
	python3 layout/amp.py

# own LU.b and wide-line spacing scripts on the drawn amplifier
rules: layout
	python3 layout/check_latchup.py build/layout/amp.gds
	python3 layout/check_wide_spacing.py build/layout/amp.gds

# coupling from the X group to RES, OUT, far, the references and the switch lines, on the extracted amplifier,
# less the own-plate fringe of a lone capacitor unit extracted in the same run
UNIT := build/coupling
coupling: layout
	signoff extract signoff/amp.toml amp
	rm -rf $(UNIT)
	python3 layout/lone_unit.py --out $(UNIT)
	signoff extract $(UNIT)/cmim_unit.toml cmim_unit --to $(UNIT) --out build/signoff/cmim_unit
	python3 layout/check_coupling.py build/extracted/amp.spice --unit $(UNIT)/cmim_unit.spice

# Verilator libraries for d_cosim, one folder each because vlnggen writes into the current folder
cosim: $(COSIM)/wake7/adc_ctrl_cosim.so $(COSIM)/wake3/adc_ctrl_cosim.so

$(COSIM)/wake%/adc_ctrl_cosim.so: $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -GWAKE_CYCLES=$* $(addprefix $(ROOT)/,$(RTL)) > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	test -f $@

tables:
	python3 tables/make_tables.py

test: cosim layout rules
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

signoff: cosim layout
	signoff run signoff/adc.toml -j $(JOBS)

# Layout picture for the documents, committed with its generator
plots: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/amp.gds -rd png=doc/amp_layout.png

# Shortest block benches at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: cosim layout
	python3 crossings/run_crossings.py -j $(JOBS)

# One conversion at the typical corner; VIN sets the input in volts
VIN ?= 1.2345
convert: cosim layout
	signoff sim signoff/adc.toml convert --corner tt --at vin_volts=$(VIN)

clean:
	rm -rf build
