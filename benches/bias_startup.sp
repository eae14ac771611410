* bias start-up from the dead state
vavdd avdd 0 {vdd}

* release power-down after a long PD
vpd pd 0 pulse({vdd} 0 5u 2n 2n 1 2)
vpdb pd_b 0 pulse(0 {vdd} 5u 2n 2n 1 2)

xdut avdd 0 pd pd_b o_sha o_amp o_comp o_rlo o_rhi bias

* diode-connected receivers
vm_sha o_sha l_sha 0
vm_amp o_amp l_amp 0
vm_comp o_comp l_comp 0
vm_rlo o_rlo l_rlo 0
vm_rhi o_rhi l_rhi 0
xl_sha l_sha l_sha 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_amp l_amp l_amp 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_comp l_comp l_comp 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_rlo l_rlo l_rlo 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl_rhi l_rhi l_rhi 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_sha l_sha 0 100f
cw_amp l_amp 0 100f
cw_comp l_comp 0 100f
cw_rlo l_rlo 0 100f
cw_rhi l_rhi 0 100f

.option method=gear reltol=1e-4
.save i(vm_sha) i(vm_amp) i(vm_comp) i(vm_rlo) i(vm_rhi) i(vavdd)
.tran 2n 10u

.control
run
echo "bias_startup: PD released at 5 us"
let worst = 0

* find the last time each output is outside 2 percent
foreach out sha amp comp rlo rhi
  let iout = i(vm_$out)
  meas tran ifinal find iout at=9.9u > /dev/null
  let outside = abs(iout - ifinal) gt 0.02*abs(ifinal)
  let tlast = vecmax(outside*time) - 5u
  let ua = ifinal*1e6
  echo "output $out: final $&ua uA, settled after $&tlast s"
  if tlast > worst
    let worst = tlast
  end
end

* report supply current on and off
meas tran iavdd_on avg i(vavdd) from=9u to=9.9u > /dev/null
meas tran iavdd_pd avg i(vavdd) from=4u to=4.9u > /dev/null

let settle = worst*1e6
echo "settle_us = $&settle"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
