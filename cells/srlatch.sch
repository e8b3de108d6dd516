v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srlatch cross-coupled NAND latch} -300 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} -120 -500 0 0 {name=p1 lab=sb}
C {devices/ipin.sym} 600 -500 0 0 {name=p2 lab=rb}
C {devices/opin.sym} 460 150 0 0 {name=p3 lab=q}
C {devices/opin.sym} 1060 150 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -650 2 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -300 300 2 0 {name=p6 lab=vssd}
C {devices/iopin.sym} -300 370 2 0 {name=p7 lab=vsub}
N -300 -650 940 -650 {}
N -40 -270 700 -270 {}
N 0 -560 60 -560 {}
N 240 -560 300 -560 {}
N 0 -440 60 -440 {}
N 0 -340 60 -340 {}
N -40 -560 -40 -440 {}
N 0 -530 0 -500 {}
N 0 -500 0 -470 {}
N 240 -530 240 -500 {}
N 0 -500 240 -500 {}
N 0 -410 0 -370 {}
N 0 -590 0 -650 {}
N 240 -590 240 -650 {}
N 0 -310 0 -270 {}
N -120 -500 -40 -500 {}
N 700 -560 760 -560 {}
N 940 -560 1000 -560 {}
N 700 -440 760 -440 {}
N 700 -340 760 -340 {}
N 660 -560 660 -440 {}
N 700 -530 700 -500 {}
N 700 -500 700 -470 {}
N 940 -530 940 -500 {}
N 700 -500 940 -500 {}
N 700 -410 700 -370 {}
N 700 -590 700 -650 {}
N 940 -590 940 -650 {}
N 700 -310 700 -270 {}
N 600 -500 660 -500 {}
N 240 -500 300 -500 {}
N 300 -500 300 -340 {}
N 300 -340 660 -340 {}
N 940 -500 1000 -500 {}
N 1000 -500 1000 -200 {}
N 1000 -200 -100 -200 {}
N -100 -200 -100 -340 {}
N -100 -340 -40 -340 {}
N -300 0 960 0 {}
N -300 300 960 300 {}
N 100 90 160 90 {}
N 100 210 160 210 {}
N 60 90 60 210 {}
N 100 120 100 150 {}
N 100 150 100 180 {}
N 100 60 100 0 {}
N 100 240 100 300 {}
N 360 90 420 90 {}
N 360 210 420 210 {}
N 320 90 320 210 {}
N 360 120 360 150 {}
N 360 150 360 180 {}
N 360 60 360 0 {}
N 360 240 360 300 {}
N 0 150 60 150 {}
N 100 150 320 150 {}
N 360 150 460 150 {}
N 700 90 760 90 {}
N 700 210 760 210 {}
N 660 90 660 210 {}
N 700 120 700 150 {}
N 700 150 700 180 {}
N 700 60 700 0 {}
N 700 240 700 300 {}
N 960 90 1020 90 {}
N 960 210 1020 210 {}
N 920 90 920 210 {}
N 960 120 960 150 {}
N 960 150 960 180 {}
N 960 60 960 0 {}
N 960 240 960 300 {}
N 600 150 660 150 {}
N 700 150 920 150 {}
N 960 150 1060 150 {}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l1 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} -20 -560 0 0 {name=Msetpa
L=0.15
W=0.84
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
T {logic} 10 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -560 0 1 {name=l2 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -560 0 0 {name=Msetpb
L=0.15
W=0.84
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
T {logic} 250 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l3 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} -20 -440 0 0 {name=Msetna
L=0.15
W=0.84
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
T {logic, series} 10 -405 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l4 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} -20 -340 0 0 {name=Msetnb
L=0.15
W=0.84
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
T {logic, series} 10 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -340 0 1 {name=l5 lab=vsub}
C {devices/lab_wire.sym} 0 -390 0 0 {name=l6 lab=set_x}
C {devices/lab_pin.sym} 200 -560 0 0 {name=l7 lab=stateb}
C {sky130_fd_pr/pfet_01v8.sym} 680 -560 0 0 {name=Mresetpa
L=0.15
W=0.84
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
T {logic} 710 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -560 0 1 {name=l8 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 920 -560 0 0 {name=Mresetpb
L=0.15
W=0.84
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
T {logic} 950 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l9 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -440 0 0 {name=Mresetna
L=0.15
W=0.84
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
T {logic, series} 710 -405 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -440 0 1 {name=l10 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 680 -340 0 0 {name=Mresetnb
L=0.15
W=0.84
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
T {logic, series} 710 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -340 0 1 {name=l11 lab=vsub}
C {devices/lab_wire.sym} 700 -390 0 0 {name=l12 lab=reset_x}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l13 lab=state}
C {devices/lab_wire.sym} 300 -420 0 0 {name=l14 lab=state}
C {devices/lab_wire.sym} 1000 -420 0 0 {name=l15 lab=stateb}
C {devices/lab_pin.sym} -300 0 0 0 {name=l16 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 80 90 0 0 {name=Mbufq1p
L=0.15
W=0.84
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
T {logic} 110 125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 90 0 1 {name=l17 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 80 210 0 0 {name=Mbufq1n
L=0.15
W=0.42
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
T {logic} 110 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 210 0 1 {name=l18 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 340 90 0 0 {name=Mbufq2p
L=0.15
W=1.68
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
T {drives 30 fF} 370 125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 340 210 0 0 {name=Mbufq2n
L=0.15
W=0.84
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
T {drives 30 fF} 370 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 210 0 1 {name=l20 lab=vsub}
C {devices/lab_pin.sym} 0 150 0 0 {name=l21 lab=state}
C {devices/lab_wire.sym} 190 150 0 0 {name=l22 lab=q_n}
C {sky130_fd_pr/pfet_01v8.sym} 680 90 0 0 {name=Mbufqb1p
L=0.15
W=0.84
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
T {logic} 710 125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 90 0 1 {name=l23 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 680 210 0 0 {name=Mbufqb1n
L=0.15
W=0.42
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
T {logic} 710 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 210 0 1 {name=l24 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 940 90 0 0 {name=Mbufqb2p
L=0.15
W=1.68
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
T {drives 30 fF} 970 125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l25 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 940 210 0 0 {name=Mbufqb2n
L=0.15
W=0.84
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
T {drives 30 fF} 970 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l26 lab=vsub}
C {devices/lab_pin.sym} 600 150 0 0 {name=l27 lab=stateb}
C {devices/lab_wire.sym} 790 150 0 0 {name=l28 lab=qb_n}
