* reference buffer offsets with mismatch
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
xbias avdd 0 pd pd_b ib_sha ib_amp ib_comp ib_lo ib_hi bias
vsha ib_sha 0 0.8
vamp ib_amp 0 0.8
vcomp ib_comp 0 0.8

* both buffers in their unity loops at their taps
xlo avdd 0 tapl vxl vxl ib_lo pd pd_b refbuf_lo
xhi avdd 0 taph vxh vxh ib_hi pd pd_b refbuf_hi

.option method=gear reltol=1e-4

.control
* check the bias and the ladder before taking any figure
op
let i_bias = i(vsha)*1e6
echo "refbuf_offset: bias $&i_bias uA"
if i_bias < 2 | i_bias > 10
  echo "refbuf_offset: bias current out of 2 uA to 10 uA, no figure"
  quit 1
end
if abs(v(vcm) - 1.5) > 0.05
  echo "refbuf_offset: VCM $&v(vcm) V is more than 50 mV from 1.5 V, no figure"
  quit 1
end

* print each buffer against its tap and each tap against its ideal level
let lo = (v(vxl) - v(tapl))*1e3
let hi = (v(vxh) - v(taph))*1e3
let tap_lo = (v(tapl) - 1.0)*1e3
let tap_mid = (v(vcm) - 1.5)*1e3
let tap_hi = (v(taph) - 2.0)*1e3
echo "refbuf_offset: VXL $&v(vxl) V at tap $&v(tapl) V, VXH $&v(vxh) V at tap $&v(taph) V, VCM $&v(vcm) V"
echo "lo_offset_mv = $&lo"
echo "hi_offset_mv = $&hi"
echo "tap_lo_error_mv = $&tap_lo"
echo "tap_mid_error_mv = $&tap_mid"
echo "tap_hi_error_mv = $&tap_hi"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
