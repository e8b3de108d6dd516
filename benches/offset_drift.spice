* Offset drift of integrator1

.include $ROOT/benches/int1_fixture.spice
.include $ROOT/benches/int1_start.spice

.control
save y1p y1n xint1.sp xint1.sn xint1.cmfb

* y1 near the end of p1 in clocks settle and settle + 20
* Clock k's p1 ends at 10 ns + (k + 0.5) * 488.28 ns, so 230 ns after its
* start leaves the OTA settled and the top plate not yet open.
let ta = 10n + settle_clocks * 488.28125n + 230n
let tb = ta + 20 * 488.28125n
let tstop = tb + 263n
set ta = "$&ta"
set tb = "$&tb"
tran 5n $&tstop
rusage all > rusage_tran.txt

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

* drift over 20 clocks divided by a1 = 1/4
let offset_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
print offset_mv
shell sh $ROOT/benches/cpu.sh
.endc
