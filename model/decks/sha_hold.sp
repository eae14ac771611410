* model S/H transfer from held samples
.include ../../benches/sha_fixture.sp

.save v(vin) v(res) v(out)

.control
* hold three periods: VIN at 0.5 V, 1.0 V and 1.5 V, RES at 2.5 V, 2.0 V and 1.5 V
alter rdc_top resistance = 1e15
tran 0.5n 9u
wrdata sha_hold.txt v(vin) v(res) v(out)
.endc
.end
