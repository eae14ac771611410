* sample-and-hold with its comparator, far plate and phase lines
.option method=gear reltol=1e-4

* start each operating point near its solution, with B below VCM as at 0 s
* Current-fed diodes make the first Newton attempt fail, and dynamic gmin stepping then takes about 550 iterations for
* each operating point. From these guesses one takes about 75 at tt and ff, and ss still falls back to gmin stepping.
.nodeset v(xbias.vn)=0.67 v(xbias.vp)={vdd-0.76} v(xbias.vr)=0.067 v(xbias.vr1)=0.05 v(xbias.vr2)=0.033 v(xbias.vr3)=0.017
+ v(xbias.st)=0.018 v(xbias.su1)={vdd-0.25} v(xbias.su2)={vdd-0.56} v(xbias.su3)={vdd-0.95}
.nodeset v(ib_sha)=0.7 v(ib_comp)=0.7 v(xdut.vbp)={vdd-0.74} v(xdut.vcp)={vdd-1.07} v(xdut.vcn)=0.96 v(xdut.mirror)=0.67
+ v(xdut.tail)=0.65 v(xdut.fold1)={vdd-0.2} v(xdut.fold2)={vdd-0.25} v(xdut.sink1)=0.23 v(xdut.sink2)=0.23
+ v(out)=1.5 v(xdut.t)=1.5
.nodeset v(xcomp.vcas)={vdd-1.28} v(xcomp.tail)=0.67 v(xcomp.casn)=1.26 v(xcomp.casp)=1.06 v(xcomp.pren)={vdd}
+ v(xcomp.prep)={vdd-1.5} v(xcomp.r1)={vdd} v(xcomp.r2)={vdd-0.75} v(xcomp.q)=0 v(xcomp.q_b)={vdd}

* supplies and bias
vavdd avdd 0 {vdd}
vasha avdd_sha 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias avdd 0 pd pd_b ib_sha ib_amp ib_comp ib_rlo ib_rhi bias
vamp ib_amp 0 0.8
vrlo ib_rlo 0 0.8
vrhi ib_rhi 0 0.8

* ladder tap at VCM, 20 kOhm Thevenin with 1 pF decoupling
vcm vcm_src 0 1.5
rcm vcm_src vcm 20k
xccm vcm 0 cap_cmim w=25.8u l=25.8u

* input and residue sources, one level per 3 us period
vin vin_src 0 pwl(0 0.5 1u 0.5 1.002u 1.0 4u 1.0 4.002u 1.5 7u 1.5 7.002u 2.0 10u 2.0 10.002u 2.5)
rin vin_src vin 1k
vres res_src 0 pwl(0 2.5 3.2u 2.5 3.202u 2.0 6.2u 2.0 6.202u 1.5 9.2u 1.5 9.202u 1.0 12.2u 1.0 12.202u 0.5)
rres res_src res 200

