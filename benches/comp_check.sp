* comparator decision, offset and kickback
.option method=gear reltol=1e-4

* supplies and bias
vavdd avdd 0 {vdd}
vacomp avdd_comp 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias avdd 0 pd pd_b ib_sha ib_amp ib_comp ib_rlo ib_rhi bias
vsha ib_sha 0 0.8
vamp ib_amp 0 0.8
vrlo ib_rlo 0 0.8
vrhi ib_rhi 0 0.8

* reference tap, 20 kOhm Thevenin with 1 pF decoupling
vcm vcm_src 0 1.5
rcm vcm_src vcm 20k
xccm vcm 0 cap_cmim w=25.8u l=25.8u

* input through 1 kOhm and a closed transmission gate
* Steps from -10 mV to +1 mV to -1 mV, then a ramp from -3 mV to +3 mV over 30 cycles.
vin vin_src 0 pwl(0 1.49 1.5u 1.49 1.51u 1.501 2.5u 1.501 2.51u 1.499 3.5u 1.499 3.51u 1.497 33.5u 1.503)
rin vin_src vin 1k
vtg tg 0 {vdd}
vtgb tgb 0 0
xtgn vin tg inp 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp vin tgb inp avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcb inp 0 cap_cmim w=18.25u l=18.25u

* latch clock, high from F0 to R1 of every bit
vlat lat_src 0 pulse(0 {vdd} 125n 2n 2n 123n 1u)
rlat lat_src lat 50
elatb latb 0 avdd lat 1

xdut avdd_comp 0 inp vcm ib_comp pd pd_b lat latb d comp
cd d 0 10f

.save v(avdd) v(inp) v(vcm) v(lat) v(d) i(vacomp)
.tran 0.1n 33.6u

.control
run
let ah = v(avdd)[0]/2
meas tran t_lat_p when v(lat)=$&ah rise=3
meas tran t_d_p when v(d)=$&ah rise=1 td=2u
meas tran t_lat_n when v(lat)=$&ah rise=4
meas tran t_d_n when v(d)=$&ah fall=1 td=3u
let dec_p = (t_d_p - t_lat_p)*1e9
let dec_n = (t_d_n - t_lat_n)*1e9
echo "decision_ns = $&dec_p"
echo "decision_ns = $&dec_n"

* offset from the ramp, the first high decision on it
meas tran t_off when v(d)=$&ah rise=1 td=3.5u
meas tran v_in_off find v(inp) at=t_off
meas tran v_cm_off find v(vcm) at=t_off
let offset = (v_in_off - v_cm_off)*1e3
echo "offset_mv = $&offset"

* kickback in the 30 ns after the +1 mV decision starts
meas tran v_before find v(inp) at=2.12u
meas tran v_max max v(inp) from=2.125u to=2.155u
meas tran v_min min v(inp) from=2.125u to=2.155u
let kick_up = v_max - v_before
let kick_down = v_before - v_min
let kick = kick_up
if kick_down > kick_up
  let kick = kick_down
end
let kick_mv = kick*1e3
echo "kickback_mv = $&kick_mv"

* average comparator supply current
meas tran i_avg avg i(vacomp) from=1u to=3u
let i_ua = -i_avg*1e6
echo "supply_ua = $&i_ua"
.endc
.end
