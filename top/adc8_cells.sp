* adc8 macro with its control logic on the kit's cells
.include adc_core.sp
.include ../build/synth/adc_ctrl.sp

.subckt adc8_cells AVDD VSS DVDD VIN REFH REFL CLK RST_N PD START DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DONE READY
xcore AVDD VSS DVDD VIN REFH REFL L_TRK L_SMPIN L_SMPRES L_HLD L_RST L_TOP L_REFHI L_REFLO L_AMP L_LATCH L_PD
+ DEC adc_core

* control logic, synthesised by make synth; the cell outputs drive the shifters directly
xlogic CLK RST_N PD START DEC L_TRK L_SMPIN L_SMPRES L_HLD L_RST L_TOP L_REFHI L_REFLO L_AMP L_LATCH L_PD CORE_OFF
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DONE READY DVDD DVDD_CORE VSS adc_ctrl

* sequencer supply
xswitch DVDD DVDD_CORE CORE_OFF VSS logic_switch

* wire loads
cw_trk    L_TRK    VSS 5f $ wire load estimate
cw_smpin  L_SMPIN  VSS 5f $ wire load estimate
cw_smpres L_SMPRES VSS 5f $ wire load estimate
cw_hld    L_HLD    VSS 5f $ wire load estimate
cw_rst    L_RST    VSS 5f $ wire load estimate
cw_top    L_TOP    VSS 5f $ wire load estimate
cw_refhi  L_REFHI  VSS 5f $ wire load estimate
cw_reflo  L_REFLO  VSS 5f $ wire load estimate
cw_amp    L_AMP    VSS 5f $ wire load estimate
cw_latch  L_LATCH  VSS 5f $ wire load estimate
cw_pd     L_PD     VSS 5f $ wire load estimate
cw_off    CORE_OFF VSS 10f $ wire load estimate to the switch
.ends adc8_cells
