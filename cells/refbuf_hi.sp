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
xmi_p1 d2 INP tail VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units: gm/ID 6 at L=8u, 0.63 uA/um, 10 uA: 128 um2 for 0.88 mV pair sigma
xmi_p2 d2 INP tail VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit of mi_p
xmi_n1 d1 FB tail VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as mi_p1
xmi_n2 d1 FB tail VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit of mi_n

* mirror load, degenerated
xml_1a d1 d1 s1 AVDD sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ two units: gm/ID 7.5 at L=2u, 0.42 uA/um, 48 um2
xml_1b d1 d1 s1 AVDD sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit of the load
xml_2a d2 d1 s2 AVDD sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ same as ml_1a
xml_2b d2 d1 s2 AVDD sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ unit of the load
xrd_1 AVDD s1 VSS rppd w=2u l=100u b=0 $ 13 kOhm, gm R 1.0: halves the mirror share for a 0.13 V drop
xrd_2 AVDD s2 VSS rppd w=2u l=100u b=0 $ same as rd_1

* output stage, 30 uA
xmo1 OUT d2 AVDD AVDD sg13_hv_pmos w=1.8u l=0.5u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ short L keeps d2 light, sized to the degenerated load's gate voltage
xmo2 OUT d2 AVDD AVDD sg13_hv_pmos w=1.8u l=0.5u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ unit of the output device
xmo3 OUT d2 AVDD AVDD sg13_hv_pmos w=1.8u l=0.5u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ unit of the output device
xms1 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ sink, six units of mb: 30 uA
xms2 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms3 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms4 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms5 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink
xms6 OUT IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit of the sink

* Miller compensation
xcc d2 cz cap_cmim w=24u l=24u $ 0.87 pF: 14.8 uA / 0.96 pF (wcs) = 15.5 V/us at ss
xrz cz OUT VSS rppd w=1u l=130u b=0 $ 34 kOhm: zero at 7 MHz, below the output pole at 1.5 pF

* clamp the gates in power-down
xmpd_nb IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds tail and sink off
xmpd_d2 d2 PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the output device off

* wire loads
cw_out OUT VSS 30f $ wire load estimate
.ends refbuf_hi
