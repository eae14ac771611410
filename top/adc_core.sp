* adc8 analog core
.subckt adc_core AVDD VSS DVDD VIN REFH REFL L_TRK L_SMPIN L_SMPRES L_HLD L_RST L_TOP L_REFHI L_REFLO L_AMP
+ L_LATCH L_PD DEC

* level shifters, one a phase line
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
xup_pd     L_PD     PD       PD_B       DVDD AVDD VSS lvlup

* bias and references
xbias   AVDD VSS PD PD_B IB_SHA IB_AMP IB_COMP IB_RLO IB_RHI bias
xladder AVDD VSS REFH REFL PD PD_B TAPL VCM TAPH ladder
xreflo  AVDD VSS TAPL VXL VXL IB_RLO PD PD_B refbuf_lo
xrefhi  AVDD VSS TAPH VXH VXH IB_RHI PD PD_B refbuf_hi

* residue loop
xsha  AVDD VSS VIN RES VCM VSH VSH B IB_SHA PD PD_B P_TRK P_TRK_B P_SMPIN P_SMPIN_B P_SMPRES P_SMPRES_B P_HLD P_HLD_B sha
xamp  AVDD VSS VCM VSH VXH VXL RES RES IB_AMP PD PD_B P_RST P_RST_B P_TOP P_TOP_B P_REFHI P_REFHI_B P_REFLO P_REFLO_B
+ P_AMP P_AMP_B amp
xcomp AVDD VSS B VCM IB_COMP PD PD_B P_LATCH P_LATCH_B D comp
xdn_d D DEC DVDD VSS lvldn
.ends adc_core
