* amp_loop: loop phase margin of the G2A in each switch configuration

.option method=gear reltol=1e-4

* supplies and references
vavdd avdd 0 {vdd}
vhi on 0 {vdd}
vlo off 0 0
vvcm vcm_src 0 1.5
rvcm vcm_src vcm_f 1k
xcvcm vcm_f 0 cap_cmim w=25.78u l=25.78u
vvxh vxh_src 0 2.0
rvxh vxh_src vxh 100
vvxl vxl_src 0 1.0
rvxl vxl_src vxl 100
vvsh vsh_src 0 1.75
rvsh vsh_src vsh 100

* bias from the real cell, one output for each copy
vpd pd 0 0
vpd_b pd_b 0 {vdd}
xbias avdd 0 pd pd_b ibias1 ibias2 ibias3 ibias4 ib_spare bias
xspare ib_spare ib_spare 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reset
vac1 vcm1 vcm_f dc 0 ac 1
xdut1 avdd 0 vcm1 vsh vxh vxl res1 res1 ibias1 off on on off on off off on on off off on amp
xs2rn1 res1 off bcs1 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp1 res1 on bcs1 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n1 vsh off bcs1 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p1 vsh on bcs1 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs1 bcs1 vcm_src cap_cmim w=25.78u l=25.78u
ccomp1 bcs1 0 20f
rbcs1 bcs1 vcm_src 1g

* amplify
vac2 vcm2 vcm_f dc 0 ac 1
xdut2 avdd 0 vcm2 vsh vxh vxl res2 res2 ibias2 off on off on on off off on off on on off amp
xs2rn2 res2 off bcs2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp2 res2 on bcs2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n2 vsh off bcs2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p2 vsh on bcs2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs2 bcs2 vcm_src cap_cmim w=25.78u l=25.78u
ccomp2 bcs2 0 20f
* close the loop at dc only, because the summing node floats in this phase
lop2 res2 xdut2.x 1g
rbcs2 bcs2 vcm_src 1g

* hold with Cs
vac3 vcm3 vcm_f dc 0 ac 1
xdut3 avdd 0 vcm3 vsh vxh vxl res3 res3 ibias3 off on off on off on off on off on off on amp
xs2rn3 res3 on bcs3 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp3 res3 off bcs3 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n3 vsh off bcs3 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p3 vsh on bcs3 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs3 bcs3 vcm_src cap_cmim w=25.78u l=25.78u
ccomp3 bcs3 0 20f
* close the loop at dc only, because the summing node floats in this phase
lop3 res3 xdut3.x 1g

* hold without Cs
vac4 vcm4 vcm_f dc 0 ac 1
xdut4 avdd 0 vcm4 vsh vxh vxl res4 res4 ibias4 off on off on off on off on off on off on amp
xs2rn4 res4 off bcs4 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp4 res4 on bcs4 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n4 vsh off bcs4 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p4 vsh on bcs4 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs4 bcs4 vcm_src cap_cmim w=25.78u l=25.78u
ccomp4 bcs4 0 20f
* close the loop at dc only, because the summing node floats in this phase
lop4 res4 xdut4.x 1g
rbcs4 bcs4 vcm_src 1g

.ac dec 40 1k 10g
.save v(res1) v(vcm1) v(res2) v(vcm2) v(res3) v(vcm3) v(res4) v(vcm4)

.control
run

* find the loop gain and its crossover, reset
let h = v(res1) / v(vcm1)
let beta = 1 / mag(h[0])
let t = beta * h / (1 - beta * h)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let pm = 180 + phu - 360 * floor((180 + phu) / 360)
let fu_mhz = fu / 1e6
echo "reset: crossover $&fu_mhz MHz, feedback factor $&beta"
echo "phase_margin_deg = $&pm"

* find the loop gain and its crossover, amplify
let h = v(res2) / v(vcm2)
let beta = 1 / mag(h[0])
let t = beta * h / (1 - beta * h)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let pm = 180 + phu - 360 * floor((180 + phu) / 360)
let fu_mhz = fu / 1e6
echo "amplify: crossover $&fu_mhz MHz, feedback factor $&beta"
echo "phase_margin_deg = $&pm"

* find the loop gain and its crossover, hold with Cs
let h = v(res3) / v(vcm3)
let beta = 1 / mag(h[0])
let t = beta * h / (1 - beta * h)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let pm = 180 + phu - 360 * floor((180 + phu) / 360)
let fu_mhz = fu / 1e6
echo "hold with Cs: crossover $&fu_mhz MHz, feedback factor $&beta"
echo "phase_margin_deg = $&pm"

* find the loop gain and its crossover, hold without Cs
let h = v(res4) / v(vcm4)
let beta = 1 / mag(h[0])
let t = beta * h / (1 - beta * h)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let pm = 180 + phu - 360 * floor((180 + phu) / 360)
let fu_mhz = fu / 1e6
echo "hold without Cs: crossover $&fu_mhz MHz, feedback factor $&beta"
echo "phase_margin_deg = $&pm"
.endc

.end
