# adc_ctrl synthesis
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SYNTH_OUT)
set unused {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use [concat {*}[lmap cell $unused {list -dont_use $cell}]]
set sequencer_outputs {adc_ctrl/w:lines adc_ctrl/w:core_dout %u adc_ctrl/w:core_done %u adc_ctrl/w:core_ready %u}

# Read the kit's cells and the RTL, the mapped clock gate as plain Verilog
read_liberty -lib $liberty
read_verilog rtl/sg13g2/adc_clock_gate.v
read_slang --keep-hierarchy --top adc_ctrl rtl/adc_ctrl.sv rtl/adc_sequencer.sv
hierarchy -check -top adc_ctrl

# Name the sequencer, which sits on its own supply
# slang names the elaborated module after its instance, so the type of the instance changes with it.
chtype -map {adc_sequencer$adc_ctrl.sequencer} adc_sequencer adc_ctrl
yosys rename {adc_sequencer$adc_ctrl.sequencer} adc_sequencer
setattr -mod -set keep_hierarchy 1 adc_sequencer

# Clamp the sequencer outputs with AND cells
yosys proc
opt_clean
select -set clamps {*}$sequencer_outputs %co1 adc_ctrl/t:\$and %i
select -assert-count 13 @clamps ;# ten lines, DOUT, DONE and READY
techmap -map synth/isolation.v @clamps

# Map onto the kit's cells
synth -top adc_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt_clean
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# Check and write the netlist
check -assert
stat -liberty $liberty
write_verilog -noattr $out/adc_ctrl.v
write_json $out/adc_ctrl.json
