* adc8 power-down current with the logic on the kit's cells
.include macro_cells_fixture.sp

* Tighten the charge tolerance of the time step
* With the default 1e-14 C, ngspice stops with "timestep too small" at DVDD_CORE when the switch
* closes on the collapsed sequencer.
.options chgtol=1e-16

vin vin_src 0 pwl(0 0 200n 1.2)

* PD falls at 0.3 us, rises mid-conversion at 3.25 us with CLK stopping on that edge, and falls again at 10.8 us;
* CLK runs again from 8.375 us with PD still high
vclk_burst clk_mid 0 pulse(0 {dvdd} 125n 2n 2n 123n 250n 13)
vclk_late clk_src clk_mid pulse(0 {dvdd} 8.375u 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 300n {dvdd} 302n 0 3.25u 0 3.252u {dvdd} 10.8u {dvdd} 10.802u 0)
vstart start_src 0 pwl(0 0 1.9u 0 1.902u {dvdd} 3.25u {dvdd} 3.252u 0)

.tran 5n 12.55u

.control
save i(vavdd) i(vdvdd) i(vrefh) i(vrefl) i(vin) v(dvdd) v(pd) v(ready) v(xadc.dvdd_core)
save v(xadc.l_trk) v(xadc.l_smpin) v(xadc.l_smpres) v(xadc.l_hld) v(xadc.l_rst) v(xadc.l_top)
save v(xadc.l_refhi) v(xadc.l_reflo) v(xadc.l_amp) v(xadc.l_latch) v(xadc.l_pd)
run
let half = v(dvdd)[0]/2

* take each pin's current with CLK stopped and with CLK running
meas tran avdd_stopped avg i(vavdd) from=6.25u to=8.25u > /dev/null
meas tran dvdd_stopped avg i(vdvdd) from=6.25u to=8.25u > /dev/null
meas tran refh_stopped avg i(vrefh) from=6.25u to=8.25u > /dev/null
meas tran refl_stopped avg i(vrefl) from=6.25u to=8.25u > /dev/null
meas tran vin_stopped avg i(vin) from=6.25u to=8.25u > /dev/null
meas tran avdd_running avg i(vavdd) from=8.75u to=10.75u > /dev/null
meas tran dvdd_running avg i(vdvdd) from=8.75u to=10.75u > /dev/null
meas tran refh_running avg i(vrefh) from=8.75u to=10.75u > /dev/null
meas tran refl_running avg i(vrefl) from=8.75u to=10.75u > /dev/null
meas tran vin_running avg i(vin) from=8.75u to=10.75u > /dev/null
let stopped = 1e6*(abs(avdd_stopped) + abs(dvdd_stopped) + abs(refh_stopped) + abs(refl_stopped) + abs(vin_stopped))
let running = 1e6*(abs(avdd_running) + abs(dvdd_running) + abs(refh_running) + abs(refl_running) + abs(vin_running))
let dvdd_stopped_ua = -1e6*dvdd_stopped
let dvdd_running_ua = -1e6*dvdd_running
echo "pd: DVDD alone $&dvdd_stopped_ua uA with CLK stopped, $&dvdd_running_ua uA with CLK running"
echo "supply_ua = $&stopped"
echo "supply_ua = $&running"

* take the switched supply during the conversion and in power-down
meas tran core_low min v(xadc.dvdd_core) from=2.125u to=3.25u > /dev/null
meas tran core_mean avg v(xadc.dvdd_core) from=2.125u to=3.25u > /dev/null
meas tran core_off_start find v(xadc.dvdd_core) at=6.25u > /dev/null
meas tran core_off_end find v(xadc.dvdd_core) at=10.75u > /dev/null
let drop_peak = 1e3*(v(dvdd)[0] - core_low)
let drop_mean = 1e3*(v(dvdd)[0] - core_mean)
let off_start = 1e3*core_off_start
let off_end = 1e3*core_off_end
echo "pd: DVDD_CORE $&drop_mean mV below DVDD on average over the conversion, at most $&drop_peak mV"
echo "pd: DVDD_CORE at $&off_start mV when the stopped window opens and $&off_end mV at the end of the running window"
echo "switch_drop_mv = $&drop_peak"

* time the release to READY
meas tran released when v(pd)=$&half fall=2 > /dev/null
meas tran ready_at when v(ready)=$&half rise=1 td=10.5u > /dev/null
let ready_us = 1e6*(ready_at - released)
echo "ready_us = $&ready_us"

* count the lines that are not idle after the reset and after READY
let wrong_lines = 0
foreach at 11.5u 12.5u
  meas tran trk find v(xadc.l_trk) at=$at > /dev/null
  meas tran smpin find v(xadc.l_smpin) at=$at > /dev/null
  meas tran smpres find v(xadc.l_smpres) at=$at > /dev/null
  meas tran hld find v(xadc.l_hld) at=$at > /dev/null
  meas tran rst find v(xadc.l_rst) at=$at > /dev/null
  meas tran top find v(xadc.l_top) at=$at > /dev/null
  meas tran refhi find v(xadc.l_refhi) at=$at > /dev/null
  meas tran reflo find v(xadc.l_reflo) at=$at > /dev/null
  meas tran amp find v(xadc.l_amp) at=$at > /dev/null
  meas tran latch find v(xadc.l_latch) at=$at > /dev/null
  meas tran pdana find v(xadc.l_pd) at=$at > /dev/null
  let high = (trk gt half) + (smpin gt half) + (rst gt half) + (top gt half) + (reflo gt half)
  let low = (smpres lt half) + (hld lt half) + (refhi lt half) + (amp lt half) + (latch lt half) + (pdana lt half)
  let wrong_lines = wrong_lines + 11 - high - low
  echo "pd: $&high of 5 idle lines high and $&low of 6 low at $at"
end
echo "idle_lines_wrong = $&wrong_lines"
.endc
.end
