ota1 hold-phase step in the p1 integrator network

* 5 mV a side in series with the OTA's inputs moves y1 by about 10 mV, small
* against the swing.
.param hold_step=5m chstate=0
.include $ROOT/benches/ota1_p1.spice

.nodeset v(sp_1)={vdd/2} v(sn_1)={vdd/2} v(yp_1)={vdd/2} v(yn_1)={vdd/2}

.control
set num_threads=1

* operating point of the fixture
op
let fixture_error = abs(v(sp_1)-v(yn_1))+abs(v(cfx_1)-v(cmfb_1))
if fixture_error gt 1e-3
  echo "operating point failed, fixture error $&fixture_error V"
  quit
end

* step and its overshoot
* Shrink the DC fixture's inductors to 10 H first. At 1e9 H their companion
* terms swamp the matrix in a transient, which gave lone jumps and time step
* failures, and 10 H still moves less than 0.1% of Ci1's charge in 150 ns.
alter @lfp_1[inductance]=10
alter @lfn_1[inductance]=10
alter @lcf_1[inductance]=10
tran 0.05n 150n
let y = v(yp_1) - v(yn_1)
meas tran ystart find y at=19n
meas tran yfinal avg y from=120n to=150n
let ystep = yfinal - ystart
let yrel = (y - ystart) / ystep
meas tran ypeak max yrel from=20n to=150n
meas tran yjump find yrel at=20.5n
let step_mv = 1000 * ystep
let overshoot_pct = 100 * (ypeak - 1) * (ypeak gt 1)
let feedthrough_pct = 100 * yjump
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "feedthrough_pct = $&feedthrough_pct"

* margin of the two-pole loop with that overshoot
if ypeak gt 1.001
  let damping = -ln(ypeak - 1) / sqrt(pi^2 + ln(ypeak - 1)^2)
  let pm_deg = 180 / pi * atan(2 * damping / sqrt(sqrt(1 + 4 * damping^4) - 2 * damping^2))
  echo "pm_deg = $&pm_deg"
else
  echo "the step shows no overshoot, so it gives no margin"
end
rusage all > rusage.txt
shell sh $ROOT/benches/cpu.sh
.endc
.end
