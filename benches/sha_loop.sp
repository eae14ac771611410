* sample-and-hold loop stability and hold error
.include sha_fixture.sp

.save v(out) v(fb) v(vin) v(res) v(vcm) v(xdut.t) v(dvdd) i(vasha) i(vamp) i(vinj)

.control
* set the switch configuration of each loop case
let trk_set = vector(4)
let hld_set = vector(4)
let amp_set = vector(4)
compose trk_set values 1 1 0 0
compose hld_set values 0 0 1 1
compose amp_set values 0 1 0 1

* check the operating point in track and read the line level for the AC runs
op
let level = v(dvdd)
set level = $&level
echo "DVDD $level V"
let i_bias = i(vamp)*1e6
let i_sha = -i(vasha)*1e6
let out_vcm = (v(out) - v(vcm))*1e3
echo "sha_loop: bias $&i_bias uA, S/H supply $&i_sha uA, OUT - VCM $&out_vcm mV in track"
if i_bias < 2 | i_bias > 10 | i_sha < 50 | i_sha > 300
  echo "sha_loop: bias or S/H supply current out of range, no figure"
  quit 1
end
if abs(out_vcm) > 50
  echo "sha_loop: OUT is more than 50 mV from VCM in track, no figure"
  quit 1
end

* break the loop in track and hold, far plate off and on
set k = 0
foreach case track track_load hold hold_load
  echo "loop case $case"
  let a_trk = trk_set[$k]*$level
  let a_hld = hld_set[$k]*$level
  let a_amp = amp_set[$k]*$level
  let a_ref = $level - a_amp
  alter vl_trk dc = $&a_trk
  alter vl_smpin dc = $&a_trk
  alter vl_smpres dc = 0
  alter vl_hld dc = $&a_hld
  alter vl_amp dc = $&a_amp
  alter vl_ref dc = $&a_ref
  alter vl_latch dc = 0

  * inject a series voltage, then a current into OUT
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 1k 10g
  let tv = -v(out)/v(fb)
  set vplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1k 10g
  let ti = -(1 + i(vinj))/i(vinj)
  let tv = {$vplot}.tv
  wrdata loop_{$case}.txt tv ti
  let k_next = $k + 1
  set k = $&k_next
end
alter vinj ac = 0
alter iinj ac = 0

* hold transient over five periods, to the last held residue at 14.375 us
* A 5 ns step ceiling: under 10 ns the hold error at ss read 36 uV below its value under 5 ns at reltol 1e-5, at the
* edge of a tenth of its margin; the convergence check is in the README.
echo "hold transient"
alter rdc_top resistance = 1e15
tran 0.5n 14.4u 0 5n
let err_max = 0

* read the top plate as its distance from 1.5 V
* meas keeps seven digits, 1 uV at 1.5 V, and the top plate moves by about 100 uV between the held samples of a gain.
let t_dev = v(xdut.t) - 1.5
let found = 0
let p = 0
repeat 5
  let t_a_s = p*3u + 0.625u
  let t_a_f2 = p*3u + 1.125u
  let t_a_f3 = p*3u + 1.375u
  let t_b_s = p*3u + 1.625u
  let t_b_f3 = p*3u + 2.375u

  * take each level, checking that every measure answered
  let v_a_in = -99
  let v_a_out = -99
  let v_a_t = -99
  let v_b_in = -99
  let v_b_out = -99
  meas tran v_a_in find v(vin) at=$&t_a_s > /dev/null
  meas tran v_a_out find v(out) at=$&t_a_f3 > /dev/null
  meas tran v_a_t find t_dev at=$&t_a_f3 > /dev/null
  meas tran v_b_in find v(res) at=$&t_b_s > /dev/null
  meas tran v_b_out find v(out) at=$&t_b_f3 > /dev/null
  if v_a_in > -9 & v_a_out > -9 & v_a_t > -9 & v_b_in > -9 & v_b_out > -9
    let found = found + 1
  end

  * compare each held level with its sampled input
  let err_a = (v_a_out - v_a_in)*1e3
  let err_b = (v_b_out - v_b_in)*1e3
  echo "sample $&v_a_in V: error $&err_a mV; residue $&v_b_in V: error $&err_b mV"
  if abs(err_a) > err_max
    let err_max = abs(err_a)
  end
  if abs(err_b) > err_max
    let err_max = abs(err_b)
  end

  * take the OTA gain from the top plate between held samples
  if p = 0
    let out_lo = v_a_out
    let t_lo = v_a_t
  end
  if p = 1
    let gain_lo = 20*log10(abs((v_a_out - out_lo)/(v_a_t - t_lo)))
  end
  if p = 3
    let out_hi = v_a_out
    let t_hi = v_a_t
  end
  if p = 4
    let gain_hi = 20*log10(abs((v_a_out - out_hi)/(v_a_t - t_hi)))
  end
  let p = p + 1
end

* print the figures only when every measure answered
if found = 5
  echo "hold_error_mv = $&err_max"
  echo "dc_gain_low_db = $&gain_lo"
  echo "dc_gain_high_db = $&gain_hi"
else
  echo "hold transient: a measure found no value, no figure printed"
end
meas tran i_avg avg i(vasha) from=0.5u to=3.5u > /dev/null
let i_ua = -i_avg*1e6
echo "sha supply current $&i_ua uA"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
