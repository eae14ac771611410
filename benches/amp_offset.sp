* amp_offset: G2A offset referred to the input

.option method=gear reltol=1e-4

* cells that the amplifier's own configuration does not list
.include ../cells/bias.sp
.include ../cells/lvlup.sp

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm_src 0 1.5
rvcm vcm_src vcm 1k
xcvcm vcm 0 cap_cmim w=25.78u l=25.78u
vvxh vxh_src 0 2.0
rvxh vxh_src vxh 100
xbias avdd 0 pd pd_b ib_sha ibias ib_comp ib_rlo ib_rhi bias
vpd pd 0 0
vpd_b pd_b 0 {vdd}

* held sample equal to VXL, so an ideal amplifier returns RES to VCM
vvx vx_src 0 1.0
rvxl vx_src vxl 100
rvsh vx_src vsh 100

* one bit from the operating point in reset: R2 at 50 ns, far plate on VXL until F2, then amplify
vl_rst l_rst 0 pwl(0 {dvdd} 50n {dvdd} 51n 0)
vl_top l_top 0 {dvdd}
vl_reflo l_reflo 0 pwl(0 {dvdd} 175n {dvdd} 176n 0)
vl_amp l_amp 0 pwl(0 0 175n 0 176n {dvdd})
vl_off l_off 0 0
rdrv_rst l_rst d_rst 3k
rdrv_top l_top d_top 3k
rdrv_reflo l_reflo d_reflo 3k
rdrv_amp l_amp d_amp 3k
rdrv_off l_off d_off 3k
xup_rst d_rst p_rst p_rst_b dvdd avdd 0 lvlup
xup_top d_top p_top p_top_b dvdd avdd 0 lvlup
xup_reflo d_reflo p_reflo p_reflo_b dvdd avdd 0 lvlup
xup_amp d_amp p_amp p_amp_b dvdd avdd 0 lvlup
xup_refhi d_off p_refhi p_refhi_b dvdd avdd 0 lvlup

* device under test, the S/H capacitor away on VSH
xdut avdd 0 vcm vsh vxh vxl res res ibias pd pd_b p_rst p_rst_b p_top p_top_b p_refhi p_refhi_b p_reflo p_reflo_b p_amp p_amp_b amp
xs3n vsh avdd bcs 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p vsh 0 bcs avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs bcs vcm_src cap_cmim w=25.78u l=25.78u

.tran 2n 400n
.save v(res) v(vcm) v(ibias) i(vavdd)

.control
run

* check that the run reached its end
let points = length(time)
let last = time[points - 1]
if last < 399n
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

* read RES 200 ns into amplify, halve its distance from VCM
meas tran r find v(res) at=375n > /dev/null
meas tran c find v(vcm) at=375n > /dev/null
let offset = 500*(r - c)
echo "residue $&r V against VCM $&c V"
echo "offset_mv = $&offset"

* report the cost of the run
rusage time accept rejected loadtime
.endc

.end
