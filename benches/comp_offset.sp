* comparator threshold with mismatch
.option method=gear reltol=1e-4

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
* vtest sets the level of the second decision, and the first is taken 50 mV below it so that each trial starts from a low decision.
vtest test vcm_src dc 0
vstep vin_src test pwl(0 -0.05 300n -0.05 310n 0)
rin vin_src vin 1k
xtgn vin avdd inp 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtgp vin 0 inp avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcb inp 0 cap_cmim w=18.25u l=18.25u

* latch line from F0 to R1 of every bit, through its shifter
vlat lat_src 0 pulse(0 {dvdd} 125n 1n 1n 124n 1u)
rlat lat_src lat_in 3k
xup_latch lat_in lat lat_b dvdd avdd 0 lvlup

xdut avdd 0 inp vcm ib_comp pd pd_b lat lat_b d comp
cd d 0 10f

.save v(avdd) v(inp) v(vcm) v(d)

.control
* find half of AVDD for reading D
op
let ah = v(avdd)/2
set ah = $&ah

* search the threshold, each trial a low decision and one at the test level
set lo = -0.02
set hi = 0.02
set found_lo = 0
set found_hi = 0
repeat 11
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alter vtest dc = $mid
  tran 0.1n 1.3u 0 1n
  meas tran v_d find v(d) at=1.29u > /dev/null
  let diff = v(inp) - v(vcm)
  meas tran v_diff find diff at=1.12u > /dev/null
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
.endc
.end
