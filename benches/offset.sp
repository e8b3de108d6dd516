* offset: integrator1 drift with shorted inputs
.param vlive=0 tst=0 asub=0 tsub=0
.include $ROOT/benches/int1_fixture.spice

.control
set num_threads=1
save y1p y1n
tran 5n 29.8u

* y1 near the end of p1 in clocks 40 and 60
* The operating point leaves the OTA outputs near vdda, and the switched-
* capacitor common-mode feedback takes about 40 clocks at ss_hot to bring
* them to cmo, so the drift is taken after that. Clock k's p1 ends at
* 10 ns + (k + 0.5) * 488.28 ns, so 230 ns after its start leaves the OTA
* settled and the top plate not yet open.
meas tran ypa find v(y1p) at=19.77125u
meas tran yna find v(y1n) at=19.77125u
meas tran ypb find v(y1p) at=29.53688u
meas tran ynb find v(y1n) at=29.53688u

* drift over 20 clocks divided by a1 = 1/4
let offset_mv = ((ypb - ynb) - (ypa - yna)) / (20 * 0.25) * 1000
print offset_mv
.endc
.end
