Bias start-up from a supply ramp

.param ramp=5u hold=0

* supply ramp and board reference
Vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vrefp refp_board 0 1.35
Rrefp refp_board refp 10
Crefp refp 0 100n
Vrefn refn_board 0 0.45
Rrefn refn_board refn 10
Crefn refn 0 100n

Xbias refp refn cm cmi cmo ib1 ib2 vdda 0 0 bias

* OTA bias diodes
Vload1 ib1 load1 0
XMload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vload2 ib2 load2 0
XMload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* The ramp from all nodes at zero turns the mirror on through its gate. The
* restart run also holds the mirror gate at vdda for its first 2 us to force
* the zero-current state, and is timed from its start (restart_us).
Vhold hold 0 pwl(0 {hold} 2u {hold} 2.001u 0)
Shold xbias.vp vdda hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14

* Steer the operating point to the running state, so that a broken start-up
* circuit still has a healthy current to be timed against.
.nodeset v(xbias.vn)=0.6 v(xbias.vp)={vdd-0.6}

.control
set num_threads=1

* solve the healthy current
op
let healthy1 = i(vload1)
let healthy2 = i(vload2)
set healthy1 = "$&healthy1"
set healthy2 = "$&healthy2"
echo "healthy operating point: $healthy1 A and $healthy2 A"

* ramp from all nodes at zero
echo "ramp run"
tran 10n 60u uic
let stop = time[length(time) - 1]
let outside = (abs(i(vload1) / $healthy1 - 1) gt 0.1) | (abs(i(vload2) / $healthy2 - 1) gt 0.1)
let ramp_us = vecmax(time * outside) * 1e6
let ib_final_ua = i(vload1)[length(time) - 1] * 1e6
let supply = -i(vdda)[length(time) - 1] * v(vdda)[length(time) - 1]
let reference = -i(vrefp)[length(time) - 1] * 1.35 - i(vrefn)[length(time) - 1] * 0.45
let power_uw = (supply + reference) * 1e6
set ramp_us = "$&ramp_us"
set ib_final_ua = "$&ib_final_ua"
set power_uw = "$&power_uw"
set stop = "$&stop"

* write the ramp run's bias currents for the datasheet
let ib1_ua = i(vload1) * 1e6
let ib2_ua = i(vload2) * 1e6
set wr_singlescale
set wr_vecnames
wrdata startup_current.txt v(vdda) ib1_ua ib2_ua
unset wr_singlescale
unset wr_vecnames

* restart from the zero-current state
echo "restart run"
rusage all > rusage_ramp.txt
alterparam ramp=1n
alterparam hold=1
reset
tran 10n 60u uic
let outside = (abs(i(vload1) / $healthy1 - 1) gt 0.1) | (abs(i(vload2) / $healthy2 - 1) gt 0.1)
let restart_us = vecmax(time * outside) * 1e6
set restart_us = "$&restart_us"

* fail a healthy current outside 6 to 17 uA
* The OTA loop, hold-step and dc benches meet their rows with the bias forced
* to either end of this range, which lies 19% below the lowest and 12% above
* the highest current of the corners and crossings. OTA1's gain over its swing
* at 1.62 V and 125 C sets the upper end.
let start_us = $ramp_us
let restart_us = $restart_us
let ib_healthy_ua = $healthy1 * 1e6
let ib_second_ua = $healthy2 * 1e6
if ib_healthy_ua lt 6 | ib_healthy_ua gt 17 | ib_second_ua lt 6 | ib_second_ua gt 17
  echo "healthy current is outside the 6 to 17 uA that the OTAs were run over"
  let start_us = $stop * 1e6
end
let ib_final_ua = $ib_final_ua
let power_uw = $power_uw
print start_us restart_us ib_healthy_ua ib_final_ua power_uw
rusage all > rusage_restart.txt
shell sh $ROOT/benches/cpu.sh
.endc
.end
