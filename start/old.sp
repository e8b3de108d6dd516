* old windows: integrator1 drifts over clocks 100 to 120 from the operating point
.param vlive=0.7 tst=1 asub=0 tsub=0
.include $ROOT/benches/int1_blocks.spice
.include $ROOT/benches/int1_fixture.spice

* Each run starts from the operating point and takes clocks 100 to 120 at
* reltol 1e-4, as the drift benches did before the defined start: the test
* short with 0.7 V on the pins, the outside short, and the outside short with
* the substrate square wave.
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

* test short
tran 5n $tstop
rusage all > rusage_test.txt
meas tran ypa find v(y1p) at=$ta
meas tran yna find v(y1n) at=$ta
meas tran ypb find v(y1p) at=$tb
meas tran ynb find v(y1n) at=$tb
let test_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
let test_y1_mv = (ypa - yna) * 1000
print test_mv test_y1_mv
set test = "$&test_mv"

* sampling instant: the fall of p1e in clock 9
meas tran vlogic find v(vddd) at=4u
let vhalf = vlogic / 2
meas tran tsample when v(p1e)=$&vhalf fall=10
let tedge = tsample - 9 * 488.28125n - 0.5n
set tedge = "$&tedge"

* outside short
alterparam vlive = 0
alterparam tst = 0
reset
tran 5n $tstop
rusage all > rusage_short.txt
meas tran ypc find v(y1p) at=$ta
meas tran ync find v(y1n) at=$ta
meas tran ypd find v(y1p) at=$tb
meas tran ynd find v(y1n) at=$tb
let short_mv = ((ypd - ynd) - (ypc - ync)) / (20 * 0.25) * 1000
let short_y1_mv = (ypc - ync) * 1000
print short_mv short_y1_mv
set short = "$&short_mv"

* outside short with 100 mV pp on vsub, rising at each sampling instant
alterparam asub = 0.1
alterparam tsub = $tedge
reset
tran 5n $tstop
rusage all > rusage_kicked.txt
meas tran ype find v(y1p) at=$ta
meas tran yne find v(y1n) at=$ta
meas tran ypf find v(y1p) at=$tb
meas tran ynf find v(y1n) at=$tb
let kicked_mv = ((ypf - ynf) - (ype - yne)) / (20 * 0.25) * 1000
let shift_mv = abs(kicked_mv - $short)
print kicked_mv shift_mv
shell sh $ROOT/benches/cpu.sh
.endc
.end
