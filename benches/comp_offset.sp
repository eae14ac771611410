* comparator threshold with mismatch
* Against reltol 1e-5, the threshold of tt sample 2 comes out 0.023 mV lower at 1e-4 and that of tt sample 7 the same,
* within a tenth of the 1 mV margin of comp_offset, in about 60% of the time.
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
vtest vin_src vcm_src dc 0
rin vin_src vin 1k
xtgn vin avdd inp 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp vin 0 inp avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcb inp 0 cap_cmim w=18.25u l=18.25u

* latch line, one F0 edge through its shifter
vlat lat_src 0 pwl(0 0 5n 0 6n {dvdd})
rlat lat_src lat_in 3k
xup_latch lat_in lat lat_b dvdd avdd 0 lvlup

xdut avdd 0 inp vcm ib_comp pd pd_b lat lat_b d comp
cd d 0 10f

* start every trial with D low, as after a low decision
.ic v(xdut.q)=0

.save v(avdd) v(inp) v(vcm) v(d) i(vsha)

.control
* check the operating point in reset
op
let ah = v(avdd)/2
let i_bias = i(vsha)*1e6
let diff_op = (v(inp) - v(vcm))*1e3
echo "comp_offset: bias $&i_bias uA, B - VCM $&diff_op mV at the operating point"
if i_bias < 2 | i_bias > 10
  echo "comp_offset: bias current out of 2 uA to 10 uA, no figure"
  quit 1
end
set ah = $&ah

* search the threshold over 12 mV either side, each trial one decision from the reset state
* Each trial decides once, 5 ns after the operating point in reset. A low decision 1 us before, as in a conversion,
* raised the threshold of tt sample 2 by 0.011 mV at reltol 1e-5. Ten halvings of 24 mV leave 23 uV.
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
    echo "comp_offset: D is not low before the decision, no figure"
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
  echo "comp_offset: threshold above the search range"
  quit 1
end
if $found_hi = 0
  echo "comp_offset: threshold below the search range"
  quit 1
end
let offset = ($off_lo + $off_hi)/2*1e3
echo "offset_mv = $&offset"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
