* preamplifier and latch comparator
.subckt comp AVDD VSS INP INN IBIAS PD PD_B P_LATCH P_LATCH_B D

* bias input and tail, 10 uA
xmb0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ gm/ID 14 at L=1u: 0.57 uA/um, 5 uA
xmk0 IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down clamp
xmk1 vcas PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down clamp
xmt1 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt2 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA

* preamplifier pair
xm1a casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ gm/ID 16 at L=2u: 44 um2 per side for matching, 5 uA
xm1b casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ second finger
xm2a casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ gm/ID 16 at L=2u: 44 um2 per side for matching, 5 uA
xm2b casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ second finger

* preamplifier cascodes
* The cascodes keep the latch kick on pren and prep off the Cgd of the large input pair.
xmc1 pren vcas casn VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 12 at L=0.45u: 3 uA/um, 5 uA
xmc2 prep vcas casp VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 12 at L=0.45u: 3 uA/um, 5 uA
xmb1 vcas IBIAS VSS VSS sg13_hv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ half unit, 2.5 uA
xmb2 vcas vcas AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gm/ID 4 at L=2u: VSG 1.1 V puts vcas near AVDD - 1.1 V
* Decouple vcas, because the latch kick reaches it through the cascode Cgd and the cascode sources follow it onto the input pair.
xcvcas vcas VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF against about 25 fF on vcas, 100 ns to charge at wake-up

* preamplifier loads, 150 kOhm per side
xr1a AVDD r1 VSS rppd w=0.5u l=144u b=0 $ 75 kOhm at 260 ohm/sq, gain 11 with 80 uS
xr1b r1 pren VSS rppd w=0.5u l=144u b=0 $ second half
xr2a AVDD r2 VSS rppd w=0.5u l=144u b=0 $ 75 kOhm at 260 ohm/sq, gain 11 with 80 uS
xr2b r2 prep VSS rppd w=0.5u l=144u b=0 $ second half

* regenerative latch, resets high while P_LATCH is low
xml0 lat_tail P_LATCH VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ clocked tail, fast start of regeneration
xml1 lat_x1 prep lat_tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short L for speed, offset divided by the preamp gain
xml2 lat_x2 pren lat_tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short L for speed, offset divided by the preamp gain
xml3 latn latp lat_x1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled NMOS
xml4 latp latn lat_x2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled NMOS
xml5 latn latp AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled PMOS
xml6 latp latn AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled PMOS
xml7 latn P_LATCH AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset switch
xml8 latp P_LATCH AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset switch
xml9 lat_x1 P_LATCH AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset switch, clears the internal node
xml10 lat_x2 P_LATCH AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset switch, clears the internal node

* buffer latch outputs
* Equal inverters isolate latn and latp, because the SR latch gates load them by its stored state and made the decision favour the previous one.
xmi1p set latn AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the latch
xmi1n set latn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch
xmi2p rst latp AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the latch
xmi2n rst latp VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch

* SR latch of two NORs, holds d through the reset
xmn1p nor1 rst AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked PMOS, four times the NMOS
xmn1q q q_b nor1 AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked PMOS
xmn1n q rst VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
xmn1m q q_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
xmn2p nor2 set AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked PMOS, four times the NMOS
xmn2q q_b q nor2 AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked PMOS
xmn2n q_b set VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
xmn2m q_b q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic

* output buffer
xmo1p d_b q AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first stage
xmo1n d_b q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage
xmo2p D d_b AVDD AVDD sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 0.3 ns into 50 fF
xmo2n D d_b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.3 ns into 50 fF
xmq1p q_bb q_b AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balances the load of q
xmq1n q_bb q_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balances the load of q

* wire loads
cw_inp INP VSS 10f $ wire load estimate
cw_pren pren VSS 5f $ wire load estimate
cw_prep prep VSS 5f $ wire load estimate
cw_d D VSS 20f $ wire load estimate
.ends comp
