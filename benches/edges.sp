* edges: clock generator edges for the forced time points
.include $ROOT/spice/loads.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/cactra.spice
.include $ROOT/spice/timepoints.spice

.param period=488.28125n delay=10n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdnw vdnw 0 {vdd}

* input through 1 kOhm per side, at the common mode
vsp sp 0 0.9
vsn sn 0 0.9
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

* modulator, normal mode, and the bitstream load
xdut vinp vinn refp refn clk 0 0 bitstream vdda 0 vddd 0 0 vdnw 0 cactra
xload bitstream 0 0 vddd vddd bout sky130_fd_sc_hd__buf_1

.option klu
.csparam supply={vdd}
.csparam clock_start={delay + period}
.csparam half_period={period/2}

.control
set num_threads=1

* Find this corner's clock edges in the second clock
save xdut.p1 xdut.p1e
tran 1n 1.2u
let rising = 0.1 * supply
let falling = 0.9 * supply
meas tran p1_on when v(xdut.p1)=$&rising rise=1 td=$&clock_start
meas tran p1e_off when v(xdut.p1e)=$&falling fall=1 td=$&clock_start
meas tran p1_off when v(xdut.p1)=$&rising fall=1 td=$&clock_start

* Print the windows of the forced time points as the dc bench places them
let decide_from = p1_on - clock_start - 0.5e-9
let settle_from = p1e_off - clock_start - half_period - 0.5e-9
let rise_step = (decide_from - 1e-9) / rise_points
let settle_step = (p1_off - p1e_off + 1e-9) / (settle_points - 1)
echo "decide_from = $&decide_from"
echo "rise_step = $&rise_step"
echo "settle_from = $&settle_from"
echo "settle_step = $&settle_step"
rusage all > rusage.txt
shell sh $ROOT/benches/cpu.sh
.endc
.end
