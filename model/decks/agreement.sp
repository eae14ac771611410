* model agreement: one conversion with every residue saved
.include ../../benches/macro_fixture.sp

* Keep the relative tolerance at 2e-3, because the residues are compared in millivolts
.options reltol=2e-3
.model adc8_ctrl d_cosim simulation="$ROOT/build/cosim/wake7/adc_ctrl_cosim.so"

vin vin_src 0 pwl(0 0 200n 0.8765)

vclk clk_src 0 pulse(0 {dvdd} 125n 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 500n {dvdd} 502n 0)
vstart start_src 0 pwl(0 0 2.9u 0 2.902u {dvdd} 3.4u {dvdd} 3.402u 0)

.tran 8n 10.7u

.control
save v(xadc.xcore.res) v(xadc.xcore.vsh) v(xadc.xcore.p_top) v(xadc.xcore.p_amp) v(xadc.xcore.p_rst)
+ v(xadc.xcore.p_refhi) v(avdd)
run
wrdata agreement.txt v(xadc.xcore.res) v(xadc.xcore.vsh) v(xadc.xcore.p_top) v(xadc.xcore.p_amp) v(xadc.xcore.p_rst)
+ v(xadc.xcore.p_refhi) v(avdd)

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
