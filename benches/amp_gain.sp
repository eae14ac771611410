* amp_gain: closed-loop gain and held-residue step of the G2A

.option method=gear reltol=1e-4

* cells that the amplifier's own configuration does not list
.include ../cells/bias.sp
.include ../cells/lvlup.sp

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 1.5
rvcm vcm_src vcm 1k
xcvcm vcm 0 cap_cmim w=25.78u l=25.78u
vvxh vxh_src 0 2.0
rvxh vxh_src vxh 100
vvxl vxl_src 0 1.0
rvxl vxl_src vxl 100
xbias avdd 0 pd pd_b ib_sha ibias ib_comp ib_rlo ib_rhi bias
vpd pd 0 0
vpd_b pd_b 0 {vdd}

* held samples, one bit each
vvsh vsh_src 0 pwl(0n 1.0 1252n 1.0 1257n 1 2252n 1 2257n 0.5 3252n 0.5 3257n 1.25 4252n 1.25 4257n 2 5252n 2 5257n 2.5 6252n 2.5 6257n 1.75 7252n 1.75 7257n 1)
rvsh vsh_src vsh 100

* switch lines from DVDD-level edges through the shifters, one bit a microsecond from R0 = 1 us
* Lines that the macro moves on one edge share that edge: S3 off and S2r on at R0, S5 off and S6 on at F2.
vl_rst l_rst 0 pwl(0 {dvdd} 1500n {dvdd} 1501n 0 2250n 0 2251n {dvdd} 2500n {dvdd} r=1500n)
vl_top l_top 0 pwl(0 {dvdd} 1875n {dvdd} 1876n 0 2250n 0 2251n {dvdd} 2875n {dvdd} r=1875n)
vl_amp l_amp 0 pwl(0 0 1625n 0 1626n {dvdd} 2000n {dvdd} 2001n 0 2625n 0 r=1625n)
vl_smpres l_smpres 0 pwl(0 0 2000n 0 2001n {dvdd} 2250n {dvdd} 2251n 0 3000n 0 r=2000n)
vl_hld l_hld 0 pwl(0 {dvdd} 2000n {dvdd} 2001n 0 2250n 0 2251n {dvdd} 3000n {dvdd} r=2000n)
vl_reflo l_reflo 0 pwl(0 {dvdd} 1125n {dvdd} 1126n 0 1250n 0 1251n {dvdd} 1625n {dvdd} 1626n 0 2250n 0 2251n {dvdd}
+ 2625n {dvdd} 2626n 0 3250n 0 3251n {dvdd} 3625n {dvdd} 3626n 0 7250n 0 7251n {dvdd} 7625n {dvdd} 7626n 0)
vl_refhi l_refhi 0 pwl(0 0 4250n 0 4251n {dvdd} 4625n {dvdd} 4626n 0 5250n 0 5251n {dvdd} 5625n {dvdd} 5626n 0 6250n 0
+ 6251n {dvdd} 6625n {dvdd} 6626n 0)
vdvdd dvdd 0 {dvdd}
rdrv_rst l_rst d_rst 3k
rdrv_top l_top d_top 3k
rdrv_amp l_amp d_amp 3k
rdrv_smpres l_smpres d_smpres 3k
rdrv_hld l_hld d_hld 3k
rdrv_reflo l_reflo d_reflo 3k
rdrv_refhi l_refhi d_refhi 3k
xup_rst d_rst p_rst p_rst_b dvdd avdd 0 lvlup
xup_top d_top p_top p_top_b dvdd avdd 0 lvlup
xup_amp d_amp p_amp p_amp_b dvdd avdd 0 lvlup
xup_smpres d_smpres p_smpres p_smpres_b dvdd avdd 0 lvlup
xup_hld d_hld p_hld p_hld_b dvdd avdd 0 lvlup
xup_reflo d_reflo p_reflo p_reflo_b dvdd avdd 0 lvlup
xup_refhi d_refhi p_refhi p_refhi_b dvdd avdd 0 lvlup

* device under test
xdut avdd 0 vcm vsh vxh vxl res res ibias pd pd_b p_rst p_rst_b p_top p_top_b p_refhi p_refhi_b p_reflo p_reflo_b p_amp p_amp_b amp

