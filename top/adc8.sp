* adc8 macro with its control logic
.include adc_core.sp

.subckt adc8 AVDD VSS DVDD VIN REFH REFL CLK RST_N PD START DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DONE READY
xcore AVDD VSS DVDD VIN REFH REFL L_TRK L_SMPIN L_SMPRES L_HLD L_RST L_TOP L_REFHI L_REFLO L_AMP L_LATCH L_PD
+ DEC adc_core

* logic inputs
alogic_in [CLK RST_N PD START DEC] [clk_d rst_n_d pd_d start_d d_d] adc8_logic_in
.model adc8_logic_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd})

* control logic, compiled by Verilator; the deck's .model adc8_ctrl names the library
alogic [clk_d rst_n_d pd_d start_d d_d] [trk_d smpin_d smpres_d hld_d rst_d top_d refhi_d reflo_d amp_d latch_d pd_ana_d
+ ready_d done_d q7 q6 q5 q4 q3 q2 q1 q0] adc8_ctrl

* logic outputs at DVDD level
alogic_out [trk_d smpin_d smpres_d hld_d rst_d top_d refhi_d reflo_d amp_d latch_d pd_ana_d ready_d done_d q7 q6 q5 q4
+ q3 q2 q1 q0] [D_TRK D_SMPIN D_SMPRES D_HLD D_RST D_TOP D_REFHI D_REFLO D_AMP D_LATCH D_PD READY DONE DOUT7 DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0] adc8_logic_out
.model adc8_logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.5n t_fall=0.5n)

* standard-cell drive into each shifter
rdrv_trk    D_TRK    L_TRK    3k
rdrv_smpin  D_SMPIN  L_SMPIN  3k
rdrv_smpres D_SMPRES L_SMPRES 3k
rdrv_hld    D_HLD    L_HLD    3k
rdrv_rst    D_RST    L_RST    3k
rdrv_top    D_TOP    L_TOP    3k
rdrv_refhi  D_REFHI  L_REFHI  3k
rdrv_reflo  D_REFLO  L_REFLO  3k
rdrv_amp    D_AMP    L_AMP    3k
rdrv_latch  D_LATCH  L_LATCH  3k
rdrv_pd     D_PD     L_PD     3k
.ends adc8
