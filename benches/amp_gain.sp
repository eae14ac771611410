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

* switch lines
vp_rst p_rst 0 pwl(0n {vdd} 1500n {vdd} 1502n 0 2252n 0 2254n {vdd} 2500n {vdd} 2502n 0 3252n 0 3254n {vdd} 3500n {vdd} 3502n 0 4252n 0 4254n {vdd} 4500n {vdd} 4502n 0 5252n 0 5254n {vdd} 5500n {vdd} 5502n 0 6252n 0 6254n {vdd} 6500n {vdd} 6502n 0 7252n 0 7254n {vdd} 7500n {vdd} 7502n 0)
vp_rst_b p_rst_b 0 pwl(0n 0 1500n 0 1502n {vdd} 2252n {vdd} 2254n 0 2500n 0 2502n {vdd} 3252n {vdd} 3254n 0 3500n 0 3502n {vdd} 4252n {vdd} 4254n 0 4500n 0 4502n {vdd} 5252n {vdd} 5254n 0 5500n 0 5502n {vdd} 6252n {vdd} 6254n 0 6500n 0 6502n {vdd} 7252n {vdd} 7254n 0 7500n 0 7502n {vdd})
vp_top p_top 0 pwl(0n {vdd} 1875n {vdd} 1877n 0 2252n 0 2254n {vdd} 2875n {vdd} 2877n 0 3252n 0 3254n {vdd} 3875n {vdd} 3877n 0 4252n 0 4254n {vdd} 4875n {vdd} 4877n 0 5252n 0 5254n {vdd} 5875n {vdd} 5877n 0 6252n 0 6254n {vdd} 6875n {vdd} 6877n 0 7252n 0 7254n {vdd} 7875n {vdd} 7877n 0)
vp_top_b p_top_b 0 pwl(0n 0 1875n 0 1877n {vdd} 2252n {vdd} 2254n 0 2875n 0 2877n {vdd} 3252n {vdd} 3254n 0 3875n 0 3877n {vdd} 4252n {vdd} 4254n 0 4875n 0 4877n {vdd} 5252n {vdd} 5254n 0 5875n 0 5877n {vdd} 6252n {vdd} 6254n 0 6875n 0 6877n {vdd} 7252n {vdd} 7254n 0 7875n 0 7877n {vdd})
vp_amp p_amp 0 pwl(0n 0 1627n 0 1629n {vdd} 2000n {vdd} 2002n 0 2627n 0 2629n {vdd} 3000n {vdd} 3002n 0 3627n 0 3629n {vdd} 4000n {vdd} 4002n 0 4627n 0 4629n {vdd} 5000n {vdd} 5002n 0 5627n 0 5629n {vdd} 6000n {vdd} 6002n 0 6627n 0 6629n {vdd} 7000n {vdd} 7002n 0 7627n 0 7629n {vdd} 8000n {vdd} 8002n 0)
vp_amp_b p_amp_b 0 pwl(0n {vdd} 1627n {vdd} 1629n 0 2000n 0 2002n {vdd} 2627n {vdd} 2629n 0 3000n 0 3002n {vdd} 3627n {vdd} 3629n 0 4000n 0 4002n {vdd} 4627n {vdd} 4629n 0 5000n 0 5002n {vdd} 5627n {vdd} 5629n 0 6000n 0 6002n {vdd} 6627n {vdd} 6629n 0 7000n 0 7002n {vdd} 7627n {vdd} 7629n 0 8000n 0 8002n {vdd})
vp_reflo p_reflo 0 pwl(0n {vdd} 1125n {vdd} 1127n 0 1252n 0 1254n {vdd} 1625n {vdd} 1627n 0 2252n 0 2254n {vdd} 2625n {vdd} 2627n 0 3252n 0 3254n {vdd} 3625n {vdd} 3627n 0 7252n 0 7254n {vdd} 7625n {vdd} 7627n 0)
vp_reflo_b p_reflo_b 0 pwl(0n 0 1125n 0 1127n {vdd} 1252n {vdd} 1254n 0 1625n 0 1627n {vdd} 2252n {vdd} 2254n 0 2625n 0 2627n {vdd} 3252n {vdd} 3254n 0 3625n 0 3627n {vdd} 7252n {vdd} 7254n 0 7625n 0 7627n {vdd})
vp_refhi p_refhi 0 pwl(0n 0 4252n 0 4254n {vdd} 4625n {vdd} 4627n 0 5252n 0 5254n {vdd} 5625n {vdd} 5627n 0 6252n 0 6254n {vdd} 6625n {vdd} 6627n 0)
vp_refhi_b p_refhi_b 0 pwl(0n {vdd} 4252n {vdd} 4254n 0 4625n 0 4627n {vdd} 5252n {vdd} 5254n 0 5625n 0 5627n {vdd} 6252n {vdd} 6254n 0 6625n 0 6627n {vdd})
vp_smpres p_smpres 0 pwl(0n 0 2002n 0 2004n {vdd} 2250n {vdd} 2252n 0 3002n 0 3004n {vdd} 3250n {vdd} 3252n 0 4002n 0 4004n {vdd} 4250n {vdd} 4252n 0 5002n 0 5004n {vdd} 5250n {vdd} 5252n 0 6002n 0 6004n {vdd} 6250n {vdd} 6252n 0 7002n 0 7004n {vdd} 7250n {vdd} 7252n 0)
vp_smpres_b p_smpres_b 0 pwl(0n {vdd} 2002n {vdd} 2004n 0 2250n 0 2252n {vdd} 3002n {vdd} 3004n 0 3250n 0 3252n {vdd} 4002n {vdd} 4004n 0 4250n 0 4252n {vdd} 5002n {vdd} 5004n 0 5250n 0 5252n {vdd} 6002n {vdd} 6004n 0 6250n 0 6252n {vdd} 7002n {vdd} 7004n 0 7250n 0 7252n {vdd})
vp_hld p_hld 0 pwl(0n {vdd} 2000n {vdd} 2002n 0 2252n 0 2254n {vdd} 3000n {vdd} 3002n 0 3252n 0 3254n {vdd} 4000n {vdd} 4002n 0 4252n 0 4254n {vdd} 5000n {vdd} 5002n 0 5252n 0 5254n {vdd} 6000n {vdd} 6002n 0 6252n 0 6254n {vdd} 7000n {vdd} 7002n 0 7252n 0 7254n {vdd} 8210n {vdd} 8212n 0)
vp_hld_b p_hld_b 0 pwl(0n 0 2000n 0 2002n {vdd} 2252n {vdd} 2254n 0 3000n 0 3002n {vdd} 3252n {vdd} 3254n 0 4000n 0 4002n {vdd} 4252n {vdd} 4254n 0 5000n 0 5002n {vdd} 5252n {vdd} 5254n 0 6000n 0 6002n {vdd} 6252n {vdd} 6254n 0 7000n 0 7002n {vdd} 7252n {vdd} 7254n 0 8210n 0 8212n {vdd})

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

.tran 0.5n 8200n
.save v(res)

.control
run

* read the residue 200 ns into amplify, at F3 and at the next F0
meas tran r0 find v(res) at=1825n
meas tran h0 find v(res) at=1875n
meas tran n0 find v(res) at=2125n
meas tran r1 find v(res) at=2825n
meas tran h1 find v(res) at=2875n
meas tran n1 find v(res) at=3125n
meas tran r2 find v(res) at=3825n
meas tran h2 find v(res) at=3875n
meas tran n2 find v(res) at=4125n
meas tran r3 find v(res) at=4825n
meas tran h3 find v(res) at=4875n
meas tran n3 find v(res) at=5125n
meas tran r4 find v(res) at=5825n
meas tran h4 find v(res) at=5875n
meas tran n4 find v(res) at=6125n
meas tran r5 find v(res) at=6825n
meas tran h5 find v(res) at=6875n
meas tran n5 find v(res) at=7125n
meas tran r6 find v(res) at=7825n
meas tran h6 find v(res) at=7875n
meas tran n6 find v(res) at=8125n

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
