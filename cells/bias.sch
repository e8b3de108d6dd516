v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias beta multiplier, start-up and dividers} -300 -1000 0 0 0.4 0.4 {}
T {NMOS bodies on vssa, in an isolated p-well over a deep n-well:
on the substrate, a kick moved ib1 through their body effect} -300 -940 0 0 0.25 0.25 {}
C {devices/ipin.sym} 2280 -760 0 0 {name=p1 lab=refp}
C {devices/ipin.sym} 2280 -400 0 0 {name=p2 lab=refn}
C {devices/opin.sym} 2870 -580 0 0 {name=p3 lab=cm}
C {devices/opin.sym} 3520 -480 0 0 {name=p4 lab=cmi}
C {devices/opin.sym} 4120 -480 0 0 {name=p5 lab=cmo}
C {devices/opin.sym} 1660 -600 0 0 {name=p6 lab=ib1}
C {devices/opin.sym} 2110 -600 0 0 {name=p7 lab=ib2}
C {devices/iopin.sym} -300 -800 2 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -300 -150 2 0 {name=p9 lab=vssa}
C {devices/iopin.sym} -300 -60 2 0 {name=p10 lab=vsub}
N -300 -800 3650 -800 {}
N -300 -150 4060 -150 {}
N 0 -700 -70 -700 {}
N 0 -400 -70 -400 {}
N 0 -730 0 -800 {}
N 0 -670 0 -430 {}
N 0 -370 0 -150 {}
N 60 -400 60 -460 {}
N 60 -460 0 -460 {}
N 200 -700 270 -700 {}
N 40 -700 160 -700 {}
N 140 -700 140 -640 {}
N 140 -640 200 -640 {}
N 200 -730 200 -800 {}
N 200 -400 270 -400 {}
N 440 -400 510 -400 {}
N 680 -400 750 -400 {}
N 920 -400 990 -400 {}
N 40 -400 160 -400 {}
N 200 -670 200 -460 {}
N 200 -460 920 -460 {}
N 200 -340 920 -340 {}
N 200 -430 200 -460 {}
N 200 -370 200 -340 {}
N 440 -430 440 -460 {}
N 440 -370 440 -340 {}
N 680 -430 680 -460 {}
N 680 -370 680 -340 {}
N 920 -430 920 -460 {}
N 920 -370 920 -340 {}
N 560 -280 560 -340 {}
N 560 -220 560 -150 {}
N 540 -250 500 -250 {}
N 70 -560 0 -560 {}
N 130 -560 200 -560 {}
N 100 -560 100 -625 {}
N 100 -520 100 -500 {}
N 100 -500 120 -500 {}
N 1200 -700 1270 -700 {}
N 1200 -560 1270 -560 {}
N 1200 -400 1270 -400 {}
N 1200 -730 1200 -800 {}
N 1200 -670 1200 -590 {}
N 1200 -530 1200 -430 {}
N 1200 -370 1200 -150 {}
N 1400 -700 1470 -700 {}
N 1400 -730 1400 -800 {}
N 1400 -670 1400 -600 {}
N 1600 -700 1670 -700 {}
N 1600 -730 1600 -800 {}
N 1600 -670 1600 -600 {}
N 1400 -600 1600 -600 {}
N 1600 -600 1660 -600 {}
N 1850 -700 1920 -700 {}
N 1850 -730 1850 -800 {}
N 1850 -670 1850 -600 {}
N 2050 -700 2120 -700 {}
N 2050 -730 2050 -800 {}
N 2050 -670 2050 -600 {}
N 1850 -600 2050 -600 {}
N 2050 -600 2110 -600 {}
N 2400 -670 2400 -650 {}
N 2400 -590 2400 -570 {}
N 2400 -510 2400 -490 {}
N 2380 -700 2350 -700 {}
N 2380 -620 2350 -620 {}
N 2380 -540 2350 -540 {}
N 2380 -460 2350 -460 {}
N 2350 -730 2350 -460 {}
N 2280 -760 2400 -760 {}
N 2400 -760 2400 -730 {}
N 2400 -430 2400 -400 {}
N 2400 -400 2280 -400 {}
N 2400 -580 2650 -580 {}
N 2650 -580 2810 -580 {}
N 2810 -580 2870 -580 {}
N 2650 -580 2650 -330 {}
N 2650 -270 2650 -150 {}
N 2810 -580 2810 -330 {}
N 2810 -270 2810 -150 {}
N 3050 -730 3050 -710 {}
N 3050 -650 3050 -630 {}
N 3050 -570 3050 -550 {}
N 3050 -490 3050 -470 {}
N 3050 -410 3050 -390 {}
N 3050 -330 3050 -310 {}
N 3050 -250 3050 -230 {}
N 3030 -760 3000 -760 {}
N 3030 -680 3000 -680 {}
N 3030 -600 3000 -600 {}
N 3030 -520 3000 -520 {}
N 3030 -440 3000 -440 {}
N 3030 -360 3000 -360 {}
N 3030 -280 3000 -280 {}
N 3030 -200 3000 -200 {}
N 3000 -790 3000 -200 {}
N 3050 -800 3050 -790 {}
N 3050 -170 3050 -150 {}
N 3050 -480 3300 -480 {}
N 3300 -480 3460 -480 {}
N 3460 -480 3520 -480 {}
N 3300 -480 3300 -330 {}
N 3300 -270 3300 -150 {}
N 3460 -480 3460 -330 {}
N 3460 -270 3460 -150 {}
N 3650 -730 3650 -710 {}
N 3650 -650 3650 -630 {}
N 3650 -570 3650 -550 {}
N 3650 -490 3650 -470 {}
N 3650 -410 3650 -390 {}
N 3650 -330 3650 -310 {}
N 3650 -250 3650 -230 {}
N 3630 -760 3600 -760 {}
N 3630 -680 3600 -680 {}
N 3630 -600 3600 -600 {}
N 3630 -520 3600 -520 {}
N 3630 -440 3600 -440 {}
N 3630 -360 3600 -360 {}
N 3630 -280 3600 -280 {}
N 3630 -200 3600 -200 {}
N 3600 -790 3600 -200 {}
N 3650 -800 3650 -790 {}
N 3650 -170 3650 -150 {}
N 3650 -480 3900 -480 {}
N 3900 -480 4060 -480 {}
N 4060 -480 4120 -480 {}
N 3900 -480 3900 -330 {}
N 3900 -270 3900 -150 {}
N 4060 -480 4060 -330 {}
N 4060 -270 4060 -150 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -700 0 1 {name=MP1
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
T {lvt, headroom
at 1.62 V} -10 -665 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -400 0 1 {name=MN1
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
T {W/L 12, near
weak inversion} -10 -365 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -70 -700 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -70 -400 0 0 {name=l2 lab=vssa}
C {devices/lab_wire.sym} 0 -520 0 1 {name=l3 lab=vn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -700 0 0 {name=MP2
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
T {lvt, headroom at 1.62 V} 210 -665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -700 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 180 -400 0 0 {name=MN2a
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
T {K = 4} 210 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -400 0 0 {name=MN2b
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
T {K = 4} 450 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=MN2c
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
T {K = 4} 690 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MN2d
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
T {K = 4} 930 -365 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l5 lab=vssa}
C {devices/lab_pin.sym} 510 -400 0 1 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l7 lab=vn}
C {devices/lab_pin.sym} 750 -400 0 1 {name=l8 lab=vssa}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l9 lab=vn}
C {devices/lab_pin.sym} 990 -400 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l11 lab=vn}
C {devices/lab_wire.sym} 300 -460 0 0 {name=l12 lab=vp}
C {devices/lab_wire.sym} 300 -340 0 0 {name=l13 lab=vr}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 -250 0 0 {name=R1
L=21.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {sets gm} 580 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l14 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 100 -540 1 1 {name=MS3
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
T {kick} 130 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -625 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l16 lab=start}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -700 0 0 {name=MS1a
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
T {weak pull-up, 0.3 uA} 1210 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -560 0 0 {name=MS1b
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
T {weak pull-up, 0.3 uA} 1210 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -400 0 0 {name=MS2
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
T {core copy,
outruns pull-up} 1210 -365 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 -700 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1270 -560 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 1270 -400 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 1160 -700 0 0 {name=l20 lab=vssa}
C {devices/lab_pin.sym} 1160 -560 0 0 {name=l21 lab=vssa}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l22 lab=vn}
C {devices/lab_wire.sym} 1200 -620 0 0 {name=l23 lab=start1}
C {devices/lab_wire.sym} 1200 -480 0 0 {name=l24 lab=start}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -700 0 0 {name=MO1a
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
T {2 units, 10 uA} 1410 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -700 0 0 {name=MO1b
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
T {2 units, 10 uA} 1610 -665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 -700 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1360 -700 0 0 {name=l26 lab=vp}
C {devices/lab_pin.sym} 1670 -700 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1560 -700 0 0 {name=l28 lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1830 -700 0 0 {name=MO2a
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
T {2 units, 10 uA} 1860 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2030 -700 0 0 {name=MO2b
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
T {2 units, 10 uA} 2060 -665 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1810 -700 0 0 {name=l30 lab=vp}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 2010 -700 0 0 {name=l32 lab=vp}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -700 0 0 {name=Rcm1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 2500 -704 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -620 0 0 {name=Rcm2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 2500 -624 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -540 0 0 {name=Rcm3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 2500 -544 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -460 0 0 {name=Rcm4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 2500 -464 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2400 -660 0 1 {name=l33 lab=cm1}
C {devices/lab_wire.sym} 2400 -500 0 1 {name=l34 lab=cm3}
C {devices/lab_pin.sym} 2350 -730 1 0 {name=l35 lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 -300 0 0 {name=Ccma model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF
decoupling} 2665 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2810 -300 0 0 {name=Ccmb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF
decoupling} 2825 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -760 0 0 {name=Rcmi1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -764 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -680 0 0 {name=Rcmi2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -684 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -600 0 0 {name=Rcmi3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -604 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -520 0 0 {name=Rcmi4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -524 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -440 0 0 {name=Rcmi5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -444 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -360 0 0 {name=Rcmi6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -364 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -280 0 0 {name=Rcmi7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -284 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -200 0 0 {name=Rcmi8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3150 -204 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3050 -720 0 1 {name=l36 lab=cmi1}
C {devices/lab_wire.sym} 3050 -640 0 1 {name=l37 lab=cmi2}
C {devices/lab_wire.sym} 3050 -560 0 1 {name=l38 lab=cmi3}
C {devices/lab_wire.sym} 3050 -400 0 1 {name=l39 lab=cmi5}
C {devices/lab_wire.sym} 3050 -320 0 1 {name=l40 lab=cmi6}
C {devices/lab_wire.sym} 3050 -240 0 1 {name=l41 lab=cmi7}
C {devices/lab_pin.sym} 3000 -790 1 0 {name=l42 lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -300 0 0 {name=Ccmia model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF
decoupling} 3315 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 -300 0 0 {name=Ccmib model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF
decoupling} 3475 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -760 0 0 {name=Rcmo1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -764 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -680 0 0 {name=Rcmo2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -684 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -600 0 0 {name=Rcmo3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -604 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -520 0 0 {name=Rcmo4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -524 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -440 0 0 {name=Rcmo5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -444 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -360 0 0 {name=Rcmo6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -364 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -280 0 0 {name=Rcmo7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -284 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 -200 0 0 {name=Rcmo8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit} 3750 -204 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3650 -720 0 1 {name=l43 lab=cmo1}
C {devices/lab_wire.sym} 3650 -640 0 1 {name=l44 lab=cmo2}
C {devices/lab_wire.sym} 3650 -560 0 1 {name=l45 lab=cmo3}
C {devices/lab_wire.sym} 3650 -400 0 1 {name=l46 lab=cmo5}
C {devices/lab_wire.sym} 3650 -320 0 1 {name=l47 lab=cmo6}
C {devices/lab_wire.sym} 3650 -240 0 1 {name=l48 lab=cmo7}
C {devices/lab_pin.sym} 3600 -790 1 0 {name=l49 lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -300 0 0 {name=Ccmoa model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF
decoupling} 3915 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4060 -300 0 0 {name=Ccmob model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF
decoupling} 4075 -360 0 0 0.2 0.2 {}
