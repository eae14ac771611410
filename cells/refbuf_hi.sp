* reference buffer for VXH
.subckt refbuf_hi AVDD VSS INP OUT FB IBIAS PD PD_B

* terminate the bias current
xmb IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ gm/ID 10 at L=2u, 0.8 uA/um, 5 uA

* tail, four units: 20 uA
xmt1 tail IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit copy of mb, 5 uA
xmt2 tail IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit copy of mb
xmt3 tail IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit copy of mb
xmt4 tail IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit copy of mb

* input pair, OUT fed back to the minus input
xmi_p d2 INP tail VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/ID 6 at L=4u, 1.25 uA/um, 10 uA: 32 um2 for matching, low gm keeps Cc small
xmi_n d1 FB tail VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as mi_p

* mirror load, degenerated
xml_1 d1 d1 s1 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ gm/ID 8 at L=1u, 0.8 uA/um, 10 uA
xml_2 d2 d1 s2 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ same as ml_1
xrd_1 AVDD s1 VSS rppd w=2u l=50u b=0 $ 6.5 kOhm, gm R 0.5: a third off the mirror share for a 65 mV drop
xrd_2 AVDD s2 VSS rppd w=2u l=50u b=0 $ same as rd_1

* output stage, 30 uA
xmo1 OUT d2 AVDD AVDD sg13_hv_pmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ Vsg of the degenerated load at 10 uA: no systematic offset
xmo2 OUT d2 AVDD AVDD sg13_hv_pmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ unit of the output device
xmo3 OUT d2 AVDD AVDD sg13_hv_pmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ unit of the output device
xms1 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ sink, six units of mb: 30 uA
xms2 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms3 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms4 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms5 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms6 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink

* Miller compensation
xcc d2 cz cap_cmim w=21.6u l=21.6u $ 0.70 pF: 20 uA / 0.7 pF = 28 V/us, GBW near 11 MHz
xrz cz OUT VSS rppd w=1u l=70u b=0 $ 18 kOhm, four times 1/gm2: zero near the output pole at 2.5 pF

* clamp the gates in power-down
xmpd_nb IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds tail and sink off
xmpd_d2 d2 PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the output device off

* wire loads
cw_out OUT VSS 30f $ wire load estimate
.ends refbuf_hi
