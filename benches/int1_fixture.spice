* integrator1 drift fixture

* Integrator1 with its bias, clocks and DAC select, loaded by integrator2,
* with the comparator's decision replaced by a D that alternates every
* clock. The deck sets vlive (differential input), tst (1 asserts short),
* asub and tsub (substrate square wave and its rising-edge delay).
.include $ROOT/spice/loads.spice
.include $ROOT/spice/substrate.spice
.include $ROOT/spice/integrator2.spice

.param period=488.28125n delay=10n

* Solve with KLU, which takes about a fifth off a run of the extracted core
* (43 s against 55 s for the 29 clocks of the offset deck at tt).
.option klu

* supplies and wells
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
rdnw vdda vdnw {r_dnw}
rpw vssq 0 {r_pw}
vsq sq 0 pulse(0 {asub} {tsub} 1n 1n {period/2 - 1n} {period})
rsub sq vsub {r_sub}

* input through 1 kOhm per side
vsp sp 0 {0.9 + vlive/2}
vsn sn 0 {0.9 - vlive/2}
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

* alternating D, changing 10 ns after p1 rises, and the short pin
vd dstim 0 pulse(0 {vdd} {delay + 10n} 1n 1n {period - 1n} {2 * period})
xbd dstim 0 0 vddd vddd d sky130_fd_sc_hd__buf_2
vt tstim 0 {tst * vdd}
xbt tstim 0 0 vddd vddd short sky130_fd_sc_hd__buf_2

* blocks
xbias refp refn cm cmi cmo ib1 ib2 vdda 0 vsub bias
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd 0 vsub clockgen
xsel d p1 p2 short inen inenb tsten tstenb rpen rpenb rnen rnenb vddd 0 vsub dacsel
xint1 vinp vinn refp refn cm cmi cmo y1p y1n
+ p1 p1b p2 p2b p1e p1eb p2e p2eb inen inenb tsten tstenb rpen rpenb rnen rnenb
+ ch ch_n chb chb_n ib1 vdda 0 vssq vdnw vsub integrator1
xint2 y1p y1n refp refn cm cmi cmo y2p y2n
+ p1 p1b p2 p2b p1e p1eb p2e p2eb rpen rpenb rnen rnenb
+ ib2 vdda 0 vsub integrator2
xwell vssq vdnw vsub int1_wells
xwclk p1 p1b p1e p1eb p2 p2b p2e p2eb d vsub clock_loads
xwch ch ch_n chb chb_n vsub chop_loads
