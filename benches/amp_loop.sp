* amp_loop: loop phase margin of the G2A in each switch configuration

.option method=gear reltol=1e-4

* supplies
vavdd avdd 0 {vdd}
vhi on 0 {vdd}
vlo off 0 0

* references through 10 Ohm, VCM and both VX levels from the real ladder and buffers
vrefh refh_src 0 2.5
rrefh refh_src refh 10
vrefl refl_src 0 0.5
rrefl refl_src refl 10
xladder avdd 0 refh refl off on tapl vcm taph ladder
xreflo avdd 0 tapl vxl vxl ib_rlo off on refbuf_lo
xrefhi avdd 0 taph vxh vxh ib_rhi off on refbuf_hi

* held sample, with a 4 mV step for the overshoot
vvsh vsh_src 0 pwl(0 1.75 20n 1.75 21n 1.754)
rvsh vsh_src vsh 100

* bias from the real cell
xbias avdd 0 off on ib_sha ibias ib_comp ib_rlo ib_rhi bias

* switch lines at AVDD times their gain, which the control section sets for each case
erst p_rst 0 on 0 1
etop p_top 0 on 0 1
ereflo p_reflo 0 on 0 1
erefhi p_refhi 0 on 0 0
eamp p_amp 0 on 0 0
es2r p_s2r 0 on 0 0
es3 p_s3 0 on 0 1
erst_b p_rst_b 0 on p_rst 1
etop_b p_top_b 0 on p_top 1
ereflo_b p_reflo_b 0 on p_reflo 1
erefhi_b p_refhi_b 0 on p_refhi 1
eamp_b p_amp_b 0 on p_amp 1
es2r_b p_s2r_b 0 on p_s2r 1
es3_b p_s3_b 0 on p_s3 1

* device under test, the loop broken between OUT and RES
xdut avdd 0 vcm vsh vxh vxl out res ibias off on p_rst p_rst_b p_top p_top_b p_refhi p_refhi_b p_reflo p_reflo_b p_amp p_amp_b amp
vinj res out dc 0 ac 0
iinj 0 out dc 0 ac 0

* S/H capacitor on RES through S2r, or away on VSH through S3
xs2rn res p_s2r bcs 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2rp res p_s2r_b bcs avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n vsh p_s3 bcs 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p vsh p_s3_b bcs avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcs bcs vcm cap_cmim w=25.78u l=25.78u

* give the summing node a DC path, because it floats outside reset
* A 1 GH inductor in its place stopped the amplify transient in its first steps at ss ("timestep too small" on vcm).
* 1 GOhm is open beside the summing node's picofarads above a few hundred hertz, so the margins do not move.
rop res xdut.x 1g

.save v(out) v(res) i(vinj) v(ibias) i(vavdd) v(vxl) v(vxh)

.control
foreach case 1 2 3 4 5

  * set the switch lines of the case: rst top reflo refhi amp s2r s3
  if $case = 1
    set name = loop_reset_lo
    set lines = ( 1 1 1 0 0 0 1 )
  end
  if $case = 2
    set name = loop_reset_hi
    set lines = ( 1 1 0 1 0 0 1 )
  end
  if $case = 3
    set name = loop_amplify
    set lines = ( 0 1 0 0 1 0 1 )
  end
  if $case = 4
    set name = loop_hold_cs
    set lines = ( 0 0 0 0 0 1 0 )
  end
  if $case = 5
    set name = loop_hold
    set lines = ( 0 0 0 0 0 0 1 )
  end
  alter erst gain = $lines[1]
  alter etop gain = $lines[2]
  alter ereflo gain = $lines[3]
  alter erefhi gain = $lines[4]
  alter eamp gain = $lines[5]
  alter es2r gain = $lines[6]
  alter es3 gain = $lines[7]

  * check the operating point
  * With its bias started the deck draws about 230 uA to 440 uA from AVDD over the corners, and almost nothing without.
  op
  let start_ibias = v(ibias)
  let start_supply = -i(vavdd)
  let start_res = v(res)
  let start_vxl = v(vxl)
  let start_vxh = v(vxh)
  echo "$name operating point: IBIAS $&start_ibias V, AVDD current $&start_supply A, RES $&start_res V, VXL $&start_vxl V, VXH $&start_vxh V"
  let wrong = (start_ibias lt 0.5) + (start_ibias gt 1.0) + (start_supply lt 20e-6) + (start_supply gt 700e-6)
  let wrong = wrong + (start_res lt 1.45) + (start_res gt 1.55)
  let wrong = wrong + (abs(start_vxl - 1.0) gt 0.02) + (abs(start_vxh - 2.0) gt 0.02)
  if wrong > 0
    echo "Error: the $name operating point is outside IBIAS 0.5 V to 1 V, AVDD current 20 uA to 700 uA, RES 1.45 V to 1.55 V or VXL and VXH within 20 mV of 1 V and 2 V"
    quit 1
  end

  * inject the series voltage, then the shunt current, and write the two return ratios
  alter vinj ac = 1
  ac dec 40 1k 10g
  let tv = -v(out)/v(res)
  set vplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1k 10g
  alter iinj ac = 0
  let ti = -(1 + i(vinj))/i(vinj)
  let tv = {$vplot}.tv
  wrdata {$name}.txt tv ti
end

* read the overshoot of a small step in amplify
alter erst gain = 0
alter etop gain = 1
alter ereflo gain = 0
alter erefhi gain = 0
alter eamp gain = 1
alter es2r gain = 0
alter es3 gain = 1
tran 0.5n 420n
let points = length(time)
let last = time[points - 1]
if last < 419n
  echo "Error: the transient stopped at $&last s"
  quit 1
end
let start_res = v(res)[0]
if (start_res lt 1.45) + (start_res gt 1.55) > 0
  echo "Error: RES starts the transient at $&start_res V, outside 1.45 V to 1.55 V"
  quit 1
end
meas tran before find v(res) at=20n > /dev/null
meas tran after find v(res) at=420n > /dev/null
meas tran low min v(res) from=20n to=420n > /dev/null
let swing = before - after
let overshoot = 100*(after - low)/swing
echo "amplify step of 8 mV on RES: overshoot $&overshoot %"

* report the cost of the run
rusage time accept rejected loadtime
.endc

.end
