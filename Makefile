# adc8 build

ROOT := $(abspath .)
COSIM := build/cosim
RTL := rtl/adc_ctrl_cosim.v rtl/adc_ctrl.sv
JOBS ?= $(shell nproc)

.PHONY: all cosim tables test signoff convert clean

all: cosim

# Verilator libraries for d_cosim, one folder each because vlnggen writes into the current folder
cosim: $(COSIM)/wake7/adc_ctrl_cosim.so $(COSIM)/wake3/adc_ctrl_cosim.so

$(COSIM)/wake%/adc_ctrl_cosim.so: $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -GWAKE_CYCLES=$* $(addprefix $(ROOT)/,$(RTL)) > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	test -f $@

tables:
	python3 tables/make_tables.py

test: cosim
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

signoff: cosim
	signoff run signoff/adc.toml -j $(JOBS)

# One conversion at the typical corner; VIN sets the input in volts
VIN ?= 1.2345
convert: cosim
	signoff sim signoff/adc.toml convert --corner tt --at vin_volts=$(VIN)

clean:
	rm -rf build
