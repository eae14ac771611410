* sample-and-hold offset at mid-scale
.option method=gear reltol=1e-4

* start the operating point near its solution, with B at VCM
* Current-fed diodes make the first Newton attempt fail, and dynamic gmin stepping then takes about 450 iterations.
* From these guesses the operating point takes about 70 at tt and ff, and ss still falls back to gmin stepping.
.nodeset v(xbias.vn)=0.67 v(xbias.vp)={vdd-0.76} v(xbias.vr)=0.067 v(xbias.vr1)=0.05 v(xbias.vr2)=0.033 v(xbias.vr3)=0.017
+ v(xbias.st)=0.018 v(xbias.su1)={vdd-0.25} v(xbias.su2)={vdd-0.56} v(xbias.su3)={vdd-0.95}
.nodeset v(ib_sha)=0.7 v(ib_comp)=0.7 v(xdut.vbp)={vdd-0.74} v(xdut.vcp)={vdd-1.07} v(xdut.vcn)=0.96 v(xdut.mirror)=0.67
+ v(xdut.tail)=0.65 v(xdut.fold1)={vdd-0.2} v(xdut.fold2)={vdd-0.25} v(xdut.sink1)=0.23 v(xdut.sink2)=0.23
+ v(out)=1.5 v(xdut.t)=1.5
.nodeset v(xcomp.vcas)={vdd-1.28} v(xcomp.tail)=0.70 v(xcomp.casn)=1.13 v(xcomp.casp)=1.13 v(xcomp.pren)={vdd-0.78}
+ v(xcomp.prep)={vdd-0.78} v(xcomp.r1)={vdd-0.39} v(xcomp.r2)={vdd-0.39} v(xcomp.q)=0 v(xcomp.q_b)={vdd}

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

* input and residue at mid-scale
vin vin_src 0 1.5
rin vin_src vin 1k
vres res_src 0 1.5
rres res_src res 200

* phase lines at DVDD level for one VIN sample
* The edges are those of the sha_loop fixture from R0 of bit A (625 ns there) to F3 (1375 ns there), 605 ns earlier,
* because the transient starts from the operating point in track.
vl_trk l_trk 0 pwl(0 {dvdd} 20n {dvdd} 21n 0)
vl_smpin l_smpin 0 pwl(0 {dvdd} 145n {dvdd} 146n 0)
vl_hld l_hld 0 pwl(0 0 145n 0 146n {dvdd})
vl_latch l_latch 0 pwl(0 0 20n 0 21n {dvdd} 145n {dvdd} 146n 0)

* shift each moving line to AVDD through a logic output's 3 kOhm, and hold S2r open at AVDD level
* The amplifier far plate of the fixture is left out, because OUT recovers from it by F3: without it and with S2r held
* by sources, the tt offset moved by 0.6 uV. The comparator stays, because its latch edge at the sampling instant
* kicks B: without it the tt offset moved by 47 uV.
rl_trk l_trk in_trk 3k
xup_trk in_trk p_trk p_trk_b dvdd avdd 0 lvlup
rl_smpin l_smpin in_smpin 3k
xup_smpin in_smpin p_smpin p_smpin_b dvdd avdd 0 lvlup
rl_hld l_hld in_hld 3k
xup_hld in_hld p_hld p_hld_b dvdd avdd 0 lvlup
rl_latch l_latch in_latch 3k
xup_latch in_latch p_latch p_latch_b dvdd avdd 0 lvlup
vp_smpres p_smpres 0 0
vp_smpres_b p_smpres_b 0 {vdd}

* device under test in its own loop
xdut avdd_sha 0 vin res vcm out out b ib_sha pd pd_b p_trk p_trk_b p_smpin p_smpin_b p_smpres p_smpres_b p_hld p_hld_b sha

* comparator on B
xcomp avdd 0 b vcm ib_comp pd pd_b p_latch p_latch_b d comp

.save v(vin) v(out) v(vcm) i(vasha) i(vamp)

.control
* sample at S1 opening and hold to F3, where the transient ends
tran 0.5n 770n 0 10n

* check the operating point in track, which the transient starts from
let i_bias = i(vamp)[0]*1e6
let i_sha = -i(vasha)[0]*1e6
let out_vcm = (v(out)[0] - v(vcm)[0])*1e3
echo "sha_offset: bias $&i_bias uA, S/H supply $&i_sha uA, OUT - VCM $&out_vcm mV in track"
if i_bias < 2 | i_bias > 10 | i_sha < 50 | i_sha > 300
  echo "sha_offset: bias or S/H supply current out of range, no figure"
  quit 1
end
if abs(out_vcm) > 50
  echo "sha_offset: OUT is more than 50 mV from VCM in track, no figure"
  quit 1
end

* compare the held output with the sampled input
* The input is a DC level, so its value at the operating point is the sampled one. Both are read from the vectors,
* because meas keeps only seven digits, 1 uV at 1.5 V.
let v_in = v(vin)[0]
let v_out = v(out)[length(v(out)) - 1]
let offset = (v_out - v_in)*1e3
echo "sha_offset: sample $&v_in V held as $&v_out V"
echo "offset_mv = $&offset"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
