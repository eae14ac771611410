* amp: gain-of-minus-2 amplifier (G2A)
.subckt amp AVDD VSS VCM VSH VXH VXL OUT RES IBIAS PD PD_B P_RST P_RST_B P_TOP P_TOP_B P_REFHI P_REFHI_B P_REFLO P_REFLO_B P_AMP P_AMP_B

* terminate the reference current
xmb0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ gm/ID 12 at L=1u, 1 uA/um, 5 uA

* derive the PMOS and cascode bias lines
xmb1 vbp IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy of xmb0, 5 uA
xmpb1 vbp vbp AVDD AVDD sg13_hv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 5 uA, the top sources are 14.4 copies
xmb2 vbpc IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy of xmb0, 5 uA
xmpbc vbpc vbpc AVDD AVDD sg13_hv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ long narrow diode leaves about 0.3 V across the top source, 0.06 V above its VDSAT
xmpb3 vbnc vbp AVDD AVDD sg13_hv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ copy of xmpb1, 5 uA
xmbnc vbnc vbnc VSS VSS sg13_hv_nmos w=1.5u l=2.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ narrow diode leaves about 0.22 V across the sinks, just above their VDSAT

* input pair and tail
xmt tail IBIAS VSS VSS sg13_hv_nmos w=84u l=1u ng=1 as=28.56p ad=28.56p ps=168.68u pd=168.68u $ 16.8 times xmb0, 72 uA at tt: slews RES back after the Cs kick, 11 uA under the source current so the fold nodes stay up
xm1 f1 VCM tail VSS sg13_hv_nmos w=120u l=1.5u ng=1 as=40.8p ad=40.8p ps=240.68u pd=240.68u $ gm/ID 15 at L=1.5u: 180 um2 for threshold matching, less gate on x than 320 um2 keeps the hold loop fast at ss and the reset margin at ff; 36 uA
xm2 f2 x tail VSS sg13_hv_nmos w=120u l=1.5u ng=1 as=40.8p ad=40.8p ps=240.68u pd=240.68u $ matches xm1

* folded cascode
xmp1 f1 vbp AVDD AVDD sg13_hv_pmos w=172.8u l=3u ng=1 as=58.752p ad=58.752p ps=346.28u pd=346.28u $ gm/ID 6 at L=3u: 518 um2 and a long gate cut its offset share, 83 uA at tt carries the 72 uA tail
xmp2 f2 vbp AVDD AVDD sg13_hv_pmos w=172.8u l=3u ng=1 as=58.752p ad=58.752p ps=346.28u pd=346.28u $ matches xmp1
xmpc1 n1 vbpc f1 AVDD sg13_hv_pmos w=72u l=0.6u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u $ gm/ID 11 at L=0.6u: gm/gds 340, 47 uA
xmpc2 OUT gbp f2 AVDD sg13_hv_pmos w=72u l=0.6u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u $ matches xmpc1, gate from the booster
xmnc1 n1 vbnc s1 VSS sg13_hv_nmos w=40.2u l=1u ng=1 as=13.668p ad=13.668p ps=81.08u pd=81.08u $ gm/ID 11 at L=1u: gm/gds 85, 47 uA
xmnc2 OUT gbn s2 VSS sg13_hv_nmos w=40.2u l=1u ng=1 as=13.668p ad=13.668p ps=81.08u pd=81.08u $ matches xmnc1, gate from the booster
xmns1 s1 n1 VSS VSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ gm/ID 8 at L=2u: 80 um2 for matching, a larger gate puts the n1 mirror pole too near the crossover; 47 uA, carries 83 uA when the pair steers
xmns2 s2 n1 VSS VSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches xmns1

