* substrate: integrator1 offset shift under a substrate square wave
.param vlive=0 tst=0 asub=0 tsub=0
.include $ROOT/benches/int1_blocks.spice
.include $ROOT/benches/int1_fixture.spice
.include $ROOT/benches/int1_chop_held.spice
.include $ROOT/benches/int1_start.spice

* Take both drifts at reltol 1e-4, because the default tolerance moves one
* drift by up to 0.05 mV.
.option reltol=1e-4

.control
save y1p y1n p1e vddd xint1.sp xint1.sn xint1.cmfb

* Window times
* The quiet window takes clocks settle to settle + 20. The square wave
* starts at the sampling instant of the next clock, and the kicked window
* takes the 20 clocks from one clock after that.
let period = 488.28125n
let ta = 10n + settle_clocks * period + 230n
let tb = ta + 20 * period
let tc = tb + 2 * period
let td = tc + 20 * period
let tstop = td + 263n
set ta = "$&ta"
set tb = "$&tb"
set tc = "$&tc"
set td = "$&td"

* Run the quiet window
stop when time > $tb
tran 5n $&tstop

* Stop unless the transient began at the defined start
let start_error = abs(v(y1p)[0] - $start_out) + abs(v(y1n)[0] - $start_out) + abs(v(xint1.sp)[0] - $start_sum) + abs(v(xint1.sn)[0] - $start_sum) + abs(v(xint1.cmfb)[0] - $start_cmfb1)
if start_error > 1e-4
  echo "Error: the transient did not begin at the defined start"
  quit 1
end

* Find the sampling instant, the fall of p1e in clock 9
meas tran vlogic find v(vddd) at=4u
let vhalf = vlogic / 2
meas tran tsample when v(p1e)=$&vhalf fall=10
let tedge = tsample + (settle_clocks + 12) * 488.28125n - 0.5n
print tsample

* Start 100 mV pp on vsub, rising at each sampling instant from clock settle + 21
alter @vsq[pulse] = [ 0 0.1 $&tedge 1n 1n 243.140625n 488.28125n ]
delete all
resume
rusage all > rusage_tran.txt

* Read both windows
meas tran ypa find v(y1p) at=$ta
meas tran yna find v(y1n) at=$ta
meas tran ypb find v(y1p) at=$tb
meas tran ynb find v(y1n) at=$tb
meas tran ypc find v(y1p) at=$tc
meas tran ync find v(y1n) at=$tc
meas tran ypd find v(y1p) at=$td
meas tran ynd find v(y1n) at=$td
let quiet_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
let kicked_mv = ((ypd - ynd) - (ypc - ync)) / (20 * 0.25) * 1000
let shift_mv = abs(kicked_mv - quiet_mv)
print quiet_mv
print kicked_mv
print shift_mv
shell sh $ROOT/benches/cpu.sh
.endc
.end
