* substrate: integrator1 offset shift under a substrate square wave
.param vlive=0 tst=0 asub=0 tsub=0
.include $ROOT/benches/int1_blocks.spice
.include $ROOT/benches/int1_fixture.spice

* Take the drift over clocks 100 to 120 at reltol 1e-4, as the test-mode
* drift runs do. Over clocks 40 to 60 the common mode is still settling at
* ss_hot, and the default tolerance moves one run's drift by up to 0.05 mV.
.option reltol=1e-4

.control
set num_threads=1
save y1p y1n p1e vddd

* y1 near the end of p1 in clocks 100 and 120
let ta = 10n + 100 * 488.28125n + 230n
let tb = ta + 20 * 488.28125n
let tstop = tb + 263n
set ta = "$&ta"
set tb = "$&tb"
set tstop = "$&tstop"

* quiet run
tran 5n $tstop
meas tran ypa find v(y1p) at=$ta
meas tran yna find v(y1n) at=$ta
meas tran ypb find v(y1p) at=$tb
meas tran ynb find v(y1n) at=$tb
let quiet_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
print quiet_mv
set quiet = "$&quiet_mv"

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
tran 5n $tstop
meas tran ypc find v(y1p) at=$ta
meas tran ync find v(y1n) at=$ta
meas tran ypd find v(y1p) at=$tb
meas tran ynd find v(y1n) at=$tb
let kicked_mv = ((ypd - ynd) - (ypc - ync)) / (20 * 0.25) * 1000
print kicked_mv

let shift_mv = abs(kicked_mv - $quiet)
print shift_mv
.endc
.end
