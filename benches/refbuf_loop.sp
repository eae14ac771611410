* reference buffer loop, far-plate settling and slew
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 0
vpd_b pd_b 0 {vdd}

* references through 10 Ohm
vrefh refh_src 0 2.5
rrefh refh_src refh 10
vrefl refl_src 0 0.5
rrefl refl_src refl 10
xladder avdd 0 refh refl pd pd_b tapl vcm taph ladder

* bias from the real cell
xbias1 avdd 0 pd pd_b ib_l0 ib_l1 ib_l2 ib_lt0 ib_lt2 bias
xbias2 avdd 0 pd pd_b ib_h0 ib_h1 ib_h2 ib_ht0 ib_ht2 bias
xbias3 avdd 0 pd pd_b ib_lopen ib_hopen ib_unused2 ib_unused3 ib_unused4 bias

* loop cases: loop broken between OUT and FB, far plate on through its switch
* The switches are sized as the amplifier's S5, and a real load of 0, 0.75 or 1.5 pF sits on OUT.
xdut_l0 avdd 0 tapl out_l0 fb_l0 ib_l0 pd pd_b refbuf_lo
vinj_l0 fb_l0 out_l0 dc 0 ac 0
iinj_l0 0 out_l0 dc 0 ac 0
xtgn_l0 out_l0 avdd fp_l0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_l0 out_l0 0 fp_l0 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_l0 fp_l0 0 cap_cmim w=25.8u l=25.8u

xdut_l1 avdd 0 tapl out_l1 fb_l1 ib_l1 pd pd_b refbuf_lo
vinj_l1 fb_l1 out_l1 dc 0 ac 0
iinj_l1 0 out_l1 dc 0 ac 0
xtgn_l1 out_l1 avdd fp_l1 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_l1 out_l1 0 fp_l1 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_l1 fp_l1 0 cap_cmim w=25.8u l=25.8u
xcl_l1 out_l1 0 cap_cmim w=22.36u l=22.36u

xdut_l2 avdd 0 tapl out_l2 fb_l2 ib_l2 pd pd_b refbuf_lo
vinj_l2 fb_l2 out_l2 dc 0 ac 0
iinj_l2 0 out_l2 dc 0 ac 0
xtgn_l2 out_l2 avdd fp_l2 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_l2 out_l2 0 fp_l2 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_l2 fp_l2 0 cap_cmim w=25.8u l=25.8u
xcl_l2 out_l2 0 cap_cmim w=31.62u l=31.62u

* far-plate switch open: the buffer holds VXL behind an open S5l from F2 to the next R1
* The far plate gets its DC level through 1 GOhm, because without it the operating point failed at ff, -40 C.
xdut_lopen avdd 0 tapl out_lopen fb_lopen ib_lopen pd pd_b refbuf_lo
vinj_lopen fb_lopen out_lopen dc 0 ac 0
iinj_lopen 0 out_lopen dc 0 ac 0
xtgn_lopen out_lopen 0 fp_lopen 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_lopen out_lopen avdd fp_lopen avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_lopen fp_lopen 0 cap_cmim w=25.8u l=25.8u
rfp_lopen fp_lopen vcm 1g

xdut_h0 avdd 0 taph out_h0 fb_h0 ib_h0 pd pd_b refbuf_hi
vinj_h0 fb_h0 out_h0 dc 0 ac 0
iinj_h0 0 out_h0 dc 0 ac 0
xtgn_h0 out_h0 avdd fp_h0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_h0 out_h0 0 fp_h0 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_h0 fp_h0 0 cap_cmim w=25.8u l=25.8u

xdut_h1 avdd 0 taph out_h1 fb_h1 ib_h1 pd pd_b refbuf_hi
vinj_h1 fb_h1 out_h1 dc 0 ac 0
iinj_h1 0 out_h1 dc 0 ac 0
xtgn_h1 out_h1 avdd fp_h1 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_h1 out_h1 0 fp_h1 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_h1 fp_h1 0 cap_cmim w=25.8u l=25.8u
xcl_h1 out_h1 0 cap_cmim w=22.36u l=22.36u

xdut_h2 avdd 0 taph out_h2 fb_h2 ib_h2 pd pd_b refbuf_hi
vinj_h2 fb_h2 out_h2 dc 0 ac 0
iinj_h2 0 out_h2 dc 0 ac 0
xtgn_h2 out_h2 avdd fp_h2 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_h2 out_h2 0 fp_h2 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_h2 fp_h2 0 cap_cmim w=25.8u l=25.8u
xcl_h2 out_h2 0 cap_cmim w=31.62u l=31.62u

xdut_hopen avdd 0 taph out_hopen fb_hopen ib_hopen pd pd_b refbuf_hi
vinj_hopen fb_hopen out_hopen dc 0 ac 0
iinj_hopen 0 out_hopen dc 0 ac 0
xtgn_hopen out_hopen 0 fp_hopen 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_hopen out_hopen avdd fp_hopen avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_hopen fp_hopen 0 cap_cmim w=25.8u l=25.8u
rfp_hopen fp_hopen vcm 1g

