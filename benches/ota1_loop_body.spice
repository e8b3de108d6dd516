* OTA1 loop gain in both phase networks

.param hold_step=0
.include $ROOT/benches/ota1_p1.spice

* supply of the p2 network
vpwr vdda vdda_2 0

* p2 network: Cs1 from the reference into the opposite summing node (D = 1)
xchin_2 sp_2 sn_2 gp_2 gn_2 ch ch_n chb chb_n 0 vdnw chopper_in
xota_2 gp_2 gn_2 ap_2 an_2 cmfb_2 vbcm_2 ib_2 vdda_2 0 0 vdnw ota1
iib_2 vdda_2 ib_2 {ibias}
vvp_2 qp_2 ap_2 dc 0 ac 0
vvn_2 qn_2 an_2 dc 0 ac 0
iip_2 0 ap_2 dc 0 ac 0
iin_2 0 an_2 dc 0 ac 0
xchout_2 qp_2 qn_2 yp_2 yn_2 ch ch_n chb chb_n 0 vdnw chopper_out
xcmfb_2 yp_2 yn_2 cmfb_2 vbcm_2 cmo 0 vddd vddd 0 vdda_2 0 0 vdnw cmfb1
xcaps_2 tp_2 bp_2 tn_2 bn_2 sp_2 yn_2 sn_2 yp_2 0 caps1
xinp_2 bp_2 vinp 0 vddd 0 vdnw tg_sample
xtsp_2 bp_2 cm 0 vddd 0 vdnw tg_sample
xrpp_2 bp_2 refp vddd 0 0 vdnw tg_sample
xrnp_2 bp_2 refn 0 vddd 0 vdnw tg_sample
xinn_2 bn_2 vinn 0 vddd 0 vdnw tg_sample
xtsn_2 bn_2 cm 0 vddd 0 vdnw tg_sample
xrpn_2 bn_2 refn vddd 0 0 vdnw tg_sample
xrnn_2 bn_2 refp 0 vddd 0 vdnw tg_sample
xtcp_2 tp_2 cmi 0 vddd 0 vdnw tg_top
xtsp2_2 tp_2 sn_2 vddd 0 0 vdnw tg_top
xtcn_2 tn_2 cmi 0 vddd 0 vdnw tg_top
xtsn2_2 tn_2 sp_2 vddd 0 0 vdnw tg_top
xw_2 sp_2 sn_2 gp_2 gn_2 ap_2 an_2 yp_2 yn_2 0 0 int1_loads
xwc_2 tp_2 tn_2 bp_2 bn_2 0 0 int1_plates

* integrator2 in p2, Cs2 bottom plate at cm and y1 on the open switches
xsmp_2 yp_2 b2p_2 0 vddd 0 vdda tg_sample
xsmn_2 yn_2 b2n_2 0 vddd 0 vdda tg_sample
xcmp_2 cm b2p_2 vddd 0 0 vdda tg_sample
xcmn_2 cm b2n_2 vddd 0 0 vdda tg_sample
xdcp_2 refp d2p_2 vddd 0 0 vdda tg_sample
xdcn_2 refn d2n_2 vddd 0 0 vdda tg_sample
xtop1p2_2 t2p_2 cmi 0 vddd 0 vdda tg_top
xtop1n2_2 t2n_2 cmi 0 vddd 0 vdda tg_top
xtop2p2_2 t2p_2 cmi vddd 0 0 vdda tg_top
xtop2n2_2 t2n_2 cmi vddd 0 0 vdda tg_top
xcaps2_2 t2p_2 b2p_2 t2n_2 b2n_2 t2p_2 d2p_2 t2n_2 d2n_2 cmi cmo cmi cmo 0 caps2
xwc2_2 t2p_2 t2n_2 b2p_2 b2n_2 d2p_2 d2n_2 0 int2_plates

* DC fixture of the p2 network and the open-loop copy
lfp_2 sp_2 yn_2 1e9
lfn_2 sn_2 yp_2 1e9
ecf_2 cfx_2 0 vol='v(vbcm_2)+(v(yp_2)+v(yn_2))/2-v(cmo)'
lcf_2 cfx_2 cmfb_2 1e9

* open-loop copy for the gain sweep
* The inductors close the loop at DC with an offset that places the output near
* -vx, and the 1 F capacitors hold the inputs at the AC drive.
xota_3 ip_3 in_3 yp_3 yn_3 cmfb_3 vbcm_3 ib_3 vdda 0 0 vdnw ota1
iib_3 vdda ib_3 {ibias}
xcmfb_3 yp_3 yn_3 cmfb_3 vbcm_3 cmo 0 vddd vddd 0 vdda 0 0 vdnw cmfb1
ecf_3 cfx_3 0 vol='v(vbcm_3)+(v(yp_3)+v(yn_3))/2-v(cmo)'
lcf_3 cfx_3 cmfb_3 1e9
vxp_3 yn_3 xp_3 dc 0
lxp_3 xp_3 ip_3 1e9
vxn_3 xn_3 yp_3 dc 0
lxn_3 xn_3 in_3 1e9
cip_3 ip_3 acp_3 1
cin_3 in_3 acn_3 1
vacp_3 acp_3 0 dc 0 ac 0
vacn_3 acn_3 0 dc 0 ac 0

* start the solver near the common modes
.nodeset v(sp_1)={vdd/2} v(sn_1)={vdd/2} v(yp_1)={vdd/2} v(yn_1)={vdd/2}
.nodeset v(sp_2)={vdd/2} v(sn_2)={vdd/2} v(yp_2)={vdd/2} v(yn_2)={vdd/2}
.nodeset v(yp_3)={vdd/2} v(yn_3)={vdd/2}

