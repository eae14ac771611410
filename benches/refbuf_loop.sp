* reference buffer loop and far-plate settling
vavdd avdd 0 {vdd}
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

* loop cases: AC at INP, far plate on through its switch
vac_l0 inp_l0 tapl dc 0 ac 1
xl0 avdd 0 inp_l0 out_l0 out_l0 ib_l0 pd pd_b refbuf_lo
xtgn_l0 out_l0 avdd fp_l0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_l0 out_l0 0 fp_l0 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_l0 fp_l0 0 cap_cmim w=25.8u l=25.8u

vac_l1 inp_l1 tapl dc 0 ac 1
xl1 avdd 0 inp_l1 out_l1 out_l1 ib_l1 pd pd_b refbuf_lo
xtgn_l1 out_l1 avdd fp_l1 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_l1 out_l1 0 fp_l1 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_l1 fp_l1 0 cap_cmim w=25.8u l=25.8u
xcl_l1 out_l1 0 cap_cmim w=22.36u l=22.36u

vac_l2 inp_l2 tapl dc 0 ac 1
xl2 avdd 0 inp_l2 out_l2 out_l2 ib_l2 pd pd_b refbuf_lo
xtgn_l2 out_l2 avdd fp_l2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_l2 out_l2 0 fp_l2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_l2 fp_l2 0 cap_cmim w=25.8u l=25.8u
xcl_l2 out_l2 0 cap_cmim w=31.62u l=31.62u

vac_h0 inp_h0 taph dc 0 ac 1
xh0 avdd 0 inp_h0 out_h0 out_h0 ib_h0 pd pd_b refbuf_hi
xtgn_h0 out_h0 avdd fp_h0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_h0 out_h0 0 fp_h0 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_h0 fp_h0 0 cap_cmim w=25.8u l=25.8u

vac_h1 inp_h1 taph dc 0 ac 1
xh1 avdd 0 inp_h1 out_h1 out_h1 ib_h1 pd pd_b refbuf_hi
xtgn_h1 out_h1 avdd fp_h1 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_h1 out_h1 0 fp_h1 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_h1 fp_h1 0 cap_cmim w=25.8u l=25.8u
xcl_h1 out_h1 0 cap_cmim w=22.36u l=22.36u

vac_h2 inp_h2 taph dc 0 ac 1
xh2 avdd 0 inp_h2 out_h2 out_h2 ib_h2 pd pd_b refbuf_hi
xtgn_h2 out_h2 avdd fp_h2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_h2 out_h2 0 fp_h2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_h2 fp_h2 0 cap_cmim w=25.8u l=25.8u
xcl_h2 out_h2 0 cap_cmim w=31.62u l=31.62u

* step cases: far plate moved from the opposite level at 1 us
vref ref 0 pulse(0 {vdd} 1u 2n 2n 1 2)
vref_b ref_b 0 pulse({vdd} 0 1u 2n 2n 1 2)
vpre pre 0 pulse({vdd} 0 995n 2n 2n 1 2)
vpre_b pre_b 0 pulse(0 {vdd} 995n 2n 2n 1 2)
vstart_l start_l 0 2.5
vstart_h start_h 0 0.5

xlt0 avdd 0 tapl out_lt0 out_lt0 ib_lt0 pd pd_b refbuf_lo
xtgn_lt0 out_lt0 ref fp_lt0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_lt0 out_lt0 ref_b fp_lt0 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtgn_lt0_pre start_l pre fp_lt0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_lt0_pre start_l pre_b fp_lt0 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_lt0 fp_lt0 0 cap_cmim w=25.8u l=25.8u

xlt2 avdd 0 tapl out_lt2 out_lt2 ib_lt2 pd pd_b refbuf_lo
xtgn_lt2 out_lt2 ref fp_lt2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_lt2 out_lt2 ref_b fp_lt2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtgn_lt2_pre start_l pre fp_lt2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_lt2_pre start_l pre_b fp_lt2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_lt2 fp_lt2 0 cap_cmim w=25.8u l=25.8u
xcl_lt2 out_lt2 0 cap_cmim w=31.62u l=31.62u

xht0 avdd 0 taph out_ht0 out_ht0 ib_ht0 pd pd_b refbuf_hi
xtgn_ht0 out_ht0 ref fp_ht0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_ht0 out_ht0 ref_b fp_ht0 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtgn_ht0_pre start_h pre fp_ht0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_ht0_pre start_h pre_b fp_ht0 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_ht0 fp_ht0 0 cap_cmim w=25.8u l=25.8u

xht2 avdd 0 taph out_ht2 out_ht2 ib_ht2 pd pd_b refbuf_hi
xtgn_ht2 out_ht2 ref fp_ht2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_ht2 out_ht2 ref_b fp_ht2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtgn_ht2_pre start_h pre fp_ht2 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp_ht2_pre start_h pre_b fp_ht2 avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_ht2 fp_ht2 0 cap_cmim w=25.8u l=25.8u
xcl_ht2 out_ht2 0 cap_cmim w=31.62u l=31.62u

.option method=gear reltol=1e-4
.save v(tapl) v(taph) v(out_l0) v(inp_l0) v(out_l1) v(inp_l1) v(out_l2) v(inp_l2) v(out_h0) v(inp_h0) v(out_h1) v(inp_h1) v(out_h2) v(inp_h2) v(fp_lt0) v(fp_lt2) v(fp_ht0) v(fp_ht2)

.control
echo "refbuf_loop: loop gain of both buffers at 0, 0.75 and 1.5 pF"
ac dec 40 1k 1g
foreach n l0 l1 l2 h0 h1 h2
  let h = v(out_$n)/v(inp_$n)
  let loop = h/(1 - h)
  let loopmag = mag(loop)
  let loopph = cph(loop)*180/pi
  meas ac fu when loopmag=1 fall=1
  meas ac phu find loopph at=fu
  let pm = 180 + phu
  let fmhz = fu/1e6
  echo "case $n: unity loop gain at $&fmhz MHz"
  echo "phase_margin_deg = $&pm"
end

echo "refbuf_loop: far plate 250 ns after the step"
tran 0.5n 1.5u
meas tran vxl find v(tapl) at=1.25u
meas tran vxh find v(taph) at=1.25u
meas tran e0 find v(fp_lt0) at=1.25u
meas tran e2 find v(fp_lt2) at=1.25u
let err0 = abs(e0 - vxl)*1e3
let err2 = abs(e2 - vxl)*1e3
let err = err0
if err2 > err0
  let err = err2
end
echo "refbuf_lo: $&err0 mV at 0 pF, $&err2 mV at 1.5 pF"
echo "farplate_error_mv = $&err"
meas tran e0 find v(fp_ht0) at=1.25u
meas tran e2 find v(fp_ht2) at=1.25u
let err0 = abs(e0 - vxh)*1e3
let err2 = abs(e2 - vxh)*1e3
let err = err0
if err2 > err0
  let err = err2
end
echo "refbuf_hi: $&err0 mV at 0 pF, $&err2 mV at 1.5 pF"
echo "farplate_error_mv = $&err"
.endc
.end