* step cases: far plate held at the opposite level until R0, then on its buffer from R1
* The lines come from the logic through 3 kOhm and a shifter each, as p_amp and p_ref do in the macro. The transient
* starts from the operating point with the far plate held, so R0 comes 50 ns in.
vl_amp l_amp_src 0 pwl(0 {dvdd} 50n {dvdd} 51n 0)
vl_ref l_ref_src 0 pwl(0 0 300n 0 301n {dvdd})
vstart_l start_l 0 2.5
vstart_h start_h 0 0.5

xdut_lt0 avdd 0 tapl out_lt0 out_lt0 ib_lt0 pd pd_b refbuf_lo
ramp_lt0 l_amp_src l_amp_lt0 3k
xup_amp_lt0 l_amp_lt0 p_amp_lt0 p_amp_b_lt0 dvdd avdd 0 lvlup
rref_lt0 l_ref_src l_ref_lt0 3k
xup_ref_lt0 l_ref_lt0 p_ref_lt0 p_ref_b_lt0 dvdd avdd 0 lvlup
xtgn_lt0 out_lt0 p_ref_lt0 fp_lt0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_lt0 out_lt0 p_ref_b_lt0 fp_lt0 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgn_lt0_pre start_l p_amp_lt0 fp_lt0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_lt0_pre start_l p_amp_b_lt0 fp_lt0 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_lt0 fp_lt0 0 cap_cmim w=25.8u l=25.8u

xdut_lt2 avdd 0 tapl out_lt2 out_lt2 ib_lt2 pd pd_b refbuf_lo
ramp_lt2 l_amp_src l_amp_lt2 3k
xup_amp_lt2 l_amp_lt2 p_amp_lt2 p_amp_b_lt2 dvdd avdd 0 lvlup
rref_lt2 l_ref_src l_ref_lt2 3k
xup_ref_lt2 l_ref_lt2 p_ref_lt2 p_ref_b_lt2 dvdd avdd 0 lvlup
xtgn_lt2 out_lt2 p_ref_lt2 fp_lt2 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_lt2 out_lt2 p_ref_b_lt2 fp_lt2 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgn_lt2_pre start_l p_amp_lt2 fp_lt2 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_lt2_pre start_l p_amp_b_lt2 fp_lt2 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_lt2 fp_lt2 0 cap_cmim w=25.8u l=25.8u
xcl_lt2 out_lt2 0 cap_cmim w=31.62u l=31.62u

xdut_ht0 avdd 0 taph out_ht0 out_ht0 ib_ht0 pd pd_b refbuf_hi
ramp_ht0 l_amp_src l_amp_ht0 3k
xup_amp_ht0 l_amp_ht0 p_amp_ht0 p_amp_b_ht0 dvdd avdd 0 lvlup
rref_ht0 l_ref_src l_ref_ht0 3k
xup_ref_ht0 l_ref_ht0 p_ref_ht0 p_ref_b_ht0 dvdd avdd 0 lvlup
xtgn_ht0 out_ht0 p_ref_ht0 fp_ht0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_ht0 out_ht0 p_ref_b_ht0 fp_ht0 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgn_ht0_pre start_h p_amp_ht0 fp_ht0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_ht0_pre start_h p_amp_b_ht0 fp_ht0 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_ht0 fp_ht0 0 cap_cmim w=25.8u l=25.8u

xdut_ht2 avdd 0 taph out_ht2 out_ht2 ib_ht2 pd pd_b refbuf_hi
ramp_ht2 l_amp_src l_amp_ht2 3k
xup_amp_ht2 l_amp_ht2 p_amp_ht2 p_amp_b_ht2 dvdd avdd 0 lvlup
rref_ht2 l_ref_src l_ref_ht2 3k
xup_ref_ht2 l_ref_ht2 p_ref_ht2 p_ref_b_ht2 dvdd avdd 0 lvlup
xtgn_ht2 out_ht2 p_ref_ht2 fp_ht2 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_ht2 out_ht2 p_ref_b_ht2 fp_ht2 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgn_ht2_pre start_h p_amp_ht2 fp_ht2 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp_ht2_pre start_h p_amp_b_ht2 fp_ht2 avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_ht2 fp_ht2 0 cap_cmim w=25.8u l=25.8u
xcl_ht2 out_ht2 0 cap_cmim w=31.62u l=31.62u

.option method=gear reltol=1e-4
.save v(tapl) v(taph) v(out_l0) v(fb_l0) i(vinj_l0) v(out_l1) v(fb_l1) i(vinj_l1) v(out_l2) v(fb_l2) i(vinj_l2) v(out_h0) v(fb_h0) i(vinj_h0) v(out_h1) v(fb_h1) i(vinj_h1) v(out_h2) v(fb_h2) i(vinj_h2) v(out_lopen) v(fb_lopen) i(vinj_lopen) v(out_hopen) v(fb_hopen) i(vinj_hopen) v(fp_lt0) v(fp_lt2) v(fp_ht0) v(fp_ht2)
+ v(vcm) v(ib_l0) v(ib_h0) v(ib_lt0) v(ib_ht0) v(out_lt0) v(out_ht0)