* next stage, sampling capacitor of the S/H with its switches
xs2rn res p_smpres bcs 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp res p_smpres_b bcs avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n vsh p_hld bcs 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p vsh p_hld_b bcs avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs bcs cstop cap_cmim w=25.78u l=25.78u
rcstop cstop vcm_src 100
ccomp bcs 0 20f

* A 2 ns step ceiling: against 0.5 ns at tt the gains agree within 1e-5 and the hold steps within 1 uV, in half the time
.tran 2n 8200n
.save v(res) v(vsh)

.control
run

* read the residue 200 ns into amplify, at F3 and at the next F0
meas tran r0 find v(res) at=1825n > /dev/null
meas tran h0 find v(res) at=1875n > /dev/null
meas tran n0 find v(res) at=2125n > /dev/null
meas tran r1 find v(res) at=2825n > /dev/null
meas tran h1 find v(res) at=2875n > /dev/null
meas tran n1 find v(res) at=3125n > /dev/null
meas tran r2 find v(res) at=3825n > /dev/null
meas tran h2 find v(res) at=3875n > /dev/null
meas tran n2 find v(res) at=4125n > /dev/null
meas tran r3 find v(res) at=4825n > /dev/null
meas tran h3 find v(res) at=4875n > /dev/null
meas tran n3 find v(res) at=5125n > /dev/null
meas tran r4 find v(res) at=5825n > /dev/null
meas tran h4 find v(res) at=5875n > /dev/null
meas tran n4 find v(res) at=6125n > /dev/null
meas tran r5 find v(res) at=6825n > /dev/null
meas tran h5 find v(res) at=6875n > /dev/null
meas tran n5 find v(res) at=7125n > /dev/null

* print each bit's settling for the model: residue 100 ns and 200 ns into amplify, at F3 and at the next F0
let k = 0
repeat 6
  let t_f2 = 1625n + k*1000n
  let t_a = t_f2 + 100n
  meas tran early find v(res) at=$&t_a > /dev/null
  let t_b = t_f2 + 200n
  meas tran late find v(res) at=$&t_b > /dev/null
  let t_c = t_f2 + 250n
  meas tran held find v(res) at=$&t_c > /dev/null
  let t_d = t_f2 + 500n
  meas tran next find v(res) at=$&t_d > /dev/null
  let t_s = t_f2 - 5n
  meas tran sample find v(vsh) at=$&t_s > /dev/null
  let rise_a = (late - early)*1e6
  let rise_b = (held - late)*1e6
  let step = (next - held)*1e6
  echo "model bit $&k: sample $&sample residue $&held moves $&rise_a $&rise_b $&step uV"
  let k = k + 1
end

* take the steepest slope of the two full-scale steps
let slope = deriv(v(res))
meas tran rise max slope from=2625n to=2875n > /dev/null
meas tran fall min slope from=5625n to=5875n > /dev/null
echo "model slew: $&rise $&fall V/s"

* form the gain from mid-scale to each level
let g1 = abs((r1 - r0) / (0.5 - 1))
echo "level 2.5 V: residue $&r1"
echo "gain = $&g1"
let g2 = abs((r2 - r0) / (1.25 - 1))
echo "level 1 V: residue $&r2"
echo "gain = $&g2"
let g4 = abs((r4 - r3) / (2.5 - 2))
echo "level 0.5 V: residue $&r4"
echo "gain = $&g4"
let g5 = abs((r5 - r3) / (1.75 - 2))
echo "level 2 V: residue $&r5"
echo "gain = $&g5"

* take the worst residue move from F3 to the next F0
let worst = 0
let step = (n0 - h0) * 1000
echo "bit 0: hold step $&step mV"
if abs(step) > abs(worst)
  let worst = step
end
let step = (n1 - h1) * 1000
echo "bit 1: hold step $&step mV"
if abs(step) > abs(worst)
  let worst = step
end
let step = (n2 - h2) * 1000
echo "bit 2: hold step $&step mV"
if abs(step) > abs(worst)
  let worst = step
end
let step = (n3 - h3) * 1000
echo "bit 3: hold step $&step mV"
if abs(step) > abs(worst)
  let worst = step
end
let step = (n4 - h4) * 1000
echo "bit 4: hold step $&step mV"
if abs(step) > abs(worst)
  let worst = step
end
let step = (n5 - h5) * 1000
echo "bit 5: hold step $&step mV"
if abs(step) > abs(worst)
  let worst = step
end
echo "hold_step_mv = $&worst"
.endc

.end
