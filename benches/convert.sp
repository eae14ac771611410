* adc8 one conversion at a chosen input
.include macro_fixture.sp
.model adc8_ctrl d_cosim simulation="$ROOT/build/cosim/wake7/adc_ctrl_cosim.so"

.param vin_volts=1.2345
vin vin_src 0 pwl(0 0 200n {vin_volts})

vclk clk_src 0 pulse(0 {dvdd} 125n 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 500n {dvdd} 502n 0)
vstart start_src 0 pwl(0 0 2.9u 0 2.902u {dvdd})

.tran 8n 10.7u

.control
save v(xadc.xcore.p_trk) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
wrdata convert.txt v(xadc.xcore.p_trk) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
