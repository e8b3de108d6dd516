Beta multiplier core with other poly resistors

* The bias cell itself, and three copies of its core whose source resistor is
* high_po (as drawn), p+ poly alone, or half of each in series. The p+ poly
* lengths give the current of the drawn core at tt.
Vdda vdda 0 {vdd}
Xbias refp refn cm cmi cmo ib1 ib2 vdda 0 0 bias
Vrefp refp 0 1.35
Vrefn refn 0 0.45
Vload1 ib1 load1 0
XMload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vload2 ib2 load2 0
XMload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.subckt core vdda vr vssa
XMP1 vn vp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 vn vn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 vp vp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMN2a vp vn vr vssa sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
XMN2b vp vn vr vssa sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
XMN2c vp vn vr vssa sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
XMN2d vp vn vr vssa sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
.ends core

* drawn high_po
Vh vdda h 0
Xh h rh 0 core
XRh 0 rh 0 sky130_fd_pr__res_high_po_0p69 L=21.5 mult=1 m=1

* p+ poly alone
Vp vdda p 0
Xp p rp 0 core
XRp 0 rp sky130_fd_pr__res_generic_po W=1 L={lp}

* half high_po, half p+ poly
Vm vdda m 0
Xm m rm 0 core
XRm1 0 rm1 0 sky130_fd_pr__res_high_po_0p69 L=10.75 mult=1 m=1
XRm2 rm1 rm sky130_fd_pr__res_generic_po W=1 L={lm}

.param lp=208.5 lm=99.4
.nodeset v(xbias.vn)=0.6 v(xbias.vp)={vdd-0.6}
.nodeset v(xh.vn)=0.6 v(xh.vp)={vdd-0.6} v(xp.vn)=0.6 v(xp.vp)={vdd-0.6} v(xm.vn)=0.6 v(xm.vp)={vdd-0.6}

.control
set num_threads=1
op
let bias_ua = i(vload1) * 1e6
let high_ua = i(vh) * 1e6
let pplus_ua = i(vp) * 1e6
let mixed_ua = i(vm) * 1e6
print bias_ua high_ua pplus_ua mixed_ua
.endc
.end
