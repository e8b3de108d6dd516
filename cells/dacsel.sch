v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacsel phase gating of the input, test and reference switches} -250 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} 160 1280 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 160 0 0 0 {name=p2 lab=p1}
C {devices/ipin.sym} 160 1120 0 0 {name=p3 lab=p2}
C {devices/ipin.sym} -120 160 0 0 {name=p4 lab=short}
C {devices/opin.sym} 1000 0 0 0 {name=p5 lab=inen}
C {devices/opin.sym} 760 -110 0 0 {name=p6 lab=inenb}
C {devices/opin.sym} 1000 560 0 0 {name=p7 lab=tsten}
C {devices/opin.sym} 760 450 0 0 {name=p8 lab=tstenb}
C {devices/opin.sym} 1000 1120 0 0 {name=p9 lab=rpen}
C {devices/opin.sym} 760 1010 0 0 {name=p10 lab=rpenb}
C {devices/opin.sym} 1000 1680 0 0 {name=p11 lab=rnen}
C {devices/opin.sym} 760 1570 0 0 {name=p12 lab=rnenb}
C {devices/iopin.sym} -250 -150 2 0 {name=p13 lab=vddd}
C {devices/iopin.sym} -250 1980 2 0 {name=p14 lab=vssd}
C {devices/iopin.sym} -250 2050 2 0 {name=p15 lab=vsub}
N 300 -60 360 -60 {}
N 540 -60 600 -60 {}
N 300 60 360 60 {}
N 300 160 360 160 {}
N 260 -60 260 60 {}
N 300 -30 300 0 {}
N 300 0 300 30 {}
N 540 -30 540 0 {}
N 300 0 540 0 {}
N 300 90 300 130 {}
N 300 -90 300 -150 {}
N 540 -90 540 -150 {}
N 300 190 300 300 {}
N 160 0 260 0 {}
N 0 100 60 100 {}
N 0 220 60 220 {}
N -40 100 -40 220 {}
N 0 130 0 160 {}
N 0 160 0 190 {}
N 0 70 0 -150 {}
N 0 250 0 300 {}
N 0 160 260 160 {}
N -120 160 -40 160 {}
N -250 -150 900 -150 {}
N -250 300 900 300 {}
N 900 -60 960 -60 {}
N 900 60 960 60 {}
N 860 -60 860 60 {}
N 900 -30 900 0 {}
N 900 0 900 30 {}
N 900 -90 900 -150 {}
N 900 90 900 300 {}
N 540 0 700 0 {}
N 700 0 860 0 {}
N 700 0 700 -110 {}
N 700 -110 760 -110 {}
N 900 0 1000 0 {}
N 300 500 360 500 {}
N 540 500 600 500 {}
N 300 620 360 620 {}
N 300 720 360 720 {}
N 260 500 260 620 {}
N 300 530 300 560 {}
N 300 560 300 590 {}
N 540 530 540 560 {}
N 300 560 540 560 {}
N 300 650 300 690 {}
N 300 470 300 410 {}
N 540 470 540 410 {}
N 300 750 300 860 {}
N 160 560 260 560 {}
N 160 720 260 720 {}
N -250 410 900 410 {}
N -250 860 900 860 {}
N 900 500 960 500 {}
N 900 620 960 620 {}
N 860 500 860 620 {}
N 900 530 900 560 {}
N 900 560 900 590 {}
N 900 470 900 410 {}
N 900 650 900 860 {}
N 540 560 700 560 {}
N 700 560 860 560 {}
N 700 560 700 450 {}
N 700 450 760 450 {}
N 900 560 1000 560 {}
N 300 1060 360 1060 {}
N 540 1060 600 1060 {}
N 300 1180 360 1180 {}
N 300 1280 360 1280 {}
N 260 1060 260 1180 {}
N 300 1090 300 1120 {}
N 300 1120 300 1150 {}
N 540 1090 540 1120 {}
N 300 1120 540 1120 {}
N 300 1210 300 1250 {}
N 300 1030 300 970 {}
N 540 1030 540 970 {}
N 300 1310 300 1420 {}
N 160 1120 260 1120 {}
N 160 1280 260 1280 {}
N -250 970 900 970 {}
N -250 1420 900 1420 {}
N 900 1060 960 1060 {}
N 900 1180 960 1180 {}
N 860 1060 860 1180 {}
N 900 1090 900 1120 {}
N 900 1120 900 1150 {}
N 900 1030 900 970 {}
N 900 1210 900 1420 {}
N 540 1120 700 1120 {}
N 700 1120 860 1120 {}
N 700 1120 700 1010 {}
N 700 1010 760 1010 {}
N 900 1120 1000 1120 {}
N 300 1620 360 1620 {}
N 540 1620 600 1620 {}
N 300 1740 360 1740 {}
N 300 1840 360 1840 {}
N 260 1620 260 1740 {}
N 300 1650 300 1680 {}
N 300 1680 300 1710 {}
N 540 1650 540 1680 {}
N 300 1680 540 1680 {}
N 300 1770 300 1810 {}
N 300 1590 300 1530 {}
N 540 1590 540 1530 {}
N 300 1870 300 1980 {}
N 160 1680 260 1680 {}
N 0 1780 60 1780 {}
N 0 1900 60 1900 {}
N -40 1780 -40 1900 {}
N 0 1810 0 1840 {}
N 0 1840 0 1870 {}
N 0 1750 0 1530 {}
N 0 1930 0 1980 {}
N 0 1840 260 1840 {}
N -120 1840 -40 1840 {}
N -250 1530 900 1530 {}
N -250 1980 900 1980 {}
N 900 1620 960 1620 {}
N 900 1740 960 1740 {}
N 860 1620 860 1740 {}
N 900 1650 900 1680 {}
N 900 1680 900 1710 {}
N 900 1590 900 1530 {}
N 900 1770 900 1980 {}
N 540 1680 700 1680 {}
N 700 1680 860 1680 {}
N 700 1680 700 1570 {}
N 700 1570 760 1570 {}
N 900 1680 1000 1680 {}
T {The NAND gives the PMOS gate of each T-gate and the inverter its NMOS gate,
so the pair crosses one inverter delay apart.} -250 -360 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -250 300 0 0 {name=l1 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=Minpa
L=0.15
W=2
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
T {edge within 0.3 ns} 310 -25 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l2 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 0 {name=Minpb
L=0.15
W=2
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
T {edge within 0.3 ns} 550 -25 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l3 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=Minna
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 60 0 1 {name=l4 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=Minnb
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 195 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 160 0 1 {name=l5 lab=vsub}
C {devices/lab_wire.sym} 300 110 0 0 {name=l6 lab=in_x}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l7 lab=shortb}
C {sky130_fd_pr/pfet_01v8.sym} -20 100 0 0 {name=Msp
L=0.15
W=1.3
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
T {local inverse, light load} 10 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 100 0 1 {name=l8 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} -20 220 0 0 {name=Msn
L=0.15
W=0.65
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
T {local inverse, light load} 10 255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 220 0 1 {name=l9 lab=vsub}
C {devices/lab_wire.sym} 120 160 0 0 {name=l10 lab=shortb}
C {sky130_fd_pr/pfet_01v8.sym} 880 -60 0 0 {name=Minop
L=0.15
W=4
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
T {drives up to 8 T-gate gates} 910 -25 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -60 0 1 {name=l11 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=Minon
L=0.15
W=2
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
T {drives up to 8 T-gate gates} 910 95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 60 0 1 {name=l12 lab=vsub}
C {devices/lab_pin.sym} -250 410 0 0 {name=l13 lab=vddd}
C {devices/lab_pin.sym} -250 860 0 0 {name=l14 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 500 0 0 {name=Mtstpa
L=0.15
W=2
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
T {edge within 0.3 ns} 310 535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 500 0 1 {name=l15 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=Mtstpb
L=0.15
W=2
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
T {edge within 0.3 ns} 550 535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 500 0 1 {name=l16 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 620 0 0 {name=Mtstna
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 620 0 1 {name=l17 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 720 0 0 {name=Mtstnb
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 755 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 720 0 1 {name=l18 lab=vsub}
C {devices/lab_wire.sym} 300 670 0 0 {name=l19 lab=tst_x}
C {devices/lab_pin.sym} 500 500 0 0 {name=l20 lab=short}
C {devices/lab_pin.sym} 160 560 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 160 720 0 0 {name=l22 lab=short}
C {sky130_fd_pr/pfet_01v8.sym} 880 500 0 0 {name=Mtstop
L=0.15
W=4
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
T {drives up to 8 T-gate gates} 910 535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 500 0 1 {name=l23 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 880 620 0 0 {name=Mtston
L=0.15
W=2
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
T {drives up to 8 T-gate gates} 910 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 620 0 1 {name=l24 lab=vsub}
C {devices/lab_pin.sym} -250 970 0 0 {name=l25 lab=vddd}
C {devices/lab_pin.sym} -250 1420 0 0 {name=l26 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 1060 0 0 {name=Mrppa
L=0.15
W=2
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
T {edge within 0.3 ns} 310 1095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1060 0 1 {name=l27 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1060 0 0 {name=Mrppb
L=0.15
W=2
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
T {edge within 0.3 ns} 550 1095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1060 0 1 {name=l28 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1180 0 0 {name=Mrpna
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 1215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1180 0 1 {name=l29 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 1280 0 0 {name=Mrpnb
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 1315 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1280 0 1 {name=l30 lab=vsub}
C {devices/lab_wire.sym} 300 1230 0 0 {name=l31 lab=rp_x}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l32 lab=d}
C {sky130_fd_pr/pfet_01v8.sym} 880 1060 0 0 {name=Mrpop
L=0.15
W=4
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
T {drives up to 8 T-gate gates} 910 1095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1060 0 1 {name=l33 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1180 0 0 {name=Mrpon
L=0.15
W=2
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
T {drives up to 8 T-gate gates} 910 1215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1180 0 1 {name=l34 lab=vsub}
C {devices/lab_pin.sym} -250 1530 0 0 {name=l35 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 280 1620 0 0 {name=Mrnpa
L=0.15
W=2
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
T {edge within 0.3 ns} 310 1655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1620 0 1 {name=l36 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1620 0 0 {name=Mrnpb
L=0.15
W=2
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
T {edge within 0.3 ns} 550 1655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1620 0 1 {name=l37 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1740 0 0 {name=Mrnna
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1740 0 1 {name=l38 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 1840 0 0 {name=Mrnnb
L=0.15
W=2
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
T {edge within 0.3 ns, series} 310 1875 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1840 0 1 {name=l39 lab=vsub}
C {devices/lab_wire.sym} 300 1790 0 0 {name=l40 lab=rn_x}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l41 lab=db}
C {devices/lab_pin.sym} 160 1680 0 0 {name=l42 lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} -20 1780 0 0 {name=Mdp
L=0.15
W=1.3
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
T {local inverse, light load} 10 1815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 1780 0 1 {name=l43 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} -20 1900 0 0 {name=Mdn
L=0.15
W=0.65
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
T {local inverse, light load} 10 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 1900 0 1 {name=l44 lab=vsub}
C {devices/lab_wire.sym} 120 1840 0 0 {name=l45 lab=db}
C {devices/lab_pin.sym} -120 1840 0 0 {name=l46 lab=d}
C {sky130_fd_pr/pfet_01v8.sym} 880 1620 0 0 {name=Mrnop
L=0.15
W=4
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
T {drives up to 8 T-gate gates} 910 1655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1620 0 1 {name=l47 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1740 0 0 {name=Mrnon
L=0.15
W=2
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
T {drives up to 8 T-gate gates} 910 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1740 0 1 {name=l48 lab=vsub}
