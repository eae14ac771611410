* model noise estimates from .noise
.option method=gear reltol=1e-4

* supplies, bias and references
vavdd avdd 0 {vdd}
vpd pd 0 0
vpd_b pd_b 0 {vdd}
xbias avdd 0 pd pd_b ib_sha ib_amp ib_comp ib_rlo ib_rhi bias
vrlo ib_rlo 0 0.8
vrhi ib_rhi 0 0.8
vvcm vcm_src 0 1.5
rvcm vcm_src vcm 1k
xcvcm vcm 0 cap_cmim w=25.78u l=25.78u
vvxl vxl_src 0 1.0
rvxl vxl_src vxl 100
vvxh vxh_src 0 2.0
rvxh vxh_src vxh 100

* switch lines at AVDD level, held for each block's sampling configuration
von on 0 {vdd}
voff off 0 0

* S/H tracking a mid-scale input, sampled across Cs between B and OUT
vin vin_src 0 dc 1.5 ac 1
rin vin_src vin 200
vres res_src 0 1.5
rres res_src res_sha 200
xsha avdd 0 vin res_sha vcm sha_out sha_out sha_b ib_sha pd pd_b on off on off off on off on sha

* G2A in reset with the far plate on VXL, sampled at X when S4 opens
vvsh vsh_src 0 dc 1.5 ac 1
rvsh vsh_src vsh 100
xamp avdd 0 vcm vsh vxh vxl amp_res amp_res ib_amp pd pd_b on off on off off on on off off on amp

* comparator preamplifier with the latch in reset
vtest test vcm_src dc 0 ac 1
rcin test comp_in 1k
xcomp avdd 0 comp_in vcm ib_comp pd pd_b off on comp_d comp

.control
op
echo "model noise: S/H out $&v(sha_out) V, G2A out $&v(amp_res) V"

* take the S/H sampled noise across Cs
noise v(sha_b, sha_out) vin dec 20 1k 10g
setplot noise2
let sha_rms = onoise_total
echo "model noise sha_sample $&sha_rms"
setplot noise1
destroy all

* take the G2A noise at X, where X equals RES in reset
noise v(amp_res) vvsh dec 20 1k 10g
setplot noise2
let amp_rms = onoise_total
echo "model noise amp_reset $&amp_rms"
setplot noise1
destroy all

* refer the preamplifier output noise to its input by the low-frequency gain
noise v(xcomp.pren, xcomp.prep) vtest dec 20 1k 10g
setplot noise2
let comp_out_rms = onoise_total
echo "model noise comp_output $&comp_out_rms"
ac lin 1 1k 1k
let comp_gain = abs(v(xcomp.pren) - v(xcomp.prep))
echo "model noise comp_gain $&comp_gain"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
