* preamplifier and latch comparator
.subckt comp AVDD VSS INP INN IBIAS PD PD_B P_LATCH P_LATCH_B D

* bias input and tail, 15 uA
xmb0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ gm/ID 14 at L=1u: 0.57 uA/um, 5 uA
xmk0 IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down clamp
xmk1 vcas PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down clamp
xmt1 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt2 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt3 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ third unit, slews the tail faster after a 2 V step of B

* preamplifier pair, eight fingers a side
* After B steps up by 2 V, the channel that forms in the INP side is charged through the tail source, and the tail
* slews back past the gate of the INN side. Its coupling reaches VCM, so the fingers are kept at L=2u, where the
* charge drawn from VCM is about 40 fC against 65 fC at L=4u.
xm1a casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ gm/ID 19 at L=2u: 176 um2 per side for matching, 7.5 uA
xm1b casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm1c casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm1d casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm1e casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm1f casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm1g casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm1h casn INP tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm2a casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ gm/ID 19 at L=2u: 176 um2 per side for matching, 7.5 uA
xm2b casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm2c casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm2d casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm2e casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm2f casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm2g casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side
xm2h casp INN tail VSS sg13_hv_nmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ finger of the 176 um2 side

* preamplifier cascodes
* The cascodes keep the latch kick on pren and prep off the Cgd of the large input pair.
xmc1 pren vcas casn VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.9 uA/um at L=0.45u, 7.5 uA
xmc2 prep vcas casp VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.9 uA/um at L=0.45u, 7.5 uA
xmb1 vcas IBIAS VSS VSS sg13_hv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ half unit, 2.5 uA
xmb2 vcas vcas AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gm/ID 4 at L=2u: VSG 1.1 V puts vcas near AVDD - 1.1 V
* Decouple vcas, because the latch kick reaches it through the cascode Cgd and the cascode sources follow it onto the input pair.
xcvcas vcas VSS cap_cmim w=18.25u l=18.25u $ 0.5 pF holds the kick on B to 0.3 mV at ff, 0.26 us to charge at wake-up

* keep the idle cascode on
* Bleed both cascode sources, because the cascode of the side that B turns off otherwise settles by subthreshold
* current for microseconds, and its source rising under the INN Cgd draws about 10 nA from VCM at the next sample.
xmh1 casn IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.3 uA, long for matching
xmh2 casp IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.3 uA, long for matching

* clamp the preamplifier outputs
* When B falls by 2 V, the INP channel empties into the tail and the INN side pulls its output down to the rail.
* Each clamp feeds its output from AVDD once it falls a threshold below vcas, so the tail recovers in nanoseconds and
* not through the loads. The clamps stay off in normal operation.
xmcl1 AVDD vcas pren VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide enough for the mA of the recovery
xmcl2 AVDD vcas prep VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide enough for the mA of the recovery

* preamplifier loads, 100 kOhm per side
xr1a AVDD r1 VSS rppd w=0.5u l=96u b=0 $ 50 kOhm at 260 ohm/sq, gain 15 with 150 uS, 1.5 V drop with the whole tail
xr1b r1 pren VSS rppd w=0.5u l=96u b=0 $ second half
xr2a AVDD r2 VSS rppd w=0.5u l=96u b=0 $ 50 kOhm at 260 ohm/sq, gain 15 with 150 uS, 1.5 V drop with the whole tail
xr2b r2 prep VSS rppd w=0.5u l=96u b=0 $ second half

* regenerative latch, resets high while P_LATCH is low
* The latch inputs precharge lat_tail to about 2 V, and their channels form from pren and prep when the tail falls.
* A weak clocked tail spreads that charge over a few nanoseconds, which keeps its kick on B under the budget and
* lands it after S1 has opened. The tail is narrow rather than long, because the channel of a 1u/8u tail lifted
* lat_tail above AVDD when P_LATCH rose, and the conversion deck stopped there.
xml0 lat_tail P_LATCH VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow clocked tail, decision in 5 ns to 7 ns
xml1 lat_x1 prep lat_tail VSS sg13_hv_nmos w=8u l=1.8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 14.4 um2, offset divided by the preamp gain
xml2 lat_x2 pren lat_tail VSS sg13_hv_nmos w=8u l=1.8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 14.4 um2, offset divided by the preamp gain
xml3 latn latp lat_x1 VSS sg13_hv_nmos w=4u l=0.9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cross-coupled NMOS, 3.6 um2 for matching
xml4 latp latn lat_x2 VSS sg13_hv_nmos w=4u l=0.9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cross-coupled NMOS, 3.6 um2 for matching
xml5 latn latp AVDD AVDD sg13_hv_pmos w=4u l=0.9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cross-coupled PMOS, 3.6 um2 for matching
xml6 latp latn AVDD AVDD sg13_hv_pmos w=4u l=0.9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cross-coupled PMOS, 3.6 um2 for matching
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
