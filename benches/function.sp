* adc8 eight conversions of a full-scale sine
.include macro_fixture.sp
.model adc8_ctrl d_cosim simulation="$ROOT/build/cosim/wake7/adc_ctrl_cosim.so"

* 0.5 V to 2.5 V at 3/8 of the sample rate
vin vin_src vin_mid sin(0 1.0 46875 0 0 10)
vin_offset vin_mid 0 pwl(0 0 200n 1.5)

vclk clk_src 0 pulse(0 {dvdd} 125n 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 500n {dvdd} 502n 0)
vstart start_src 0 pwl(0 0 2.9u 0 2.902u {dvdd})

.tran 8n 66.7u

.control
save v(xadc.xcore.p_trk) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
wrdata function.txt v(xadc.xcore.p_trk) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
