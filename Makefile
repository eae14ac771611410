# adc8 build

ROOT := $(abspath .)
COSIM := build/cosim
RTL := rtl/adc_ctrl_cosim.v rtl/adc_ctrl.sv rtl/adc_sequencer.sv rtl/adc_clock_gate.sv
SYNTH := build/synth
SYNTH_RTL := rtl/adc_ctrl.sv rtl/adc_sequencer.sv rtl/sg13g2/adc_clock_gate.v
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
JOBS ?= $(shell nproc)

.PHONY: all cosim synth leakage layout rules coupling tables test signoff mismatch convert crossings plots flow logic clean

all: cosim synth layout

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

# adc_ctrl on the kit's cells: the sequencer on DVDD_CORE behind the supply switch, the rest on DVDD
synth: $(SYNTH)/adc_ctrl.sp

$(SYNTH)/adc_ctrl.v $(SYNTH)/adc_ctrl.json &: synth/adc_ctrl.tcl synth/isolation.v $(SYNTH_RTL)
	mkdir -p $(SYNTH)
	SYNTH_OUT=$(SYNTH) yosys -q -l $(SYNTH)/yosys.log -c synth/adc_ctrl.tcl || (tail -30 $(SYNTH)/yosys.log; exit 1)

$(SYNTH)/adc_ctrl.sp: $(SYNTH)/adc_ctrl.json synth/spice_netlist.py
	python3 synth/spice_netlist.py $< $(CELL_SPICE) $@

# Leakage of the synthesised cells at ff, 105 C, outside CI; writes doc/leakage.rst
leakage: synth
	python3 synth/leakage.py

tables:
	python3 tables/make_tables.py

test: cosim synth layout rules
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

signoff: cosim synth layout
	signoff run signoff/adc.toml -j $(JOBS)

# Datasheet pictures, committed with their generators; RUN names the sign-off run that the curves come from
RUN ?= build/signoff/adc
plots: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/amp.gds -rd png=doc/amp_layout.png
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/make_plots.py $(RUN)

# Converter accuracy over mismatch: 1,000 model dies drawn from the seeds of the sign-off run in RUN
mismatch:
	python3 -m model.mismatch $(RUN)

# Control logic through the kit's stock OpenROAD flow, RTL to detailed route
flow:
	flow/run_flow.sh build/flow

# Control logic bench around the model (Verilator) and reset test (Icarus)
logic:
	bash verify/run_logic.sh bench build/logic_bench
	bash verify/run_logic.sh reset build/logic_reset

# Shortest block benches at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: cosim layout
	python3 crossings/run_crossings.py -j $(JOBS)

# One conversion at the typical corner; VIN sets the input in volts
VIN ?= 1.2345
convert: cosim layout
	signoff sim benches/convert.toml convert --corner tt --at vin_volts=$(VIN)

clean:
	rm -rf build
