* adc8 control logic behind its supply switch
.include ../build/synth/adc_ctrl.sp

.subckt adc8_logic AVDD VSS DVDD CLK RST_N PD START DEC READY
xlogic CLK RST_N PD START DEC L_TRK L_SMPIN L_SMPRES L_HLD L_RST L_TOP L_REFHI L_REFLO L_AMP L_LATCH L_PD CORE_OFF
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DONE READY DVDD DVDD_CORE VSS adc_ctrl

* sequencer supply
xswitch DVDD DVDD_CORE CORE_OFF VSS logic_switch

* shifters as the line loads
xup_trk    L_TRK    P_TRK    P_TRK_B    DVDD AVDD VSS lvlup
xup_smpin  L_SMPIN  P_SMPIN  P_SMPIN_B  DVDD AVDD VSS lvlup
xup_smpres L_SMPRES P_SMPRES P_SMPRES_B DVDD AVDD VSS lvlup
xup_hld    L_HLD    P_HLD    P_HLD_B    DVDD AVDD VSS lvlup
xup_rst    L_RST    P_RST    P_RST_B    DVDD AVDD VSS lvlup
xup_top    L_TOP    P_TOP    P_TOP_B    DVDD AVDD VSS lvlup
xup_refhi  L_REFHI  P_REFHI  P_REFHI_B  DVDD AVDD VSS lvlup
xup_reflo  L_REFLO  P_REFLO  P_REFLO_B  DVDD AVDD VSS lvlup
xup_amp    L_AMP    P_AMP    P_AMP_B    DVDD AVDD VSS lvlup
xup_latch  L_LATCH  P_LATCH  P_LATCH_B  DVDD AVDD VSS lvlup
xup_pd     L_PD     P_PD     P_PD_B     DVDD AVDD VSS lvlup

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
.ends adc8_logic

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* logic inputs through their drivers
rclk clk_src clk 50
rrst rst_src rst_n 50
rpd pd_src pd 50
rstart start_src start 50

* Hold the comparator decision low
* At 1.2 V in, the first two decisions of a conversion are both low.
vdec dec 0 0

xadc avdd 0 dvdd clk rst_n pd start dec ready adc8_logic
