* comparator decision, offset and kickback
* The deck runs at the reltol of comp_offset.
.option method=gear reltol=1e-4 noopiter

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias avdd 0 pd pd_b ib_sha ib_amp ib_comp ib_rlo ib_rhi bias
vsha ib_sha 0 0.8
vamp ib_amp 0 0.8
vrlo ib_rlo 0 0.8
vrhi ib_rhi 0 0.8

* reference tap, 20 kOhm Thevenin with 1 pF decoupling
vcm vcm_src 0 1.5
rcm vcm_src vcm 20k
xccm vcm 0 cap_cmim w=25.8u l=25.8u

* input against VCM, through 1 kOhm and a closed transmission gate
* vtest sets the level of the first decision, and vstep takes the input 2 mV lower for the second.
vtest test vcm_src dc 0
vstep vin_src test pwl(0 0 300n 0 310n -0.002)
rin vin_src vin 1k
xtgn vin avdd inp 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp vin 0 inp avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcb inp 0 cap_cmim w=18.25u l=18.25u

* latch line from F0 to R1, two decisions 600 ns apart, through its shifter
vlat lat_src 0 pulse(0 {dvdd} 5n 1n 1n 124n 600n)
rlat lat_src lat_in 3k
xup_latch lat_in lat lat_b dvdd avdd 0 lvlup

xdut avdd 0 inp vcm ib_comp pd pd_b lat lat_b d comp
cd d 0 10f

* start with D low, as after a low decision
.ic v(xdut.q)=0

.save v(avdd) v(inp) v(vcm) v(lat) v(d) i(vsha)

.control
* check the operating point in reset at +1 mV
alter vtest dc = 0.001
op
let ah = v(avdd)/2
set ah = $&ah
let i_bias = i(vsha)*1e6
let diff_op = (v(inp) - v(vcm))*1e3
echo "comp_check: bias $&i_bias uA, B - VCM $&diff_op mV at the operating point"
if i_bias < 2 | i_bias > 10
  echo "comp_check: bias current out of 2 uA to 10 uA, no figure"
  quit 1
end

* decide at +1 mV from the reset state, then at -1 mV
tran 0.1n 640n 0 0.5n
meas tran v_start find v(d) at=4n > /dev/null
if v_start > $ah
  echo "comp_check: D is not low before the first decision, no figure"
  quit 1
end
meas tran t_lat_p when v(lat)=$ah rise=1 > /dev/null
meas tran t_d_p when v(d)=$ah rise=1 > /dev/null
meas tran t_lat_n when v(lat)=$ah rise=2 > /dev/null
meas tran t_d_n when v(d)=$ah fall=1 td=300n > /dev/null
if t_d_p < t_lat_p
  echo "comp_check: no high decision at +1 mV"
  quit 1
end
if t_d_n < t_lat_n
  echo "comp_check: no low decision at -1 mV"
  quit 1
end
let dec_p = (t_d_p - t_lat_p)*1e9
let dec_n = (t_d_n - t_lat_n)*1e9
echo "decision_ns = $&dec_p"
echo "decision_ns = $&dec_n"

* take the kickback on B in the 30 ns after the +1 mV decision starts
meas tran v_before find v(inp) at=4n > /dev/null
let t_end = t_lat_p + 30n
meas tran v_max max v(inp) from=5n to=$&t_end > /dev/null
meas tran v_min min v(inp) from=5n to=$&t_end > /dev/null
let kick_up = v_max - v_before
let kick_down = v_before - v_min
let kick = kick_up
if kick_down > kick_up
  let kick = kick_down
end
let kick_mv = kick*1e3
echo "kickback_mv = $&kick_mv"

* search the threshold over 12 mV either side, each trial one decision from the reset state
set lo = -0.012
set hi = 0.012
set found_lo = 0
set found_hi = 0
repeat 10
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alter vtest dc = $mid
  tran 0.1n 31n 0 0.5n
  meas tran v_start find v(d) at=4n > /dev/null
  meas tran v_d find v(d) at=30n > /dev/null
  let diff = v(inp) - v(vcm)
  meas tran v_diff find diff at=4n > /dev/null
  if v_start > $ah
    echo "comp_check: D is not low before the decision, no figure"
    quit 1
  end
  if v_d > $ah
    set hi = $mid
    set off_hi = $&v_diff
    set found_hi = 1
    echo "trial at $mid V: high"
  else
    set lo = $mid
    set off_lo = $&v_diff
    set found_lo = 1
    echo "trial at $mid V: low"
  end
end
if $found_lo = 0
  echo "comp_check: threshold above the search range"
  quit 1
end
if $found_hi = 0
  echo "comp_check: threshold below the search range"
  quit 1
end
let offset = ($off_lo + $off_hi)/2*1e3
echo "offset_mv = $&offset"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
