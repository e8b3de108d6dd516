* drift: integrator1 drift with the test short, then with the outside short
.param vlive=0.7 tst=1 asub=0 tsub=0 vshort=0
.include $ROOT/benches/int1_fixture.spice
.include $ROOT/benches/int1_chop_held.spice
.include $ROOT/benches/int1_start.spice

* testmode.sh runs this deck with its own parameter line: vlive is the live
* input on the pins during the test short, and vshort the input on the pins
* once the short moves outside. Both drifts are taken at reltol 1e-4, because
* the default tolerance moves one drift by up to 0.05 mV.
.option reltol=1e-4
.csparam vshort_v={vshort}

.control
save y1p y1n xint1.sp xint1.sn xint1.cmfb

* Window times
* The test-short window takes clocks settle to settle + 20. The short moves
* outside in mid-p2 of that last clock, while every input and test switch is
* open, and the outside-short window takes the 20 clocks from two clocks
* later.
let period = 488.28125n
let ta = 10n + settle_clocks * period + 230n
let tb = ta + 20 * period
let tswitch = tb + 0.25 * period
let tc = tb + 2 * period
let td = tc + 20 * period
let tstop = td + 263n
set ta = "$&ta"
set tb = "$&tb"
set tc = "$&tc"
set td = "$&td"

* Run the test-short window
set tswitch = "$&tswitch"
stop when time > $tswitch
tran 5n $&tstop

* Stop unless the transient began at the defined start
let start_error = abs(v(y1p)[0] - $start_out) + abs(v(y1n)[0] - $start_out) + abs(v(xint1.sp)[0] - $start_sum) + abs(v(xint1.sn)[0] - $start_sum) + abs(v(xint1.cmfb)[0] - $start_cmfb1)
if start_error > 1e-4
  echo "Error: the transient did not begin at the defined start"
  quit 1
end

* Release the test short and short the pins outside
let vshortp = 0.9 + vshort_v / 2
let vshortn = 0.9 - vshort_v / 2
alter vt dc = 0
alter vsp dc = $&vshortp
alter vsn dc = $&vshortn
delete all
resume
rusage all > rusage.txt

* Read both windows
meas tran ypa find v(y1p) at=$ta
meas tran yna find v(y1n) at=$ta
meas tran ypb find v(y1p) at=$tb
meas tran ynb find v(y1n) at=$tb
meas tran ypc find v(y1p) at=$tc
meas tran ync find v(y1n) at=$tc
meas tran ypd find v(y1p) at=$td
meas tran ynd find v(y1n) at=$td

* drift over 20 clocks divided by a1 = 1/4
let test_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
let short_mv = ((ypd - ynd) - (ypc - ync)) / (20 * 0.25) * 1000
let test_y1_mv = (ypa - yna) * 1000
let short_y1_mv = (ypc - ync) * 1000
print test_mv
print short_mv
print test_y1_mv
print short_y1_mv
shell sh $ROOT/benches/cpu.sh
.endc
.end