* phase lines at DVDD level, one 3 us period repeated
* The period starts at R2 of a bit 8: bit A samples VIN (R0 at 500 ns), bit B samples RES (R0 at 1500 ns), and bit C
* samples RES as a last bit and hands back to VIN at its R1 (2750 ns). Lines that move on one clock edge share its
* times. The dc values set the switch configuration of the AC runs.
vl_trk l_trk 0 dc {dvdd} pwl(0 {dvdd} 625n {dvdd} 626n 0 1500n 0 1501n {dvdd} 1625n {dvdd} 1626n 0 2500n 0 2501n {dvdd}
+ 2625n {dvdd} 2626n 0 2750n 0 2751n {dvdd} 3000n {dvdd}) r=0
vl_smpin l_smpin 0 dc {dvdd} pwl(0 {dvdd} 750n {dvdd} 751n 0 2750n 0 2751n {dvdd} 3000n {dvdd}) r=0
vl_smpres l_smpres 0 dc 0 pwl(0 0 1500n 0 1501n {dvdd} 1750n {dvdd} 1751n 0 2500n 0 2501n {dvdd} 2750n {dvdd} 2751n 0
+ 3000n 0) r=0
vl_hld l_hld 0 dc 0 pwl(0 0 750n 0 751n {dvdd} 1500n {dvdd} 1501n 0 1750n 0 1751n {dvdd} 2500n {dvdd} 2501n 0 3000n 0) r=0
vl_amp l_amp 0 dc 0 pwl(0 0 1125n 0 1126n {dvdd} 1500n {dvdd} 1501n 0 2125n 0 2126n {dvdd} 2500n {dvdd} 2501n 0
+ 3000n 0) r=0
vl_ref l_ref 0 dc {dvdd} pwl(0 {dvdd} 625n {dvdd} 626n 0 750n 0 751n {dvdd} 1125n {dvdd} 1126n 0 1750n 0 1751n {dvdd}
+ 2125n {dvdd} 2126n 0 2750n 0 2751n {dvdd} 3000n {dvdd}) r=0
vl_latch l_latch 0 dc 0 pwl(0 0 625n 0 626n {dvdd} 750n {dvdd} 751n 0 1625n 0 1626n {dvdd} 1750n {dvdd} 1751n 0
+ 2625n 0 2626n {dvdd} 2750n {dvdd} 2751n 0 3000n 0) r=0

* shift each line to AVDD through a logic output's 3 kOhm
rl_trk l_trk in_trk 3k
xup_trk in_trk p_trk p_trk_b dvdd avdd 0 lvlup
rl_smpin l_smpin in_smpin 3k
xup_smpin in_smpin p_smpin p_smpin_b dvdd avdd 0 lvlup
rl_smpres l_smpres in_smpres 3k
xup_smpres in_smpres p_smpres p_smpres_b dvdd avdd 0 lvlup
rl_hld l_hld in_hld 3k
xup_hld in_hld p_hld p_hld_b dvdd avdd 0 lvlup
rl_amp l_amp in_amp 3k
xup_amp in_amp p_amp p_amp_b dvdd avdd 0 lvlup
rl_ref l_ref in_ref 3k
xup_ref in_ref p_ref p_ref_b dvdd avdd 0 lvlup
rl_latch l_latch in_latch 3k
xup_latch in_latch p_latch p_latch_b dvdd avdd 0 lvlup

* device under test, loop broken between OUT and FB
vinj fb out dc 0 ac 0
iinj 0 out dc 0 ac 0
xdut avdd_sha 0 vin res vcm out fb b ib_sha pd pd_b p_trk p_trk_b p_smpin p_smpin_b p_smpres p_smpres_b p_hld p_hld_b sha

* comparator on B
xcomp avdd 0 b vcm ib_comp pd pd_b p_latch p_latch_b d comp

* amplifier far plate, S6 to OUT in amplify and S5 to VXL otherwise
xs6n far p_amp out 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs6p far p_amp_b out avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs5ln far p_ref vxl 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs5lp far p_ref_b vxl avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs5hn far 0 vxh 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs5hp far avdd vxh avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vvxl vxl_src 0 1.0
rvxl vxl_src vxl 200
vvxh vxh_src 0 2.0
rvxh vxh_src vxh 200
xc2a far sum cap_cmim w=18.2u l=18.2u
xc2b far sum cap_cmim w=18.2u l=18.2u
cw_far far 0 20f
vsum sum_src 0 1.5
rsum sum_src sum 1k

* give the floating top plate a DC path for the AC runs
* In hold the top plate has no DC path of its own. 1 GOhm to FB sets it 1.5 mV off VCM against the 1 TOhm of rshunt
* and lies in parallel with Cs, so the loop does not see it. A 1 GH inductor in its place stalled the transient in
* its first steps. It is opened before the transient, where S1 gives the top plate its operating point.
rdc_top xdut.t fb 1g
