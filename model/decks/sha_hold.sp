* model S/H transfer from held samples
.include ../../benches/sha_fixture.sp

.save v(vin) v(res) v(out)

.control
* hold three periods: VIN at 0.5 V, 1.0 V and 1.5 V, RES at 2.5 V, 2.0 V and 1.5 V
* The record ends just after the last held residue at 8.375 us. The 5 ns step ceiling comes from the hold transient
* of sha_loop, and the edges take their own small steps.
alter rdc_top resistance = 1e15
tran 0.5n 8.4u 0 5n
wrdata sha_hold.txt v(vin) v(res) v(out)

* report the cost of the run
rusage time accept rejected loadtime
.endc
.end
