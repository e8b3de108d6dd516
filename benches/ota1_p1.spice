* OTA1 p1 network with its supplies

.include $ROOT/spice/loads.spice
.param ibias=10u

* supplies and references
vdda vdda 0 {vdd}
vdnw vdnw 0 {vdd}
vddd vddd 0 {vdd}
vcmi cmi 0 {vdd/2}
vcmo cmo 0 {vdd/2}
vcm cm 0 0.9
vrefp refp_src 0 1.35
rrefp refp_src refp 10
crefp refp 0 100n
vrefn refn_src 0 0.45
rrefn refn_src refn 10
crefn refn 0 100n
vin vin_src 0 0.9
rinp vin_src vinp 1k
rinn vin_src vinn 1k

* chopper phases held in one state
* chstate = 1 closes the straight pair (ch), 0 the crossed pair (chb), which
* is the state while chopping is off.
vch ch 0 {vdd * chstate}
vchn ch_n 0 {vdd * (1 - chstate)}
vchb chb 0 {vdd * (1 - chstate)}
vchbn chb_n 0 {vdd * chstate}

* p1 network: Cs1 samples the input, Cs2 of integrator2 hangs on y1
* The loop is broken at OTA1's outputs, ahead of the output chopper, so that
* both choppers' resistance stays in the loop.
* The step sources in series with the OTA's inputs carry the hold-phase step
* of hold_step, and are 0 V in every other deck.
vsp_1 sp_1 spo_1 dc 0 pulse(0 {hold_step} 20n 0.2n 0.2n 1 2)
vsn_1 sno_1 sn_1 dc 0 pulse(0 {hold_step} 20n 0.2n 0.2n 1 2)
xchin_1 spo_1 sno_1 gp_1 gn_1 ch ch_n chb chb_n 0 vdnw chopper_in
xota_1 gp_1 gn_1 ap_1 an_1 cmfb_1 vbcm_1 ib_1 vdda 0 0 vdnw ota1
iib_1 vdda ib_1 {ibias}
vvp_1 qp_1 ap_1 dc 0 ac 0
vvn_1 qn_1 an_1 dc 0 ac 0
iip_1 0 ap_1 dc 0 ac 0
iin_1 0 an_1 dc 0 ac 0
xchout_1 qp_1 qn_1 yp_1 yn_1 ch ch_n chb chb_n 0 vdnw chopper_out
xcmfb_1 yp_1 yn_1 cmfb_1 vbcm_1 cmo vddd 0 0 vddd vdda 0 0 vdnw cmfb1
xcaps_1 tp_1 bp_1 tn_1 bn_1 sp_1 yn_1 sn_1 yp_1 0 caps1
xinp_1 bp_1 vinp vddd 0 0 vdnw tg_sample
xtsp_1 bp_1 cm 0 vddd 0 vdnw tg_sample
xrpp_1 bp_1 refp 0 vddd 0 vdnw tg_sample
xrnp_1 bp_1 refn 0 vddd 0 vdnw tg_sample
xinn_1 bn_1 vinn vddd 0 0 vdnw tg_sample
xtsn_1 bn_1 cm 0 vddd 0 vdnw tg_sample
xrpn_1 bn_1 refn 0 vddd 0 vdnw tg_sample
xrnn_1 bn_1 refp 0 vddd 0 vdnw tg_sample
xtcp_1 tp_1 cmi vddd 0 0 vdnw tg_top
xtsp2_1 tp_1 sn_1 0 vddd 0 vdnw tg_top
xtcn_1 tn_1 cmi vddd 0 0 vdnw tg_top
xtsn2_1 tn_1 sp_1 0 vddd 0 vdnw tg_top
xw_1 sp_1 sn_1 gp_1 gn_1 ap_1 an_1 yp_1 yn_1 0 0 int1_loads
xwc_1 tp_1 tn_1 bp_1 bn_1 0 0 int1_plates

* integrator2 sampling y1, its summing nodes held at cmi
xsmp_1 yp_1 b2p_1 vddd 0 0 vdda tg_sample
xsmn_1 yn_1 b2n_1 vddd 0 0 vdda tg_sample
xcmp_1 cm b2p_1 0 vddd 0 vdda tg_sample
xcmn_1 cm b2n_1 0 vddd 0 vdda tg_sample
xdcp_1 cm d2p_1 vddd 0 0 vdda tg_sample
xdcn_1 cm d2n_1 vddd 0 0 vdda tg_sample
xtop1p2_1 t2p_1 cmi vddd 0 0 vdda tg_top
xtop1n2_1 t2n_1 cmi vddd 0 0 vdda tg_top
xtop2p2_1 t2p_1 cmi 0 vddd 0 vdda tg_top
xtop2n2_1 t2n_1 cmi 0 vddd 0 vdda tg_top
xcaps2_1 t2p_1 b2p_1 t2n_1 b2n_1 t2p_1 d2p_1 t2n_1 d2n_1 cmi cmo cmi cmo 0 caps2
xwc2_1 t2p_1 t2n_1 b2p_1 b2n_1 d2p_1 d2n_1 0 int2_plates

* DC fixture of the p1 network
* The inductors close the loop at DC only, so the summing nodes settle at the
* output common mode and cmfb at vbcm + (output common mode - cmo), which is
* where the switched-capacitor feedback holds them in operation.
lfp_1 sp_1 yn_1 1e9
lfn_1 sn_1 yp_1 1e9
ecf_1 cfx_1 0 vol='v(vbcm_1)+(v(yp_1)+v(yn_1))/2-v(cmo)'
lcf_1 cfx_1 cmfb_1 1e9