* boost the NMOS output cascode, PMOS input at the 0.2 V sink drains
xbnt bnt vbp AVDD AVDD sg13_hv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ copy of xmpb1, 5 uA
xbn1 bnm s1 bnt AVDD sg13_hv_pmos w=13u l=1u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ gm/ID 13 at L=1u, 2.5 uA
xbn2 gbn s2 bnt AVDD sg13_hv_pmos w=13u l=1u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ matches xbn1
xbn3 bnm bnm VSS VSS sg13_hv_nmos w=5.2u l=2u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ gm/ID 11 at L=2u, 2.5 uA, long for matching
xbn4 gbn bnm VSS VSS sg13_hv_nmos w=5.2u l=2u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ matches xbn3

* boost the PMOS output cascode, NMOS input near AVDD
xbpt bpt IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy of xmb0, 5 uA
xbp1 bpm f1 bpt VSS sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u $ gm/ID 13 at L=1u, 2.5 uA
xbp2 gbp f2 bpt VSS sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u $ matches xbp1
xbp3 bpm bpm AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/ID 12 at L=1u, 2.5 uA
xbp4 gbp bpm AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches xbp3

* clamp every bias line in power-down
xmpd1 IBIAS PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off-state clamp
xmpd2 vbp PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off-state clamp
xmpd3 vbpc PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off-state clamp
xmpd4 vbnc PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off-state clamp
xmpd5 n1 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off-state clamp
xmpd6 gbn PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off-state clamp
xmpd7 gbp PD_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off-state clamp

* switches
xs4n RES P_RST x VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reset, low resistance keeps the reset loop stable, NMOS half
xs4p RES P_RST_B x AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reset, low resistance keeps the reset loop stable, PMOS half
xs4dn x P_RST_B x VSS sg13_hv_nmos w=1.05u l=0.45u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ dummy of the NMOS half, 0.525 of its width: centres the offset of the extracted amplifier at every corner
xs4dp x P_RST x AVDD sg13_hv_pmos w=2.1u l=0.45u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u $ dummy of the PMOS half, same share
xs7n top P_TOP x VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ top plate, NMOS half, kept small because its dummy cancels its charge
xs7p top P_TOP_B x AVDD sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ top plate, PMOS half
xs7dn x P_TOP_B x VSS sg13_hv_nmos w=0.64u l=0.45u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ dummy of the NMOS half, above half width: takes the rise of the NMOS charge with AVDD, so the step holds from 3.0 V to 3.6 V
xs7dp x P_TOP x AVDD sg13_hv_pmos w=1.81u l=0.45u ng=1 as=0.6154p ad=0.6154p ps=4.3u pd=4.3u $ dummy of the PMOS half, above half width: centres the hold step over the corners and crossings
xs5hn far P_REFHI VXH VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ far plate to VXH, NMOS half
xs5hp far P_REFHI_B VXH AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ far plate to VXH, PMOS half
xs5ln far P_REFLO VXL VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ far plate to VXL, NMOS half
xs5lp far P_REFLO_B VXL AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ far plate to VXL, PMOS half
xs6n far P_AMP VSH VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ far plate to the held sample, NMOS half
xs6p far P_AMP_B VSH AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ far plate to the held sample, PMOS half

* capacitor array, 0.5 pF units
xcin1 top far cap_cmim w=18.2u l=18.2u $ 2C, first unit
xcin2 top far cap_cmim w=18.2u l=18.2u $ 2C, second unit
xcfb x RES cap_cmim w=18.2u l=18.2u $ C, feedback
xcd1 VSS VSS cap_cmim w=18.2u l=18.2u $ dummy
xcd2 VSS VSS cap_cmim w=18.2u l=18.2u $ dummy
xcc1 RES VSS cap_cmim w=18.2u l=18.2u $ load compensation, sets the hold crossover
xcc2 RES VSS cap_cmim w=18.2u l=18.2u $ second unit: 60 deg in hold without Cs at ff
xcc3 RES VSS cap_cmim w=16.3u l=16.3u $ 0.4 pF: 60 deg in reset with the far plate on a buffer; a full unit slowed the residue's recovery at ss

.ends amp
