model fit: OTA1 and OTA2 gain over the swing, loop bandwidth and noise

.include $ROOT/spice/loads.spice
.param ibias=10u

* Loads of the integration phase, per side: Ci in series with Cs and the
* summing-node wiring, and the next stage. They set each OTA's unity-gain
* frequency, from which the model takes its closed-loop noise bandwidth.
.param cload1=2.3p cload2=0.33p

* supplies
vdda vdda 0 {vdd}
vdnw vdnw 0 {vdd}
vddd vddd 0 {vdd}
vcmo cmo 0 {vdd/2}

* OTA1 open loop
* The inductors close the loop at DC with an offset that places the output near
* -vx, and the 1 F capacitors hold the inputs at the AC drive.
xota_1 ip_1 in_1 yp_1 yn_1 cmfb_1 vbcm_1 ib_1 vdda 0 0 vdnw ota1
iib_1 vdda ib_1 {ibias}
xcmfb_1 yp_1 yn_1 cmfb_1 vbcm_1 cmo 0 vddd vddd 0 vdda 0 0 vdnw cmfb1
ecf_1 cfx_1 0 vol='v(vbcm_1)+(v(yp_1)+v(yn_1))/2-v(cmo)'
lcf_1 cfx_1 cmfb_1 1e9
vxp_1 yn_1 xp_1 dc 0
lxp_1 xp_1 ip_1 1e9
vxn_1 xn_1 yp_1 dc 0
lxn_1 xn_1 in_1 1e9
cip_1 ip_1 acp_1 1
cin_1 in_1 acn_1 1
vacp_1 acp_1 0 dc 0 ac 0
vacn_1 acn_1 0 dc 0 ac 0
clp_1 yp_1 0 {cload1}
cln_1 yn_1 0 {cload1}

* OTA2 open loop
xota_2 ip_2 in_2 yp_2 yn_2 cmfb_2 vbcm_2 ib_2 vdda 0 0 ota2
iib_2 vdda ib_2 {ibias}
xcmfb_2 yp_2 yn_2 cmfb_2 vbcm_2 cmo 0 vddd vddd 0 vdda 0 0 cmfb2
ecf_2 cfx_2 0 vol='v(vbcm_2)+(v(yp_2)+v(yn_2))/2-v(cmo)'
lcf_2 cfx_2 cmfb_2 1e9
vxp_2 yn_2 xp_2 dc 0
lxp_2 xp_2 ip_2 1e9
vxn_2 xn_2 yp_2 dc 0
lxn_2 xn_2 in_2 1e9
cip_2 ip_2 acp_2 1
cin_2 in_2 acn_2 1
vacp_2 acp_2 0 dc 0 ac 0
vacn_2 acn_2 0 dc 0 ac 0
clp_2 yp_2 0 {cload2}
cln_2 yn_2 0 {cload2}

.nodeset v(yp_1)={vdd/2} v(yn_1)={vdd/2} v(yp_2)={vdd/2} v(yn_2)={vdd/2}

.control
set num_threads=1

* operating point
op
let fixture_error = abs(v(cfx_1)-v(cmfb_1))+abs(v(xp_1)-v(ip_1))+abs(v(cfx_2)-v(cmfb_2))+abs(v(xp_2)-v(ip_2))
if fixture_error gt 1e-3
  echo "operating point failed, fixture error $&fixture_error V"
  quit 1
end

* unity-gain frequency of each OTA in its load
alter @vacp_1[acmag]=0.5
alter @vacn_1[acmag]=0.5
alter @vacn_1[acphase]=180
alter @vacp_2[acmag]=0.5
alter @vacn_2[acmag]=0.5
alter @vacn_2[acphase]=180
ac dec 20 1k 2g
let gain_1 = db((v(yp_1)-v(yn_1))/(v(ip_1)-v(in_1)))
let gain_2 = db((v(yp_2)-v(yn_2))/(v(ip_2)-v(in_2)))
meas ac ugf1_hz when gain_1=0 fall=1
meas ac ugf2_hz when gain_2=0 fall=1
echo "ugf1_hz = $&ugf1_hz"
echo "ugf2_hz = $&ugf2_hz"

* input-referred noise, 94 Hz to 8 kHz, by device
* Each source drives the whole differential input alone, so the noise is
* referred to the differential input.
alter @vacn_1[acmag]=0
alter @vacn_2[acmag]=0
noise v(yp_1,yn_1) vacp_1 dec 10 94 8k 1
setplot noise1
wrdata noise1.txt all
setplot noise2
print all > noise1_total.txt
noise v(yp_2,yn_2) vacp_2 dec 10 94 8k 1
setplot noise3
wrdata noise2.txt all
setplot noise4
print all > noise2_total.txt

* gain against differential output, well past the swing
alter @vacn_1[acmag]=0.5
alter @vacn_2[acmag]=0.5
setplot const
let points = 81
let vod_1 = vector(points)
let gain_1 = vector(points)
let vod_2 = vector(points)
let gain_2 = vector(points)
let k = 0
while k lt points
  let vx = -1.6+0.04*k
  let half = vx/2
  alter vxp_1 dc = $&half
  alter vxn_1 dc = $&half
  alter vxp_2 dc = $&half
  alter vxn_2 dc = $&half
  op
  let vod_1[k] = v(yp_1)-v(yn_1)
  let vod_2[k] = v(yp_2)-v(yn_2)
  ac lin 1 10 10
  let gain_1[k] = abs((v(yp_1)-v(yn_1))/(v(ip_1)-v(in_1)))
  let gain_2[k] = abs((v(yp_2)-v(yn_2))/(v(ip_2)-v(in_2)))
  let k = k+1
end
set nobreak
print vod_1 gain_1 > gain1.txt
print vod_2 gain_2 > gain2.txt
echo "model_ota done"
.endc
.end
