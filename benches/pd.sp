* adc8 power-down current
.include macro_fixture.sp
.model adc8_ctrl d_cosim simulation="$ROOT/build/cosim/wake7/adc_ctrl_cosim.so"

vin vin_src 0 pwl(0 0 200n 1.2)

* PD rises mid-conversion at 5 us and CLK stops on that edge, then CLK runs again at 4 MHz from 20 us with PD still high
vclk_burst clk_mid 0 pulse(0 {dvdd} 125n 2n 2n 123n 250n 20)
vclk_late clk_src clk_mid pulse(0 {dvdd} 20.125u 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 500n {dvdd} 502n 0 5.0u 0 5.002u {dvdd})
vstart start_src 0 pwl(0 0 2.9u 0 2.902u {dvdd})

.tran 5n 33u

.control
save i(vavdd) i(vdvdd) i(vrefh) i(vrefl) i(vin)
run
meas tran avdd_stopped avg i(vavdd) from=12u to=20u > /dev/null
meas tran dvdd_stopped avg i(vdvdd) from=12u to=20u > /dev/null
meas tran refh_stopped avg i(vrefh) from=12u to=20u > /dev/null
meas tran refl_stopped avg i(vrefl) from=12u to=20u > /dev/null
meas tran vin_stopped avg i(vin) from=12u to=20u > /dev/null
meas tran avdd_running avg i(vavdd) from=25u to=33u > /dev/null
meas tran dvdd_running avg i(vdvdd) from=25u to=33u > /dev/null
meas tran refh_running avg i(vrefh) from=25u to=33u > /dev/null
meas tran refl_running avg i(vrefl) from=25u to=33u > /dev/null
meas tran vin_running avg i(vin) from=25u to=33u > /dev/null
let stopped = 1e6*(abs(avdd_stopped) + abs(dvdd_stopped) + abs(refh_stopped) + abs(refl_stopped) + abs(vin_stopped))
let running = 1e6*(abs(avdd_running) + abs(dvdd_running) + abs(refh_running) + abs(refl_running) + abs(vin_running))
echo "supply_ua = $&stopped"
echo "supply_ua = $&running"
.endc
.end