.control
* start the step cases from the operating point and check it before any figure
tran 0.5n 560n
let tap_lo = v(tapl)[0]
let tap_mid = v(vcm)[0]
let tap_hi = v(taph)[0]
let bias_lo = v(ib_l0)[0]
let bias_hi = v(ib_h0)[0]
echo "refbuf_loop: taps $&tap_lo V, $&tap_mid V, $&tap_hi V; bias lines $&bias_lo V, $&bias_hi V"
let bad = 0
if abs(tap_lo - 1.0) > 0.01 | abs(tap_mid - 1.5) > 0.01 | abs(tap_hi - 2.0) > 0.01
  echo "refbuf_loop: a ladder tap is more than 10 mV from its level"
  let bad = 1
end
if v(ib_l0)[0] < 0.5 | v(ib_h0)[0] < 0.5 | v(ib_lt0)[0] < 0.5 | v(ib_ht0)[0] < 0.5
  echo "refbuf_loop: a bias line is below 0.5 V, so its bias cell has not started"
  let bad = 1
end
if abs(v(out_l0)[0] - tap_lo) > 0.02 | abs(v(out_h0)[0] - tap_hi) > 0.02
  echo "refbuf_loop: a loop buffer is more than 20 mV from its tap"
  let bad = 1
end
if abs(v(out_lt0)[0] - tap_lo) > 0.02 | abs(v(out_ht0)[0] - tap_hi) > 0.02
  echo "refbuf_loop: a step buffer is more than 20 mV from its tap"
  let bad = 1
end
if bad = 1
  echo "refbuf_loop: no figure from this operating point"
  quit 1
end

* take the far plate 250 ns after R1
meas tran vxl find v(tapl) at=550n > /dev/null
meas tran vxh find v(taph) at=550n > /dev/null
meas tran e0 find v(fp_lt0) at=550n > /dev/null
meas tran e2 find v(fp_lt2) at=550n > /dev/null
let err0 = abs(e0 - vxl)*1e3
let err2 = abs(e2 - vxl)*1e3
let err = err0
if err2 > err0
  let err = err2
end
echo "refbuf_lo: $&err0 mV at 0 pF, $&err2 mV at 1.5 pF"
echo "farplate_error_mv = $&err"
meas tran e0 find v(fp_ht0) at=550n > /dev/null
meas tran e2 find v(fp_ht2) at=550n > /dev/null
let err0 = abs(e0 - vxh)*1e3
let err2 = abs(e2 - vxh)*1e3
let err = err0
if err2 > err0
  let err = err2
end
echo "refbuf_hi: $&err0 mV at 0 pF, $&err2 mV at 1.5 pF"
echo "farplate_error_mv = $&err"

* read each far plate's mean slope between 20% and 80% of its step from R1
foreach n lt0 lt2 ht0 ht2
  let vstart = v(fp_$n)[0]
  meas tran vend find v(fp_$n) at=550n > /dev/null
  let level20 = vstart + 0.2*(vend - vstart)
  let level80 = vstart + 0.8*(vend - vstart)
  meas tran t20 when v(fp_$n)=$&level20 cross=1 from=300n > /dev/null
  meas tran t80 when v(fp_$n)=$&level80 cross=1 from=300n > /dev/null
  let slew_$n = 0.6*abs(vend - vstart)/(t80 - t20)*1e-6
end
let slew = slew_lt0
if slew_lt2 < slew
  let slew = slew_lt2
end
echo "refbuf_lo: slew $&slew_lt0 V/us at 0 pF, $&slew_lt2 V/us at 1.5 pF"
echo "slew_v_per_us = $&slew"
let slew = slew_ht0
if slew_ht2 < slew
  let slew = slew_ht2
end
echo "refbuf_hi: slew $&slew_ht0 V/us at 0 pF, $&slew_ht2 V/us at 1.5 pF"
echo "slew_v_per_us = $&slew"

* inject into one loop at a time, voltage then current
foreach n l0 l1 l2 lopen h0 h1 h2 hopen
  echo "refbuf_loop: loop $n"
  alter vinj_$n ac = 1
  alter iinj_$n ac = 0
  ac dec 40 1k 10g
  let tv = -v(out_$n)/v(fb_$n)
  set vplot = $curplot
  alter vinj_$n ac = 0
  alter iinj_$n ac = 1
  ac dec 40 1k 10g
  let ti = -(1 + i(vinj_$n))/i(vinj_$n)
  let tv = {$vplot}.tv
  wrdata loop_{$n}.txt tv ti
  alter iinj_$n ac = 0
end

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
