* sample-and-hold loop stability and hold error
.option method=gear reltol=1e-4

* supplies and bias
vavdd avdd 0 {vdd}
vasha avdd_sha 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias avdd 0 pd pd_b ib_sha ib_amp ib_comp ib_rlo ib_rhi bias
vamp ib_amp 0 0.8
vrlo ib_rlo 0 0.8
vrhi ib_rhi 0 0.8

* ladder tap at VCM, 20 kOhm Thevenin with 1 pF decoupling, AC enters here
vcm vcm_src 0 1.5 ac 1
rcm vcm_src vcm 20k
xccm vcm 0 cap_cmim w=25.8u l=25.8u

* input and residue sources, one level per 3 us period
vin vin_src 0 pwl(0 0.5 100n 0.5 102n 0.5 3.1u 0.5 3.102u 1.0 6.1u 1.0 6.102u 1.5 9.1u 1.5 9.102u 2.0 12.1u 2.0 12.102u 2.5)
rin vin_src vin 1k
vres res_src 0 pwl(0 2.5 100n 2.5 102n 2.5 3.1u 2.5 3.102u 2.0 6.1u 2.0 6.102u 1.5 9.1u 1.5 9.102u 1.0 12.1u 1.0 12.102u 0.5)
rres res_src res 200

* phase lines in units of AVDD
* Each line is a DC level for the AC cases plus pulses with a 3 us period that starts at R1 of a bit 8: bit A samples VIN at 875 ns, bit B samples RES at 1875 ns, bit C samples RES at 2875 ns and hands back to VIN.
vktrk ktrk 0 dc 0
vtrk1 trk1 ktrk pulse(1 0 875n 2n 2n 2123n 3u)
vtrk2 trk2 trk1 pulse(0 1 1750n 2n 2n 123n 3u)
vtrk3 utrk trk2 pulse(0 1 2750n 2n 2n 123n 3u)
vksmpin ksmpin 0 dc 0
vsmpin1 usmpin ksmpin pulse(1 0 1000n 2n 2n 1998n 3u)
vksmpres ksmpres 0 dc 0
vsmpres1 smpres1 ksmpres pulse(0 1 1750n 2n 2n 248n 3u)
vsmpres2 usmpres smpres1 pulse(0 1 2750n 2n 2n 248n 3u)
vkhld khld 0 dc 0
vhld1 hld1 khld pulse(0 1 1000n 2n 2n 748n 3u)
vhld2 uhld hld1 pulse(0 1 2000n 2n 2n 748n 3u)
vkamp kamp 0 dc 0
vamp1 amp1 kamp pulse(0 1 1377n 2n 2n 371n 3u)
vamp2 uamp amp1 pulse(0 1 2377n 2n 2n 371n 3u)
vwide1 wide1 kamp pulse(0 1 1373n 2n 2n 379n 3u)
vwide2 uwide wide1 pulse(0 1 2373n 2n 2n 379n 3u)

* drive the lines and their complements at AVDD level
etrk p_trk 0 utrk 0 {vdd}
etrkb p_trk_b 0 avdd p_trk 1
esmpin p_smpin 0 usmpin 0 {vdd}
esmpinb p_smpin_b 0 avdd p_smpin 1
esmpres p_smpres 0 usmpres 0 {vdd}
esmpresb p_smpres_b 0 avdd p_smpres 1
ehld p_hld 0 uhld 0 {vdd}
ehldb p_hld_b 0 avdd p_hld 1
eamp p_amp 0 uamp 0 {vdd}
eampb p_amp_b 0 avdd p_amp 1
erefb p_ref_b 0 uwide 0 {vdd}
eref p_ref 0 avdd p_ref_b 1

* device under test with the comparator on B
xdut avdd_sha 0 vin res vcm out out b ib_sha pd pd_b p_trk p_trk_b p_smpin p_smpin_b p_smpres p_smpres_b p_hld p_hld_b sha
vlat lat 0 0
vlatb latb 0 {vdd}
xcomp avdd 0 b vcm ib_comp pd pd_b lat latb d comp

* amp far plate, S6 to OUT from F2 and S5 to VXL otherwise
xs6n out p_amp far 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs6p out p_amp_b far avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs5n vxl p_ref far 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs5p vxl p_ref_b far avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vvxl vxl_src 0 1.0
rvxl vxl_src vxl 200
xc2 far sum cap_cmim w=25.8u l=25.8u
vsum sum_src 0 1.5
rsum sum_src sum 1k

