* flip-around sample-and-hold
.subckt sha AVDD VSS VIN RES VCM OUT FB B IBIAS PD PD_B P_TRK P_TRK_B P_SMPIN P_SMPIN_B P_SMPRES P_SMPRES_B P_HLD P_HLD_B

* bias input diode and half-unit mirrors
xmb0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ gm/ID 14 at L=1u: 0.57 uA/um, 5 uA
xmb1 vbp IBIAS VSS VSS sg13_hv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ half unit, 2.5 uA
xmb2 vcp IBIAS VSS VSS sg13_hv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ half unit, 2.5 uA
xmb3 vbp vbp AVDD AVDD sg13_hv_pmos w=12.8u l=1u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ 2.5 uA, W scaled with the fold sources for 43 uA
xmb4 vcp vcp AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output cascode L at 14 times its density, fold source VSD tracks its VDSAT hot and cold
xmb5 vcn vbp AVDD AVDD sg13_hv_pmos w=12.8u l=1u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ copy of xmb3, 2.5 uA
xmb6 vcn vcn VSS VSS sg13_hv_nmos w=1.6u l=3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ VGS leaves 0.22 V on the sinks at tt, 0.18 V at ss and 0.29 V at ff

* clamp bias rails in power-down
xmk0 IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp, leakage only when open
xmk1 vcn PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp
xmk2 mirror PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp
xmk3 vbp PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp
xmk4 vcp PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp

* tail, 8 units for 40 uA, sets the slew current
xmt1 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt2 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt3 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt4 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt5 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt6 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt7 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA
xmt8 tail IBIAS VSS VSS sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ unit copy, 5 uA

* input pair, plus input at VCM
xm1a fold1 VCM tail VSS sg13_hv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u $ gm/ID 14 at L=1u: 0.57 uA/um, 20 uA per side
xm1b fold1 VCM tail VSS sg13_hv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u $ next finger
xm2a fold2 T tail VSS sg13_hv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u $ gm/ID 14 at L=1u: 0.57 uA/um, 20 uA per side
xm2b fold2 T tail VSS sg13_hv_nmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u $ next finger

* fold current sources
xm3a fold1 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ gm/ID 12 at L=1u: 0.25 uA/um for a 0.14 V VDSAT, 43 uA per side
xm3b fold1 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ next finger
xm3c fold1 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ next finger
xm3d fold1 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ next finger
xm4a fold2 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ gm/ID 12 at L=1u: 0.25 uA/um for a 0.14 V VDSAT, 43 uA per side
xm4b fold2 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ next finger
xm4c fold2 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ next finger
xm4d fold2 vbp AVDD AVDD sg13_hv_pmos w=45u l=1u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ next finger

* PMOS cascodes
xm5a mirror vcp fold1 AVDD sg13_hv_pmos w=9u l=0.7u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ mirror side has headroom, small for a fast fold1 node, 25 uA
xm5b mirror vcp fold1 AVDD sg13_hv_pmos w=9u l=0.7u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ next finger
xm5c mirror vcp fold1 AVDD sg13_hv_pmos w=9u l=0.7u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ next finger
xm5d mirror vcp fold1 AVDD sg13_hv_pmos w=9u l=0.7u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ next finger
xm6a OUT vcp fold2 AVDD sg13_hv_pmos w=36u l=1u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ low VDSAT and long L hold its output resistance at a 2.5 V output and AVDD 3.0 V hot, 25 uA
xm6b OUT vcp fold2 AVDD sg13_hv_pmos w=36u l=1u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ next finger
xm6c OUT vcp fold2 AVDD sg13_hv_pmos w=36u l=1u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ next finger
xm6d OUT vcp fold2 AVDD sg13_hv_pmos w=36u l=1u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ next finger

* NMOS cascode mirror
xm7a mirror vcn sink1 VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for a low VDSAT at a 0.5 V output with the sinks at 0.29 V (ff), 25 uA
xm7b mirror vcn sink1 VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ next finger
xm8a OUT vcn sink2 VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for a low VDSAT at a 0.5 V output with the sinks at 0.29 V (ff), 25 uA
xm8b OUT vcn sink2 VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ next finger
xm9a sink1 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ L=1.5u for output resistance at the low VDS of the sinks, 25 uA
xm9b sink1 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ next finger
xm9c sink1 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ next finger
xm9d sink1 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ next finger
xm10a sink2 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ L=1.5u for output resistance at the low VDS of the sinks, 25 uA
xm10b sink2 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ next finger
xm10c sink2 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ next finger
xm10d sink2 mirror VSS VSS sg13_hv_nmos w=19.5u l=1.5u ng=1 as=6.63p ad=6.63p ps=39.68u pd=39.68u $ next finger

* sampling capacitor, two 0.5 pF units
xcs1 B T cap_cmim w=18.25u l=18.25u $ 333 um2 at 1.5 fF/um2, 0.5 pF
xcs2 B T cap_cmim w=18.25u l=18.25u $ 333 um2 at 1.5 fF/um2, 0.5 pF

* output compensation
xcc FB VSS cap_cmim w=24u l=24u $ 0.86 pF keeps 60 deg in hold with the wide fold sources and output cascodes

* S1 top-plate switch
xs1n T P_TRK FB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small for little charge, Ron x Cs still clear of the track loop UGF
xs1p T P_TRK_B FB AVDD sg13_hv_pmos w=2.55u l=0.45u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u $ its charge near the NMOS charge at VCM

* S1 dummies on the top plate
* T sits at VCM whenever S1 opens, so each half's charge is the same every bit and its own dummy takes it back.
xs1dn T P_TRK_B T VSS sg13_hv_nmos w=0.68u l=0.45u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u $ above half of xs1n, fitted with xs1dp to centre the hold error at AVDD 3.0 V to 3.6 V
xs1dp T P_TRK T AVDD sg13_hv_pmos w=1.95u l=0.45u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u $ above half of xs1p, fitted with xs1dn over the corners

* S2i input switch
xs2in B P_SMPIN VIN VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 1 kOhm mid-rail with the PMOS
xs2ip B P_SMPIN_B VIN AVDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ covers the top of the range

* S2r residue switch
xs2rn B P_SMPRES RES VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ settles B in the 125 ns track
xs2rp B P_SMPRES_B RES AVDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ covers the top of the range

* S3 hold switch
xs3n B P_HLD FB VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ keeps its pole far out of the hold loop
xs3p B P_HLD_B FB AVDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ covers the top of the range

* wire loads
cw_out FB VSS 30f $ wire load estimate
cw_b B VSS 20f $ wire load estimate
cw_t T VSS 5f $ wire load estimate
.ends sha