.control
set num_threads=1

* operating point
op
let fixture_error = abs(v(sp_1)-v(yn_1))+abs(v(sp_2)-v(yn_2))+abs(v(cfx_1)-v(cmfb_1))+abs(v(cfx_2)-v(cmfb_2))+abs(v(cfx_3)-v(cmfb_3))+abs(v(xp_3)-v(ip_3))

* A fallback transient operating point leaves the inductors open, so stop here.
if fixture_error gt 1e-3
  echo "operating point failed, fixture error $&fixture_error V"
  quit
end

* supply power of OTA and cmfb
let power_uw = v(vdda)*i(vpwr)*1e6
echo "power_uw = $&power_uw"

* differential probe, voltage then current injection
alter @vvp_1[acmag]=0.5
alter @vvn_1[acmag]=0.5
alter @vvn_1[acphase]=180
alter @vvp_2[acmag]=0.5
alter @vvn_2[acmag]=0.5
alter @vvn_2[acphase]=180
ac dec 20 1k 5g
alter @vvp_1[acmag]=0
alter @vvn_1[acmag]=0
alter @vvp_2[acmag]=0
alter @vvn_2[acmag]=0
alter @iip_1[acmag]=0.5
alter @iin_1[acmag]=0.5
alter @iin_1[acphase]=180
alter @iip_2[acmag]=0.5
alter @iin_2[acmag]=0.5
alter @iin_2[acphase]=180
ac dec 20 1k 5g

* common-mode probe: the same breaks at both outputs, driven in phase (cmfb1 senses through its refresh caps in the p1 copy)
alter @iip_1[acmag]=0
alter @iin_1[acmag]=0
alter @iin_1[acphase]=0
alter @iip_2[acmag]=0
alter @iin_2[acmag]=0
alter @iin_2[acphase]=0
alter @vvp_1[acmag]=0.5
alter @vvn_1[acmag]=0.5
alter @vvn_1[acphase]=0
alter @vvp_2[acmag]=0.5
alter @vvn_2[acmag]=0.5
alter @vvn_2[acphase]=0
ac dec 20 1k 5g
alter @vvp_1[acmag]=0
alter @vvn_1[acmag]=0
alter @vvp_2[acmag]=0
alter @vvn_2[acmag]=0
alter @iip_1[acmag]=0.5
alter @iin_1[acmag]=0.5
alter @iip_2[acmag]=0.5
alter @iin_2[acmag]=0.5
ac dec 20 1k 5g

* combine both injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
foreach k 1 2
  let tv = -(ac1.v(ap_$k)-ac1.v(an_$k))/(ac1.v(qp_$k)-ac1.v(qn_$k))
  let inet = ac2.i(vvn_$k)-ac2.i(vvp_$k)
  let ti = (1-inet)/inet
  let td_$k = (tv*ti-1)/(tv+ti+2)
  let tv = -(ac3.v(ap_$k)+ac3.v(an_$k))/(ac3.v(qp_$k)+ac3.v(qn_$k))
  let inet = -ac4.i(vvn_$k)-ac4.i(vvp_$k)
  let ti = (1-inet)/inet
  let tc_$k = (tv*ti-1)/(tv+ti+2)
end

* crossover and margin of each loop
foreach loop td_1 td_2 tc_1 tc_2
  let mag_$loop = db($loop)
  let ph_$loop = 180/pi*cph($loop)
  meas ac ugf_$loop when mag_$loop=0 fall=1
  meas ac phx_$loop find ph_$loop at=ugf_$loop
  let pm_$loop = 180+phx_$loop
end

* write the differential loop gains for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt mag_td_1 ph_td_1 mag_td_2 ph_td_2
unset wr_singlescale
unset wr_vecnames

let pm_p1_deg = pm_td_1
let pm_p2_deg = pm_td_2
let pm_deg = pm_p1_deg
if pm_p2_deg < pm_deg
  let pm_deg = pm_p2_deg
end
let cm_pm_deg = pm_tc_1
if pm_tc_2 < cm_pm_deg
  let cm_pm_deg = pm_tc_2
end
let ugf_mhz = ugf_td_2/1e6
let ugf_p1_mhz = ugf_td_1/1e6
let cm_ugf_mhz = ugf_tc_1/1e6
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2_deg = $&pm_p2_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_p1_mhz = $&ugf_p1_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"

* open-loop gain against differential output, +-0.32 V per side
alter @vacp_3[acmag]=0.5
alter @vacn_3[acmag]=0.5
alter @vacn_3[acphase]=180
setplot const
let points = 35
let vod = vector(points)
let gain_db = vector(points)
let k = 0
while k lt points
  let vx = -0.68+0.04*k
  let half = vx/2
  alter vxp_3 dc = $&half
  alter vxn_3 dc = $&half
  op
  let vod[k] = v(yp_3)-v(yn_3)
  ac lin 1 10 10
  let gain_db[k] = db((v(yp_3)-v(yn_3))/(v(ip_3)-v(in_3)))
  let k = k+1
end
let inside = abs(vod) le 0.64
let gain_in = gain_db*inside+1000*(1-inside)
let gain_min_db = vecmin(gain_in)
let dc_gain_db = gain_db[17]
echo "dc_gain_db = $&dc_gain_db"
if vecmax(vod) gt 0.64 and vecmin(vod) lt -0.64
  echo "gain_min_db = $&gain_min_db"
else
  echo "gain sweep did not reach 0.32 V per side"
end
print vod gain_db > gain_curve.txt
rusage all > rusage.txt
shell sh $ROOT/benches/cpu.sh
.endc
