* reference buffer for VXL
.subckt refbuf_lo AVDD VSS INP OUT FB IBIAS PD PD_B

* terminate the bias current and make the PMOS bias line
xmb IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ gm/ID 10 at L=2u, 0.8 uA/um, 5 uA
xmbn pb IBIAS VSS VSS sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ copy of mb, 5 uA into mbp
xmbp pb pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gm/ID 9 at L=2u, 0.25 uA/um, 5 uA

* tail, four units: 20 uA
xmt1 tail pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit copy of mbp, 5 uA
xmt2 tail pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit copy of mbp
xmt3 tail pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit copy of mbp
xmt4 tail pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit copy of mbp

* input pair, OUT fed back to the minus input
xmi_p d2 INP tail AVDD sg13_hv_pmos w=48u l=3u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ gm/ID 8 at L=3u, 0.22 uA/um, 10 uA: 144 um2 for 0.56 mV pair sigma
xmi_n d1 FB tail AVDD sg13_hv_pmos w=48u l=3u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ same as mi_p

* mirror load, degenerated
xml_1a d1 d1 s1 VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units: gm/ID 10 at L=2u, 0.67 uA/um, 32 um2
xml_1b d1 d1 s1 VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit of the load
xml_2a d2 d1 s2 VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as ml_1a
xml_2b d2 d1 s2 VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit of the load
xrd_1 s1 VSS VSS rppd w=2u l=130u b=0 $ 17 kOhm, gm R 1.8: cuts the mirror share by 2.8 for a 0.18 V drop
xrd_2 s2 VSS VSS rppd w=2u l=130u b=0 $ same as rd_1

* output stage, 25 uA
xmo1 OUT d2 VSS VSS sg13_hv_nmos w=0.36u l=0.5u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u $ short L keeps d2 light, sized to the degenerated load's gate voltage
xmo2 OUT d2 VSS VSS sg13_hv_nmos w=0.36u l=0.5u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u $ unit of the output device
xmo3 OUT d2 VSS VSS sg13_hv_nmos w=0.36u l=0.5u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u $ unit of the output device
xmo4 OUT d2 VSS VSS sg13_hv_nmos w=0.36u l=0.5u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u $ unit of the output device
xmo5 OUT d2 VSS VSS sg13_hv_nmos w=0.36u l=0.5u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u $ unit of the output device
xms1 OUT pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ source, five units of mbp: 25 uA
xms2 OUT pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit of the source
xms3 OUT pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit of the source
xms4 OUT pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit of the source
xms5 OUT pb AVDD AVDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ unit of the source

* Miller compensation
xcc d2 cz cap_cmim w=25u l=25u $ 0.94 pF: 15.8 uA / 1.04 pF (wcs) = 15.2 V/us at ss
xrz cz OUT VSS rppd w=1u l=110u b=0 $ 29 kOhm: zero at 8 MHz, just below the output pole at 1.5 pF

* damp the output
* With S5l open, OUT carries only its wiring, and the nulling resistor alone would hold the loop gain above unity up to
* 65 MHz. The RC divides that gain by about 3.5 above 10 MHz and draws no current at DC.
xr_damp OUT damp VSS rppd w=1u l=45u b=0 $ 11.6 kOhm against the 29 kOhm nulling resistor: loop gain below unity with S5l open
xc_damp damp VSS cap_cmim w=30u l=30u $ 1.35 pF: corner at 10 MHz, small enough to settle a 1.5 V step in 250 ns at ss, 105 C

* clamp the gates in power-down
xmpd_nb IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the bias mirror off
xmpd_pb pb PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds tail and source off
xmpd_d2 d2 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the output device off

* wire loads
cw_out OUT VSS 30f $ wire load estimate
.ends refbuf_lo
