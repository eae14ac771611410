* adc8 release from power-down with the logic on the kit's cells
.include logic_switch_fixture.sp

* Tighten the charge tolerance of the time step, and integrate with trapezoidal steps
* With the default 1e-14 C, and with 1e-15 C, ngspice stopped with "timestep too small" within a nanosecond of the
* release or of a CLK edge. Trapezoidal steps took 2719 time points at ff where Gear took 4601, and read the switch
* dip 0.3 mV higher.
.options chgtol=1e-16 method=trap

* PD is held from the start, so the operating point already has DVDD_CORE collapsed
* PD falls at 0.3 us, 75 ns ahead of the first rising CLK edge, and START rises at 1.9 us, after READY.
vclk clk_src 0 pulse(0 {dvdd} 375n 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 pwl(0 {dvdd} 300n {dvdd} 302n 0)
vstart start_src 0 pwl(0 0 1.9u 0 1.902u {dvdd})

.tran 5n 3.2u

.control
save v(dvdd) v(pd) v(ready) v(xadc.dvdd_core)
save v(xadc.l_trk) v(xadc.l_smpin) v(xadc.l_smpres) v(xadc.l_hld) v(xadc.l_rst) v(xadc.l_top)
save v(xadc.l_refhi) v(xadc.l_reflo) v(xadc.l_amp) v(xadc.l_latch) v(xadc.l_pd)
run
let half = v(dvdd)[0]/2

* check that DVDD_CORE starts collapsed
meas tran core_first find v(xadc.dvdd_core) at=0 > /dev/null
meas tran core_release find v(xadc.dvdd_core) at=0.3u > /dev/null
let core_first_mv = 1e3*core_first
let core_release_mv = 1e3*core_release
echo "pd_release: DVDD_CORE at $&core_first_mv mV at the start and $&core_release_mv mV when PD falls"
if core_first_mv > 20 or core_release_mv > 20 or abs(core_release_mv - core_first_mv) > 1
  echo "pd_release: DVDD_CORE has not collapsed"
  quit 1
end

* time the release to READY
meas tran released when v(pd)=$&half fall=1 > /dev/null
meas tran ready_at when v(ready)=$&half rise=1 > /dev/null
let ready_us = 1e6*(ready_at - released)
echo "ready_us = $&ready_us"

* count the lines that are not idle after the reset and after READY
let wrong_lines = 0
foreach at 1.0u 2.0u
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
  echo "pd_release: $&high of 5 idle lines high and $&low of 6 low at $at"
  unlet trk smpin smpres hld rst top refhi reflo amp latch pdana
end
echo "idle_lines_wrong = $&wrong_lines"

* take the switched supply over the conversion's first five clocks
meas tran core_low min v(xadc.dvdd_core) from=2.125u to=3.2u > /dev/null
meas tran core_low_at min_at v(xadc.dvdd_core) from=2.125u to=3.2u > /dev/null
meas tran core_mean avg v(xadc.dvdd_core) from=2.125u to=3.2u > /dev/null
let drop_peak = 1e3*(v(dvdd)[0] - core_low)
let drop_mean = 1e3*(v(dvdd)[0] - core_mean)
let low_at_us = 1e6*core_low_at
echo "pd_release: DVDD_CORE $&drop_mean mV below DVDD on average over the conversion, at most $&drop_peak mV at $&low_at_us us"
echo "switch_drop_mv = $&drop_peak"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
