* amp_gain: closed-loop gain and held-residue step of the G2A

* Integrate with trapezoidal steps at reltol 1e-4 under an 8 ns ceiling
* Against trapezoidal steps at reltol 1e-5 under 4 ns, the gains agree within 2e-5 and the hold step within 1 uV at
* tt and ff. Gear at reltol 1e-4 under 4 ns took 5817 time points at tt against 3897.
.option method=trap reltol=1e-4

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
vvsh vsh_src 0 pwl(0 1.0 1002n 1.0 1007n 0.5 2002n 0.5 2007n 1.25 3002n 1.25 3007n 2 4002n 2 4007n 2.5 5002n 2.5 5007n 1.75)
rvsh vsh_src vsh 100

* switch lines from DVDD-level edges through the shifters, one bit a microsecond
* Bit 0 starts at its R1 at t = 0, from the operating point in reset with the far plate on VXL.
* Lines that the macro moves on one edge share that edge: S3 off and S2r on at R0, S5 off and S6 on at F2.
vl_rst l_rst 0 pwl(0 {dvdd} 250n {dvdd} 251n 0 1000n 0 1001n {dvdd} 1250n {dvdd} r=250n)
vl_top l_top 0 pwl(0 {dvdd} 625n {dvdd} 626n 0 1000n 0 1001n {dvdd} 1625n {dvdd} r=625n)
vl_amp l_amp 0 pwl(0 0 375n 0 376n {dvdd} 750n {dvdd} 751n 0 1375n 0 r=375n)
vl_smpres l_smpres 0 pwl(0 0 750n 0 751n {dvdd} 1000n {dvdd} 1001n 0 1750n 0 r=750n)
vl_hld l_hld 0 pwl(0 {dvdd} 750n {dvdd} 751n 0 1000n 0 1001n {dvdd} 1750n {dvdd} r=750n)
vl_reflo l_reflo 0 pwl(0 {dvdd} 375n {dvdd} 376n 0 1000n 0 1001n {dvdd} 1375n {dvdd} 1376n 0 2000n 0 2001n {dvdd}
+ 2375n {dvdd} 2376n 0)
vl_refhi l_refhi 0 pwl(0 0 3000n 0 3001n {dvdd} 3375n {dvdd} 3376n 0 4000n 0 4001n {dvdd} 4375n {dvdd} 4376n 0 5000n 0
+ 5001n {dvdd} 5375n {dvdd} 5376n 0)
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

.tran 8n 5900n
.save v(res) v(vsh) v(ibias) i(vavdd)

.control
run

* check that the run reached its end
let points = length(time)
let last = time[points - 1]
if last < 5899n
  echo "Error: the transient stopped at $&last s"
  quit 1
end

* check the operating point in reset
* With its bias started the deck draws 125 uA to 245 uA from AVDD over the corners, and almost nothing without.
let start_ibias = v(ibias)[0]
let start_supply = -i(vavdd)[0]
let start_res = v(res)[0]
echo "operating point: IBIAS $&start_ibias V, AVDD current $&start_supply A, RES $&start_res V"
let wrong = (start_ibias lt 0.5) + (start_ibias gt 1.0) + (start_supply lt 20e-6) + (start_supply gt 400e-6)
let wrong = wrong + (start_res lt 1.45) + (start_res gt 1.55)
if wrong > 0
  echo "Error: the operating point is outside IBIAS 0.5 V to 1 V, AVDD current 20 uA to 400 uA or RES 1.45 V to 1.55 V"
  quit 1
end

* read the residue 200 ns into amplify, at F3 and at the next F0
meas tran r0 find v(res) at=575n > /dev/null
meas tran h0 find v(res) at=625n > /dev/null
meas tran n0 find v(res) at=875n > /dev/null
meas tran r1 find v(res) at=1575n > /dev/null
meas tran h1 find v(res) at=1625n > /dev/null
meas tran n1 find v(res) at=1875n > /dev/null
meas tran r2 find v(res) at=2575n > /dev/null
meas tran h2 find v(res) at=2625n > /dev/null
meas tran n2 find v(res) at=2875n > /dev/null
meas tran r3 find v(res) at=3575n > /dev/null
meas tran h3 find v(res) at=3625n > /dev/null
meas tran n3 find v(res) at=3875n > /dev/null
meas tran r4 find v(res) at=4575n > /dev/null
meas tran h4 find v(res) at=4625n > /dev/null
meas tran n4 find v(res) at=4875n > /dev/null
meas tran r5 find v(res) at=5575n > /dev/null
meas tran h5 find v(res) at=5625n > /dev/null
meas tran n5 find v(res) at=5875n > /dev/null

* print each bit's settling for the model: residue 100 ns and 200 ns into amplify, at F3 and at the next F0
let k = 0
repeat 6
  let t_f2 = 375n + k*1000n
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
meas tran rise max slope from=1375n to=1625n > /dev/null
meas tran fall min slope from=4375n to=4625n > /dev/null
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

* report the cost of the run
rusage time accept rejected loadtime
.endc

.end
