* amp: gain-of-minus-2 amplifier (G2A)
.subckt amp AVDD VSS VCM VSH VXH VXL OUT RES IBIAS PD PD_B P_RST P_RST_B P_TOP P_TOP_B P_REFHI P_REFHI_B P_REFLO P_REFLO_B P_AMP P_AMP_B

* terminate the reference current
xmb0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ gm/ID 12 at L=1u, 1 uA/um, 5 uA

* derive the PMOS and cascode bias lines
xmb1 vbp IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy of xmb0, 5 uA
xmpb1 vbp vbp AVDD AVDD sg13_hv_pmos w=9.6u l=0.6u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ one twelfth of the top source, 5 uA
xmb2 vbpc IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy of xmb0, 5 uA
xmpbc vbpc vbpc AVDD AVDD sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ narrow diode leaves about 0.2 V across the top source
xmpb3 vbnc vbp AVDD AVDD sg13_hv_pmos w=9.6u l=0.6u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ copy of xmpb1, 5 uA
xmbnc vbnc vbnc VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ narrow diode leaves about 0.2 V across the sinks

* input pair and tail
xmt tail IBIAS VSS VSS sg13_hv_nmos w=60u l=1u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ twelve times xmb0, 60 uA
xm1 f1 VCM tail VSS sg13_hv_nmos w=25u l=1u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ gm/ID 11 at L=1u: gm/gds 85, 30 uA
xm2 f2 x tail VSS sg13_hv_nmos w=25u l=1u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ matches xm1

* folded cascode
xmp1 f1 vbp AVDD AVDD sg13_hv_pmos w=115.2u l=0.6u ng=1 as=39.168p ad=39.168p ps=231.08u pd=231.08u $ gm/ID 11 at L=0.6u: gm/gds 266, 60 uA slews RES back after the Cs kick at ss
xmp2 f2 vbp AVDD AVDD sg13_hv_pmos w=115.2u l=0.6u ng=1 as=39.168p ad=39.168p ps=231.08u pd=231.08u $ matches xmp1
xmpc1 n1 vbpc f1 AVDD sg13_hv_pmos w=72u l=0.6u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u $ gm/ID 12 at L=0.6u: gm/gds 282, 30 uA
xmpc2 OUT gbp f2 AVDD sg13_hv_pmos w=72u l=0.6u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u $ matches xmpc1, gate from the booster
xmnc1 n1 vbnc s1 VSS sg13_hv_nmos w=40.2u l=1u ng=1 as=13.668p ad=13.668p ps=81.08u pd=81.08u $ gm/ID 13 at L=1u: gm/gds 93, 30 uA
xmnc2 OUT gbn s2 VSS sg13_hv_nmos w=40.2u l=1u ng=1 as=13.668p ad=13.668p ps=81.08u pd=81.08u $ matches xmnc1, gate from the booster
xmns1 s1 n1 VSS VSS sg13_hv_nmos w=40.2u l=1u ng=1 as=13.668p ad=13.668p ps=81.08u pd=81.08u $ gm/ID 13 at L=1u: 30 uA, carries the whole 60 uA when the pair steers
xmns2 s2 n1 VSS VSS sg13_hv_nmos w=40.2u l=1u ng=1 as=13.668p ad=13.668p ps=81.08u pd=81.08u $ matches xmns1

* boost the NMOS output cascode, PMOS input at the 0.2 V sink drains
xbnt bnt vbp AVDD AVDD sg13_hv_pmos w=9.6u l=0.6u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ copy of xmpb1, 5 uA
xbn1 bnm s1 bnt AVDD sg13_hv_pmos w=13u l=1u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ gm/ID 13 at L=1u, 2.5 uA
xbn2 gbn s2 bnt AVDD sg13_hv_pmos w=13u l=1u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u $ matches xbn1
xbn3 bnm bnm VSS VSS sg13_hv_nmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ gm/ID 12 at L=1u, 2.5 uA
xbn4 gbn bnm VSS VSS sg13_hv_nmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ matches xbn3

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
xs4dn x P_RST_B x VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ dummy of the NMOS half, 0.4 of its width: centres the offset of the extracted amplifier at every corner
xs4dp x P_RST x AVDD sg13_hv_pmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ dummy of the PMOS half, same share
xs7n top P_TOP x VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ top plate, NMOS half, kept small because its dummy cancels its charge
xs7p top P_TOP_B x AVDD sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ top plate, PMOS half
xs7dn x P_TOP_B x VSS sg13_hv_nmos w=0.62u l=0.45u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u $ dummy of the NMOS half, above half width: takes the rise of the NMOS charge with AVDD, so the step holds from 3.0 V to 3.6 V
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

.ends amp
