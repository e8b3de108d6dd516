v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=refp}
C {devices/ipin.sym} 40 -240 0 0 {name=p2 lab=refn}
C {devices/opin.sym} 40 -280 0 0 {name=p3 lab=cm}
C {devices/opin.sym} 40 -320 0 0 {name=p4 lab=cmi}
C {devices/opin.sym} 40 -360 0 0 {name=p5 lab=cmo}
C {devices/opin.sym} 40 -400 0 0 {name=p6 lab=ib1}
C {devices/opin.sym} 40 -440 0 0 {name=p7 lab=ib2}
C {devices/iopin.sym} 40 -480 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} 40 -520 0 0 {name=p9 lab=vssa}
C {devices/iopin.sym} 40 -560 0 0 {name=p10 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN1
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=vsub}
T {W/L 12, near weak inversion} 250 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 0 0 {name=MN2a
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -230 0 1 {name=l5 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l6 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 560 -170 0 1 {name=l7 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l8 sig_type=std_logic lab=vsub}
T {K = 4} 590 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MN2b
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l9 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l11 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l12 sig_type=std_logic lab=vsub}
T {K = 4} 930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -200 0 0 {name=MN2c
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -230 0 1 {name=l13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l14 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1240 -170 0 1 {name=l15 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l16 sig_type=std_logic lab=vsub}
T {K = 4} 1270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=MN2d
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l17 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l18 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l19 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l20 sig_type=std_logic lab=vsub}
T {K = 4} 1610 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -200 0 0 {name=R1
L=21.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l21 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l23 sig_type=std_logic lab=vsub}
T {sets gm} 1950 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=MP1
L=2
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l24 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l25 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l27 sig_type=std_logic lab=vdda}
T {lvt, headroom at 1.62 V} 250 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -420 0 0 {name=MP2
L=2
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -390 0 1 {name=l28 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l29 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l31 sig_type=std_logic lab=vdda}
T {lvt, headroom at 1.62 V} 590 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -420 0 0 {name=MO1a
L=2
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l32 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l33 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l35 sig_type=std_logic lab=vdda}
T {2 units, 10 uA} 930 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -420 0 0 {name=MO1b
L=2
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l36 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l37 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1240 -420 0 1 {name=l39 sig_type=std_logic lab=vdda}
T {2 units, 10 uA} 1270 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -420 0 0 {name=MO2a
L=2
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -390 0 1 {name=l40 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1540 -420 0 0 {name=l41 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1580 -450 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l43 sig_type=std_logic lab=vdda}
T {2 units, 10 uA} 1610 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -420 0 0 {name=MO2b
L=2
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l44 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l45 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l47 sig_type=std_logic lab=vdda}
T {2 units, 10 uA} 1950 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=MS1a
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l48 sig_type=std_logic lab=start1}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l49 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l51 sig_type=std_logic lab=vdda}
T {weak pull-up, 0.3 uA} 250 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -640 0 0 {name=MS1b
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -610 0 1 {name=l52 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l53 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 560 -670 0 1 {name=l54 sig_type=std_logic lab=start1}
C {devices/lab_pin.sym} 560 -640 0 1 {name=l55 sig_type=std_logic lab=vdda}
T {weak pull-up, 0.3 uA} 590 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -640 0 0 {name=MS2
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l56 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 860 -640 0 0 {name=l57 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 900 -640 0 1 {name=l59 sig_type=std_logic lab=vsub}
T {core copy, outruns pull-up} 930 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -640 0 0 {name=MS3
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -670 0 1 {name=l60 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1200 -640 0 0 {name=l61 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1240 -610 0 1 {name=l62 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1240 -640 0 1 {name=l63 sig_type=std_logic lab=vsub}
T {kick} 1270 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -640 0 0 {name=Rcm1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -670 0 1 {name=l64 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1560 -610 0 1 {name=l65 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 1540 -640 0 0 {name=l66 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1610 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -640 0 0 {name=Rcm2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -670 0 1 {name=l67 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 1900 -610 0 1 {name=l68 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1880 -640 0 0 {name=l69 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1950 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -860 0 0 {name=Rcm3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -890 0 1 {name=l70 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 200 -830 0 1 {name=l71 sig_type=std_logic lab=cm3}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l72 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 250 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -860 0 0 {name=Rcm4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -890 0 1 {name=l73 sig_type=std_logic lab=cm3}
C {devices/lab_pin.sym} 540 -830 0 1 {name=l74 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 520 -860 0 0 {name=l75 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 590 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -860 0 0 {name=Rcmi1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -890 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 880 -830 0 1 {name=l77 sig_type=std_logic lab=cmi1}
C {devices/lab_pin.sym} 860 -860 0 0 {name=l78 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 930 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -860 0 0 {name=Rcmi2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -890 0 1 {name=l79 sig_type=std_logic lab=cmi1}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l80 sig_type=std_logic lab=cmi2}
C {devices/lab_pin.sym} 1200 -860 0 0 {name=l81 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1270 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -860 0 0 {name=Rcmi3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -890 0 1 {name=l82 sig_type=std_logic lab=cmi2}
C {devices/lab_pin.sym} 1560 -830 0 1 {name=l83 sig_type=std_logic lab=cmi3}
C {devices/lab_pin.sym} 1540 -860 0 0 {name=l84 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1610 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -860 0 0 {name=Rcmi4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -890 0 1 {name=l85 sig_type=std_logic lab=cmi3}
C {devices/lab_pin.sym} 1900 -830 0 1 {name=l86 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 1880 -860 0 0 {name=l87 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1950 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1080 0 0 {name=Rcmi5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1110 0 1 {name=l88 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 200 -1050 0 1 {name=l89 sig_type=std_logic lab=cmi5}
C {devices/lab_pin.sym} 180 -1080 0 0 {name=l90 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 250 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -1080 0 0 {name=Rcmi6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -1110 0 1 {name=l91 sig_type=std_logic lab=cmi5}
C {devices/lab_pin.sym} 540 -1050 0 1 {name=l92 sig_type=std_logic lab=cmi6}
C {devices/lab_pin.sym} 520 -1080 0 0 {name=l93 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 590 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -1080 0 0 {name=Rcmi7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -1110 0 1 {name=l94 sig_type=std_logic lab=cmi6}
C {devices/lab_pin.sym} 880 -1050 0 1 {name=l95 sig_type=std_logic lab=cmi7}
C {devices/lab_pin.sym} 860 -1080 0 0 {name=l96 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 930 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -1080 0 0 {name=Rcmi8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -1110 0 1 {name=l97 sig_type=std_logic lab=cmi7}
C {devices/lab_pin.sym} 1220 -1050 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1200 -1080 0 0 {name=l99 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1270 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -1080 0 0 {name=Rcmo1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -1110 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1560 -1050 0 1 {name=l101 sig_type=std_logic lab=cmo1}
C {devices/lab_pin.sym} 1540 -1080 0 0 {name=l102 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1610 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -1080 0 0 {name=Rcmo2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -1110 0 1 {name=l103 sig_type=std_logic lab=cmo1}
C {devices/lab_pin.sym} 1900 -1050 0 1 {name=l104 sig_type=std_logic lab=cmo2}
C {devices/lab_pin.sym} 1880 -1080 0 0 {name=l105 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1950 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1300 0 0 {name=Rcmo3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1330 0 1 {name=l106 sig_type=std_logic lab=cmo2}
C {devices/lab_pin.sym} 200 -1270 0 1 {name=l107 sig_type=std_logic lab=cmo3}
C {devices/lab_pin.sym} 180 -1300 0 0 {name=l108 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 250 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -1300 0 0 {name=Rcmo4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -1330 0 1 {name=l109 sig_type=std_logic lab=cmo3}
C {devices/lab_pin.sym} 540 -1270 0 1 {name=l110 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 520 -1300 0 0 {name=l111 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 590 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -1300 0 0 {name=Rcmo5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -1330 0 1 {name=l112 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 880 -1270 0 1 {name=l113 sig_type=std_logic lab=cmo5}
C {devices/lab_pin.sym} 860 -1300 0 0 {name=l114 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 930 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -1300 0 0 {name=Rcmo6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -1330 0 1 {name=l115 sig_type=std_logic lab=cmo5}
C {devices/lab_pin.sym} 1220 -1270 0 1 {name=l116 sig_type=std_logic lab=cmo6}
C {devices/lab_pin.sym} 1200 -1300 0 0 {name=l117 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1270 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -1300 0 0 {name=Rcmo7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -1330 0 1 {name=l118 sig_type=std_logic lab=cmo6}
C {devices/lab_pin.sym} 1560 -1270 0 1 {name=l119 sig_type=std_logic lab=cmo7}
C {devices/lab_pin.sym} 1540 -1300 0 0 {name=l120 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1610 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -1300 0 0 {name=Rcmo8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -1330 0 1 {name=l121 sig_type=std_logic lab=cmo7}
C {devices/lab_pin.sym} 1900 -1270 0 1 {name=l122 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1880 -1300 0 0 {name=l123 sig_type=std_logic lab=vsub}
T {100 kOhm unit} 1950 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1520 0 0 {name=Ccma model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1550 0 1 {name=l124 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 200 -1490 0 1 {name=l125 sig_type=std_logic lab=vssa}
T {1 pF decoupling} 250 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -1520 0 0 {name=Ccmb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -1550 0 1 {name=l126 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 540 -1490 0 1 {name=l127 sig_type=std_logic lab=vssa}
T {1 pF decoupling} 590 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -1520 0 0 {name=Ccmia model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -1550 0 1 {name=l128 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 880 -1490 0 1 {name=l129 sig_type=std_logic lab=vssa}
T {1 pF decoupling} 930 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -1520 0 0 {name=Ccmib model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1550 0 1 {name=l130 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 1220 -1490 0 1 {name=l131 sig_type=std_logic lab=vssa}
T {1 pF decoupling} 1270 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -1520 0 0 {name=Ccmoa model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -1550 0 1 {name=l132 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1560 -1490 0 1 {name=l133 sig_type=std_logic lab=vssa}
T {1 pF decoupling} 1610 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1520 0 0 {name=Ccmob model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1550 0 1 {name=l134 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1900 -1490 0 1 {name=l135 sig_type=std_logic lab=vssa}
T {1 pF decoupling} 1950 -1480 0 0 0.2 0.2 {}
