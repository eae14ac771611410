* adc8 conversion started 1 us after power-down release
.include macro_fixture.sp
.model adc8_ctrl d_cosim simulation="$ROOT/build/cosim/wake3/adc_ctrl_cosim.so"

* code 230 centre
vin vin_src 0 pwl(0 0 200n 2.30078125)

* PD falls 5 ns after a rising CLK edge, the latest start; START is held high throughout
vclk clk_src 0 pulse(0 {dvdd} 125n 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 1.130u {dvdd} 1.132u 0)
vstart start_src 0 {dvdd}

.tran 8n 9.7u

.control
save v(xadc.xcore.p_trk) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
wrdata wakeup_fast.txt v(xadc.xcore.p_trk) v(xadc.xcore.p_smpin) v(vin_src) v(pd) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
