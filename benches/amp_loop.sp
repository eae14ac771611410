* amp_loop: loop phase margin of the G2A in each switch configuration

.option method=gear reltol=1e-4

* supplies and references
vavdd avdd 0 {vdd}
vhi on 0 {vdd}
vlo off 0 0
vvcm vcm_src 0 1.5
rvcm vcm_src vcm 1k
xcvcm vcm 0 cap_cmim w=25.78u l=25.78u
vvxh vxh_src 0 2.0
rvxh vxh_src vxh 100
vvxl vxl_src 0 1.0
rvxl vxl_src vxl 100
vvsh vsh_src 0 1.75
rvsh vsh_src vsh 100

* bias from the real cell, one output for each copy
vpd pd 0 0
vpd_b pd_b 0 {vdd}
xbias avdd 0 pd pd_b ibias1 ibias2 ibias3 ibias4 ibias5 bias

* reset: S4 and S7 closed, far plate on VXL, S/H away
xdut1 avdd 0 vcm vsh vxh vxl out1 res1 ibias1 off on on off on off off on on off off on amp
vinj1 res1 out1 dc 0 ac 0
iinj1 0 out1 dc 0 ac 0
xs2rn1 res1 off bcs1 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp1 res1 on bcs1 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n1 vsh on bcs1 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p1 vsh off bcs1 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs1 bcs1 vcm_src cap_cmim w=25.78u l=25.78u

* amplify: S7 and S6 closed, S/H away
xdut2 avdd 0 vcm vsh vxh vxl out2 res2 ibias2 off on off on on off off on off on on off amp
vinj2 res2 out2 dc 0 ac 0
iinj2 0 out2 dc 0 ac 0
xs2rn2 res2 off bcs2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp2 res2 on bcs2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n2 vsh on bcs2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p2 vsh off bcs2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs2 bcs2 vcm_src cap_cmim w=25.78u l=25.78u
* give the summing node a DC path that is open at AC, because it floats in this phase
lop2 res2 xdut2.x 1g

* hold with the S/H capacitor on RES through S2r
xdut3 avdd 0 vcm vsh vxh vxl out3 res3 ibias3 off on off on off on off on off on off on amp
vinj3 res3 out3 dc 0 ac 0
iinj3 0 out3 dc 0 ac 0
xs2rn3 res3 on bcs3 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp3 res3 off bcs3 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n3 vsh off bcs3 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p3 vsh on bcs3 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs3 bcs3 vcm_src cap_cmim w=25.78u l=25.78u
lop3 res3 xdut3.x 1g

* hold without the S/H capacitor
xdut4 avdd 0 vcm vsh vxh vxl out4 res4 ibias4 off on off on off on off on off on off on amp
vinj4 res4 out4 dc 0 ac 0
iinj4 0 out4 dc 0 ac 0
xs2rn4 res4 off bcs4 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp4 res4 on bcs4 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n4 vsh on bcs4 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p4 vsh off bcs4 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs4 bcs4 vcm_src cap_cmim w=25.78u l=25.78u
lop4 res4 xdut4.x 1g

* amplify with a 4 mV step on the held sample, for the overshoot
vstep vsh5_src 0 pwl(0 1.75 300n 1.75 301n 1.754)
rstep vsh5_src vsh5 100
xdut5 avdd 0 vcm vsh5 vxh vxl res5 res5 ibias5 off on off on on off off on off on on off amp
xs2rn5 res5 off bcs5 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp5 res5 on bcs5 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n5 vsh5 on bcs5 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p5 vsh5 off bcs5 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs5 bcs5 vcm_src cap_cmim w=25.78u l=25.78u
lop5 res5 xdut5.x 1g

.save v(out1) v(res1) v(out2) v(res2) v(out3) v(res3) v(out4) v(res4) v(res5) i(vinj1) i(vinj2) i(vinj3) i(vinj4)

.control
* inject the series voltage, then the shunt current, at every break at once
alter vinj1 ac = 1
alter vinj2 ac = 1
alter vinj3 ac = 1
alter vinj4 ac = 1
ac dec 40 1k 10g
let tv1 = -v(out1)/v(res1)
let tv2 = -v(out2)/v(res2)
let tv3 = -v(out3)/v(res3)
let tv4 = -v(out4)/v(res4)
set vplot = $curplot
alter vinj1 ac = 0
alter vinj2 ac = 0
alter vinj3 ac = 0
alter vinj4 ac = 0
alter iinj1 ac = 1
alter iinj2 ac = 1
alter iinj3 ac = 1
alter iinj4 ac = 1
ac dec 40 1k 10g

* write the two return ratios of each case
let ti = -(1 + i(vinj1))/i(vinj1)
let tv = {$vplot}.tv1
wrdata loop_reset.txt tv ti
let ti = -(1 + i(vinj2))/i(vinj2)
let tv = {$vplot}.tv2
wrdata loop_amplify.txt tv ti
let ti = -(1 + i(vinj3))/i(vinj3)
let tv = {$vplot}.tv3
wrdata loop_hold_cs.txt tv ti
let ti = -(1 + i(vinj4))/i(vinj4)
let tv = {$vplot}.tv4
wrdata loop_hold.txt tv ti

* read the overshoot of a small amplify step
tran 0.1n 700n
meas tran before find v(res5) at=300n > /dev/null
meas tran after find v(res5) at=700n > /dev/null
meas tran low min v(res5) from=300n to=700n > /dev/null
let swing = before - after
let overshoot = 100*(after - low)/swing
echo "amplify step of 8 mV on RES: overshoot $&overshoot %"
.endc

.end
