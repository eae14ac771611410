* adc8 conversion of three DC inputs
.include macro_fixture.sp
.model adc8_ctrl d_cosim simulation="$ROOT/build/cosim/wake7/adc_ctrl_cosim.so"

* code 25 centre, mid-scale edge, code 230 centre
vin vin_src 0 pwl(0 0 200n 0.69921875 6u 0.69921875 6.1u 1.5 14u 1.5 14.1u 2.30078125)

vclk clk_src 0 pulse(0 {dvdd} 125n 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 500n {dvdd} 502n 0)
vstart start_src 0 pwl(0 0 2.9u 0 2.902u {dvdd})

.tran 8n 26.8u

.control
save v(xadc.xcore.p_trk) v(xadc.xcore.p_rst) v(xadc.xcore.vcm) v(xadc.xcore.tapl) v(xadc.xcore.taph) v(xadc.xcore.vxl) v(xadc.xcore.vxh) v(xadc.xcore.xamp.far) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vavdd) i(vdvdd) i(vrefh) i(vrefl) v(avdd) v(dvdd) v(refh_src) v(refl_src)
run

* power over the middle conversion, from every supply and reference pin
meas tran i_avdd avg i(vavdd) from=11.125u to=19.125u > /dev/null
meas tran i_dvdd avg i(vdvdd) from=11.125u to=19.125u > /dev/null
meas tran i_refh avg i(vrefh) from=11.125u to=19.125u > /dev/null
meas tran i_refl avg i(vrefl) from=11.125u to=19.125u > /dev/null
meas tran v_avdd avg v(avdd) from=11.125u to=19.125u > /dev/null
meas tran v_dvdd avg v(dvdd) from=11.125u to=19.125u > /dev/null
meas tran v_refh avg v(refh_src) from=11.125u to=19.125u > /dev/null
meas tran v_refl avg v(refl_src) from=11.125u to=19.125u > /dev/null
let active = -1000*(v_avdd*i_avdd + v_dvdd*i_dvdd + v_refh*i_refh + v_refl*i_refl)
echo "active_mw = $&active"

wrdata conversion.txt v(xadc.xcore.p_trk) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* record the reference levels for their check at F0 and R2 of each bit
wrdata conversion_taps.txt v(xadc.xcore.p_trk) v(xadc.xcore.p_rst) v(xadc.xcore.vcm) v(xadc.xcore.tapl) v(xadc.xcore.taph) v(xadc.xcore.vxl) v(xadc.xcore.vxh) v(xadc.xcore.xamp.far)

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
