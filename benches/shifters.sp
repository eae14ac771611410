* level shifter delays and static current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* drive lvlup from a logic output through 3 kOhm
vin_up src_up 0 pulse(0 {dvdd} 20n 2n 2n 100n 200n)
rin_up src_up in_up 3k
xup in_up out out_b dvdd avdd 0 lvlup

* load each output with a switch gate and wiring
cl_out out 0 200f
cl_out_b out_b 0 200f

* drive lvldn from the comparator through 1 kOhm
vin_dn src_dn 0 pulse(0 {vdd} 20n 2n 2n 100n 200n)
rin_dn src_dn in_dn 1k
xdn in_dn d_out dvdd 0 lvldn
cl_dn d_out 0 10f

.option method=gear reltol=1e-4
.save v(avdd) v(dvdd) v(in_up) v(out) v(out_b) v(in_dn) v(d_out) i(vavdd) i(vdvdd)
.tran 0.05n 400n

.control
echo "shifters: one lvlup and one lvldn, 200 fF on each lvlup output"
run
let ah = v(avdd)[0]/2
let dh = v(dvdd)[0]/2

* measure every edge
meas tran up_out_r trig v(in_up) val=$&dh rise=1 targ v(out) val=$&ah rise=1 > /dev/null
meas tran up_out_f trig v(in_up) val=$&dh fall=1 targ v(out) val=$&ah fall=1 > /dev/null
meas tran up_outb_f trig v(in_up) val=$&dh rise=1 targ v(out_b) val=$&ah fall=1 > /dev/null
meas tran up_outb_r trig v(in_up) val=$&dh fall=1 targ v(out_b) val=$&ah rise=1 > /dev/null
meas tran dn_r trig v(in_dn) val=$&ah rise=1 targ v(d_out) val=$&dh rise=1 > /dev/null
meas tran dn_f trig v(in_dn) val=$&ah fall=1 targ v(d_out) val=$&dh fall=1 > /dev/null

* take static supply current with the inputs high and low
meas tran ia_hi avg i(vavdd) from=100n to=115n > /dev/null
meas tran id_hi avg i(vdvdd) from=100n to=115n > /dev/null
meas tran ia_lo avg i(vavdd) from=200n to=215n > /dev/null
meas tran id_lo avg i(vdvdd) from=200n to=215n > /dev/null

* take the worst edge and the worst state
let up = vector(4)
let up[0] = up_out_r
let up[1] = up_out_f
let up[2] = up_outb_r
let up[3] = up_outb_f
let lvlup = vecmax(up)*1e9
let dn = vector(2)
let dn[0] = dn_r
let dn[1] = dn_f
let lvldn = vecmax(dn)*1e9
let st = vector(2)
let st[0] = abs(ia_hi) + abs(id_hi)
let st[1] = abs(ia_lo) + abs(id_lo)
let static = vecmax(st)*1e9
echo "lvlup_delay_ns = $&lvlup"
echo "lvldn_delay_ns = $&lvldn"
echo "static current of both shifters: $&static nA"

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
