model fit: integrator1 charge step, offset and substrate coupling
.param vlive=0 tst=0 asub=0 tsub=0
.include $ROOT/benches/int1_fixture.spice
.include $ROOT/benches/int1_chop_held.spice
.include $ROOT/benches/int1_start.spice

* D alternates, so the DAC's charge cancels over an even count of clocks and
* y1 drifts by 20 a1 (vlive + vos) over the window. Each of the three runs
* starts from the same defined start.

.control
save y1p y1n p1e vddd xint1.sp xint1.sn xint1.cmfb

* y1 near the end of p1 in clocks settle and settle + 20
let ta = 10n + settle_clocks * 488.28125n + 230n
let tb = ta + 20 * 488.28125n
let tstop = tb + 263n
set ta = "$&ta"
set tb = "$&tb"
set tstop = "$&tstop"

* shorted input
tran 5n $tstop
rusage all > rusage_quiet.txt

* Stop unless the transient began at the defined start
let start_error = abs(v(y1p)[0] - $start_out) + abs(v(y1n)[0] - $start_out) + abs(v(xint1.sp)[0] - $start_sum) + abs(v(xint1.sn)[0] - $start_sum) + abs(v(xint1.cmfb)[0] - $start_cmfb1)
if start_error > 1e-4
  echo "Error: the transient did not begin at the defined start"
  quit 1
end

meas tran ypa find v(y1p) at=$ta
meas tran yna find v(y1n) at=$ta
meas tran ypb find v(y1p) at=$tb
meas tran ynb find v(y1n) at=$tb
let drift_quiet_v = (ypb - ynb) - (ypa - yna)
print drift_quiet_v

* sampling instant: the fall of p1e in clock 9
meas tran vlogic find v(vddd) at=4u
let vhalf = vlogic / 2
meas tran tsample when v(p1e)=$&vhalf fall=10
let tedge = tsample - 9 * 488.28125n - 0.5n
set tedge = "$&tedge"

* 100 mV differential input
alterparam vlive = 0.1
reset
tran 5n $tstop
rusage all > rusage_input.txt
meas tran ypc find v(y1p) at=$ta
meas tran ync find v(y1n) at=$ta
meas tran ypd find v(y1p) at=$tb
meas tran ynd find v(y1n) at=$tb
let drift_input_v = (ypd - ynd) - (ypc - ync)
print drift_input_v

* shorted input with 100 mV pp on vsub, rising at each sampling instant
alterparam vlive = 0
alterparam asub = 0.1
alterparam tsub = $tedge
reset
tran 5n $tstop
rusage all > rusage_substrate.txt
meas tran ype find v(y1p) at=$ta
meas tran yne find v(y1n) at=$ta
meas tran ypf find v(y1p) at=$tb
meas tran ynf find v(y1n) at=$tb
let drift_substrate_v = (ypf - ynf) - (ype - yne)
print drift_substrate_v
shell sh $ROOT/benches/cpu.sh
.endc
.end