* give the floating top plate a DC path for the hold operating point
* The 100 GOhm to OUT must dominate the sign-off rshunt of 1 TOhm to ground, which would otherwise pull OUT to the
* rail in hold. Its pole lies near 2 Hz and it leaks about 10 pA in the transient.
rdc_top xdut.t out 100G

.save v(out) v(vin) v(res) v(xdut.t) i(vasha)

.control
* loop gain in track and hold, amp load off and on
let trk_set = vector(4)
let hld_set = vector(4)
let amp_set = vector(4)
compose trk_set values 1 1 0 0
compose hld_set values 0 0 1 1
compose amp_set values 0 1 0 1
let k = 0
repeat 4
  let a_trk = trk_set[k]
  let a_hld = hld_set[k]
  let a_amp = amp_set[k]
  echo "case $&k: track $&a_trk hold $&a_hld amp load $&a_amp"
  let k_trk = a_trk - 1
  alter vktrk dc = $&k_trk
  alter vksmpin dc = $&k_trk
  alter vkhld dc = $&a_hld
  alter vkamp dc = $&a_amp
  set plot_before = $curplot
  ac dec 20 10 1g
  strcmp same_plot $curplot $plot_before
  let h = v(out)
  let beta = 1/real(h[60])
  let loop = beta*h/(1-beta*h)
  let loop_mag = abs(loop)
  let loop_ph = 180/pi*cph(loop)
  let ugf = 0
  meas ac ugf when loop_mag=1 fall=1
  if ugf > 0 & $same_plot <> 0
    meas ac ph_ugf find loop_ph at=ugf
    let pm = 180 + ph_ugf
    let pm = pm - 360*floor((pm + 180)/360)
  else
    let pm = 0
  end
  echo "phase_margin_deg = $&pm"
  if k = 0
    let a_dc = 20*log10(abs(1/(1-h[0])))
    echo "dc_gain_mid_db = $&a_dc"
  end
  let k = k + 1
end

* hold transient over five periods
alter vktrk dc = 0
alter vksmpin dc = 0
alter vkhld dc = 0
alter vkamp dc = 0
echo "hold transient"
tran 0.5n 15u
let err_max = 0
let settle_max = 0
let p = 0
repeat 5
  let t_a_s = p*3u + 0.875u
  let t_a_f2 = p*3u + 1.575u
  let t_a_f3 = p*3u + 1.625u
  let t_b_s = p*3u + 1.875u
  let t_b_f2 = p*3u + 2.575u
  let t_b_f3 = p*3u + 2.625u
  meas tran v_a_in find v(vin) at=$&t_a_s
  meas tran v_a_f2 find v(out) at=$&t_a_f2
  meas tran v_a_out find v(out) at=$&t_a_f3
  meas tran v_b_in find v(res) at=$&t_b_s
  meas tran v_b_f2 find v(out) at=$&t_b_f2
  meas tran v_b_out find v(out) at=$&t_b_f3
  meas tran v_a_t find v(xdut.t) at=$&t_a_f3
  let err_a = (v_a_out - v_a_in)*1e3
  let err_b = (v_b_out - v_b_in)*1e3
  let settle_a = abs(v_a_out - v_a_f2)*1e3
  let settle_b = abs(v_b_out - v_b_f2)*1e3
  echo "sample $&v_a_in V: error $&err_a mV; residue $&v_b_in V: error $&err_b mV"
  if abs(err_a) > err_max
    let err_max = abs(err_a)
  end
  if abs(err_b) > err_max
    let err_max = abs(err_b)
  end
  if settle_a > settle_max
    let settle_max = settle_a
  end
  if settle_b > settle_max
    let settle_max = settle_b
  end
  if p = 0
    let out_lo = v_a_out
    let t_lo = v_a_t
  end
  if p = 1
    let gain_lo = 20*log10(abs((v_a_out - out_lo)/(v_a_t - t_lo)))
  end
  if p = 3
    let out_hi = v_a_out
    let t_hi = v_a_t
  end
  if p = 4
    let gain_hi = 20*log10(abs((v_a_out - out_hi)/(v_a_t - t_hi)))
  end
  let p = p + 1
end
echo "hold_error_mv = $&err_max"
echo "hold_settle_mv = $&settle_max"
echo "dc_gain_low_db = $&gain_lo"
echo "dc_gain_high_db = $&gain_hi"
meas tran i_avg avg i(vasha) from=0.5u to=3.5u
let i_ua = -i_avg*1e6
echo "supply_ua = $&i_ua"
.endc
.end
