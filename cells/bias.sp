* beta-multiplier bias
.subckt bias AVDD VSS PD PD_B IB_SHA IB_AMP IB_COMP IB_RLO IB_RHI

* core NMOS pair, K = 4
xmn1 vn vn VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 14 at L=2u, 0.25 uA/um, 1 uA
xmn2a vp vn vr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four units of mn1: K = 4
xmn2b vp vn vr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit of K
xmn2c vp vn vr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit of K
xmn2d vp vn vr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit of K

* degeneration resistor
xr1 vr vr1 VSS rppd w=1u l=64u b=0 $ 17 kOhm segment, four set 1 uA in the core
xr2 vr1 vr2 VSS rppd w=1u l=64u b=0 $ 17 kOhm segment
xr3 vr2 vr3 VSS rppd w=1u l=64u b=0 $ 17 kOhm segment
xr4 vr3 VSS VSS rppd w=1u l=64u b=0 $ 17 kOhm segment

* core PMOS mirror
xmp1 vp vp AVDD AVDD sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/ID 8 at L=1u, 0.33 uA/um, 1 uA, small gate load for fast start
xmp2 vn vp AVDD AVDD sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ copy of mp1 into mn1

* output mirrors, 5 uA each
xmo1 IB_SHA vp AVDD AVDD sg13_hv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ five times mp1: 5 uA
xmo2 IB_AMP vp AVDD AVDD sg13_hv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ five times mp1: 5 uA
xmo3 IB_COMP vp AVDD AVDD sg13_hv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ five times mp1: 5 uA
xmo4 IB_RLO vp AVDD AVDD sg13_hv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ five times mp1: 5 uA
xmo5 IB_RHI vp AVDD AVDD sg13_hv_pmos w=15u l=1u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ five times mp1: 5 uA

* start-up
* weak pull-up, four in series: about 0.3 uA against the sense device
xmsu_pull1 su1 VSS AVDD AVDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1.1 uA alone at Vsg 3.3 V
xmsu_pull2 su2 VSS su1 AVDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series unit
xmsu_pull3 su3 VSS su2 AVDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series unit
xmsu_pull4 st VSS su3 AVDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series unit
xmsu_sense st vn VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of mn1: 1 uA overpowers the 0.3 uA pull-up
xmsu_kick vp st vk VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls vp down while vn is low
xmsu_en vk PD_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the kick path in power-down

* power-down clamps
xmpd_vp vp PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds every PMOS gate at AVDD
xmpd_vn vn PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the NMOS gates at VSS
xmpd_st st PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ presets the start-up node for a fast kick

* wire loads
cw_vp vp VSS 30f $ wire load estimate
cw_vn vn VSS 10f $ wire load estimate
.ends bias
