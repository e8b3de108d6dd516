* offset: integrator1 drift with shorted inputs
.param vlive=0 tst=0 asub=0 tsub=0 first=40
.include $ROOT/benches/int1_fixture.spice

* The drift is taken over the 20 clocks from clock first. The operating point
* leaves the OTA outputs near vdda, because the switched-capacitor common-mode
* feedback has no DC path, and at ss_hot the common mode settles to cmo only
* after about 40 clocks. Clock 40 serves the offset at tt. The test-mode
* bench compares the drift of two runs at every corner, which needs the
* common mode settled to within a millivolt, so it starts at clock 100.
.csparam first_clock={first}

.control
set num_threads=1
save y1p y1n

* y1 near the end of p1 in clocks first and first + 20
* Clock k's p1 ends at 10 ns + (k + 0.5) * 488.28 ns, so 230 ns after its
* start leaves the OTA settled and the top plate not yet open.
let ta = 10n + first_clock * 488.28125n + 230n
let tb = ta + 20 * 488.28125n
let tstop = tb + 263n
tran 5n $&tstop
rusage all > rusage.txt
meas tran ypa find v(y1p) at=$&ta
meas tran yna find v(y1n) at=$&ta
meas tran ypb find v(y1p) at=$&tb
meas tran ynb find v(y1n) at=$&tb

* drift over 20 clocks divided by a1 = 1/4
let offset_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
print offset_mv
.endc
.end
