* dc: modulator at +0.3 V, one sinc2 word
.include $ROOT/spice/loads.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/cactra.spice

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

* modulator, normal mode
xdut vinp vinn refp refn clk 0 bitstream vdda 0 vddd 0 0 vdnw 0 cactra

* bitstream load
xload bitstream 0 0 vddd vddd bout sky130_fd_sc_hd__buf_1

* Tighten the tolerance to 1e-4. At the default, the StrongARM's
* regeneration falls between time points and takes the wrong side for
* inputs of up to 0.16 V. KLU saves about 8% of the CPU time.
.option reltol=1e-4 klu

.control
set num_threads=1
save clk bitstream vdda vdda#branch vddd#branch vdnw#branch
tran 5n 140.14672u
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
.endc
.end
