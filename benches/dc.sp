* dc: modulator at +0.3 V, one sinc2 word
.include $ROOT/spice/loads.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/cactra.spice
.include $ROOT/spice/timepoints.spice

.param period=488.28125n delay=10n
.param vin=0.3

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdnw vdnw 0 {vdd}

* input through 1 kOhm per side
vsp sp 0 {0.9 + vin/2}
vsn sn 0 {0.9 - vin/2}
rsp sp vinp 1k
rsn sn vinn 1k

* reference through 10 Ohm with 100 nF at the pins
vrp rp 0 1.35
vrn rn 0 0.45
rrp rp refp 10
rrn rn refn 10
crp refp 0 100n
crn refn 0 100n

* clock through 50 Ohm with 1 ns edges
vck ck 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rck ck clk 50

* chop pin, set by the bench
vchop cstim 0 {chop * vdd}
rchop cstim chop 1k

* modulator, normal mode
xdut vinp vinn refp refn clk 0 chop bitstream vdda 0 vddd 0 0 vdnw 0 cactra

* bitstream load
xload bitstream 0 0 vddd vddd bout sky130_fd_sc_hd__buf_1

* Start the SR latch in a defined state. The operating point leaves it
* metastable, with state and stateb at 0.84 V, and the transient then resolves
* it by numerical noise, so the tolerance would choose the first bits.
.ic v(xdut.xlat.state)=0 v(xdut.xlat.stateb)={vdd}

* Keep the default tolerance and force time points through the clock
* generator's delay, the comparator's decision and the end of p1 instead. At
* the default alone, steps of about 2 ns through the delay move p1 by up to
* 1.5 ns, and a long step can carry the StrongARM across its regeneration to
* the wrong side, or flip the held decision before p1 falls, so that the DAC
* takes the other D. KLU saves about 8% of the CPU time.
.option klu
.csparam supply={vdd}
.csparam clock_start={delay + period}
.csparam half_period={period/2}

.control
set num_threads=1

* Find this corner's clock edges in the second clock of a short run
save xdut.p1 xdut.p1e
tran 1n 1.2u
let rising = 0.1 * supply
let falling = 0.9 * supply
meas tran p1_on when v(xdut.p1)=$&rising rise=1 td=$&clock_start
meas tran p1e_off when v(xdut.p1e)=$&falling fall=1 td=$&clock_start
meas tran p1_off when v(xdut.p1)=$&rising fall=1 td=$&clock_start

* Move the forced time points to those edges
let decide_from = p1_on - clock_start - 0.5e-9
let settle_from = p1e_off - clock_start - half_period - 0.5e-9
let rise_step = (decide_from - 1e-9) / rise_points
let settle_step = (p1_off - p1e_off + 1e-9) / (settle_points - 1)
alterparam decide_from = $&decide_from
alterparam rise_step = $&rise_step
alterparam settle_from = $&settle_from
alterparam settle_step = $&settle_step
reset

save clk bitstream vdda vdda#branch vddd#branch vdnw#branch

* Let the step grow to 20 ns outside the forced windows, because the settled
* integrators need no more points there, and a 5 ns cap costs about 14% more
* CPU time at ff_cold.
tran 5n 140.14672u 0 20n
rusage all > rusage.txt

* supply power over the decimated clocks
* Clock 32 starts at 15.635 us and clock 287 ends at 140.147 us.
meas tran ia avg i(vdda) from=15.635u to=140.14672u
meas tran id avg i(vddd) from=15.635u to=140.14672u
meas tran iw avg i(vdnw) from=15.635u to=140.14672u
meas tran vsupply avg v(vdda) from=15.635u to=140.14672u
let power_mw = -(ia + id + iw) * vsupply * 1000
print power_mw

* bitstream for decimation
wrdata bits.txt v(clk) v(bitstream)
shell sh $ROOT/benches/cpu.sh
.endc
.end
