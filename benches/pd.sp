* adc8 power-down current with the logic on the kit's cells
.include macro_cells_fixture.sp

* Tighten the relative tolerance
* At the default 1e-3 the charge drawn at a CLK edge swings between runs by a third, which moves the
* running figure by 0.04 uA; at 1e-4 it stays within 0.01 uA of a run at 1e-5.
.options reltol=1e-4

vin vin_src 0 pwl(0 0 200n 1.2)

* PD is held from the start, so the operating point already has DVDD_CORE collapsed; CLK runs from 3.125 us
vclk clk_src 0 pulse(0 {dvdd} 3.125u 2n 2n 123n 250n)
vrst rst_src 0 {dvdd}
vpd pd_src 0 {dvdd}
vstart start_src 0 0

* Let the step grow to 50 ns
* Nothing switches while CLK is stopped, and the CLK edges set their own breakpoints.
.tran 5n 4.25u 0 50n

.control
save i(vavdd) i(vdvdd) i(vrefh) i(vrefl) i(vin) v(xadc.dvdd_core)
run

* check that DVDD_CORE has collapsed and stays there
meas tran core_first find v(xadc.dvdd_core) at=2u > /dev/null
meas tran core_last find v(xadc.dvdd_core) at=4.25u > /dev/null
let core_first_mv = 1e3*core_first
let core_last_mv = 1e3*core_last
echo "pd: DVDD_CORE at $&core_first_mv mV when the stopped window opens and $&core_last_mv mV at the end"
if core_first_mv > 20 or core_last_mv > 20 or abs(core_last_mv - core_first_mv) > 1
  echo "pd: DVDD_CORE has not collapsed"
  quit 1
end

* take each pin's current in both halves of each window
* The stopped window runs from 2 us to 3 us and the running one from 3.25 us to 4.25 us, four clocks.
compose half_from values 2u 2.5u 3.25u 3.75u
let half_ua = vector(4)
let half_dvdd_ua = vector(4)
let k = 0
while k < 4
  let from = half_from[k]
  let to = from + 0.5u
  meas tran avdd_avg avg i(vavdd) from=$&from to=$&to > /dev/null
  meas tran dvdd_avg avg i(vdvdd) from=$&from to=$&to > /dev/null
  meas tran refh_avg avg i(vrefh) from=$&from to=$&to > /dev/null
  meas tran refl_avg avg i(vrefl) from=$&from to=$&to > /dev/null
  meas tran vin_avg avg i(vin) from=$&from to=$&to > /dev/null
  let half_ua[k] = 1e6*(abs(avdd_avg) + abs(dvdd_avg) + abs(refh_avg) + abs(refl_avg) + abs(vin_avg))
  let half_dvdd_ua[k] = -1e6*dvdd_avg
  unlet avdd_avg dvdd_avg refh_avg refl_avg vin_avg
  let k = k + 1
end

* refuse a window whose current still drifts by more than 0.03 uA, a tenth of the margin of the 1 uA row
* With CLK running at ff the current fell by about 0.01 uA from one half of the window to the next; the figure is
* the mean of both halves, so it reads high by less than that.
let stopped = (half_ua[0] + half_ua[1])/2
let running = (half_ua[2] + half_ua[3])/2
echo "pd: halves $&half_ua uA"
let stopped_drift = half_ua[1] - half_ua[0]
let running_drift = half_ua[3] - half_ua[2]
echo "pd: second half less first half $&stopped_drift uA with CLK stopped, $&running_drift uA with CLK running"
if abs(stopped_drift) > 0.03 or abs(running_drift) > 0.03
  echo "pd: supply current has not settled"
  quit 1
end

let dvdd_stopped_ua = (half_dvdd_ua[0] + half_dvdd_ua[1])/2
let dvdd_running_ua = (half_dvdd_ua[2] + half_dvdd_ua[3])/2
echo "pd: DVDD alone $&dvdd_stopped_ua uA with CLK stopped, $&dvdd_running_ua uA with CLK running"
echo "supply_ua = $&stopped"
echo "supply_ua = $&running"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
