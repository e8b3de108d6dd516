* substrate: integrator1 offset shift under a substrate square wave
.param vlive=0 tst=0 asub=0 tsub=0
.include $ROOT/benches/int1_fixture.spice

.control
set num_threads=1
save y1p y1n p1e vddd

* quiet run
* The drift is taken over clocks 40 to 60, as in the offset bench.
tran 5n 29.8u
meas tran ypa find v(y1p) at=19.77125u
meas tran yna find v(y1n) at=19.77125u
meas tran ypb find v(y1p) at=29.53688u
meas tran ynb find v(y1n) at=29.53688u
let quiet_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
print quiet_mv
set quiet = $&quiet_mv

* sampling instant: the fall of p1e in clock 9
meas tran vlogic find v(vddd) at=4u
let vhalf = vlogic / 2
meas tran tsample when v(p1e)=$&vhalf fall=10
let tedge = tsample - 9 * 488.28125n - 0.5n
print tsample

* same sample with 100 mV pp on vsub, rising at each sampling instant
* The first run's vectors stay in its own plot, so its offset is carried over
* in the variable quiet.
alterparam asub = 0.1
alterparam tsub = $&tedge
reset
tran 5n 29.8u
meas tran ypc find v(y1p) at=19.77125u
meas tran ync find v(y1n) at=19.77125u
meas tran ypd find v(y1p) at=29.53688u
meas tran ynd find v(y1n) at=29.53688u
let kicked_mv = ((ypd - ynd) - (ypc - ync)) / (20 * 0.25) * 1000
print kicked_mv

let shift_mv = abs(kicked_mv - $quiet)
print shift_mv
.endc
.end
