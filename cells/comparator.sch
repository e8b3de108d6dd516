v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator StrongARM latch} -1400 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} -340 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 340 -420 2 0 {name=p2 lab=inn}
C {devices/ipin.sym} -1360 -60 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -1360 -450 2 0 {name=p4 lab=outp}
C {devices/opin.sym} 1360 -450 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -1360 -800 2 0 {name=p6 lab=vddd}
C {devices/iopin.sym} -1360 -150 2 0 {name=p7 lab=vssd}
C {devices/iopin.sym} -1360 -20 2 0 {name=p8 lab=vsub}
N -1360 -800 1260 -800 {}
N -1360 -150 1260 -150 {}
N -200 -700 -270 -700 {}
N -200 -560 -270 -560 {}
N -200 -730 -200 -800 {}
N -200 -670 -200 -590 {}
N -160 -700 -160 -560 {}
N -200 -420 -130 -420 {}
N -200 -530 -200 -450 {}
N -340 -420 -240 -420 {}
N -200 -390 -200 -340 {}
N -460 -700 -390 -700 {}
N -460 -730 -460 -800 {}
N -720 -560 -650 -560 {}
N -720 -590 -720 -800 {}
N -460 -670 -460 -650 {}
N -460 -650 -200 -650 {}
N -720 -530 -720 -500 {}
N -720 -500 -200 -500 {}
N -1000 -510 -1060 -510 {}
N -1000 -390 -1060 -390 {}
N -960 -510 -960 -390 {}
N -1000 -480 -1000 -450 {}
N -1000 -450 -1000 -420 {}
N -1000 -540 -1000 -800 {}
N -1000 -360 -1000 -150 {}
N -1260 -510 -1320 -510 {}
N -1260 -390 -1320 -390 {}
N -1220 -510 -1220 -390 {}
N -1260 -480 -1260 -450 {}
N -1260 -450 -1260 -420 {}
N -1260 -540 -1260 -800 {}
N -1260 -360 -1260 -150 {}
N -900 -450 -960 -450 {}
N -1000 -450 -1220 -450 {}
N -1260 -450 -1360 -450 {}
N 200 -700 270 -700 {}
N 200 -560 270 -560 {}
N 200 -730 200 -800 {}
N 200 -670 200 -590 {}
N 160 -700 160 -560 {}
N 200 -420 130 -420 {}
N 200 -530 200 -450 {}
N 340 -420 240 -420 {}
N 200 -390 200 -340 {}
N 460 -700 390 -700 {}
N 460 -730 460 -800 {}
N 720 -560 650 -560 {}
N 720 -590 720 -800 {}
N 460 -670 460 -650 {}
N 460 -650 200 -650 {}
N 720 -530 720 -500 {}
N 720 -500 200 -500 {}
N 1000 -510 1060 -510 {}
N 1000 -390 1060 -390 {}
N 960 -510 960 -390 {}
N 1000 -480 1000 -450 {}
N 1000 -450 1000 -420 {}
N 1000 -540 1000 -800 {}
N 1000 -360 1000 -150 {}
N 1260 -510 1320 -510 {}
N 1260 -390 1320 -390 {}
N 1220 -510 1220 -390 {}
N 1260 -480 1260 -450 {}
N 1260 -450 1260 -420 {}
N 1260 -540 1260 -800 {}
N 1260 -360 1260 -150 {}
N 900 -450 960 -450 {}
N 1000 -450 1220 -450 {}
N 1260 -450 1360 -450 {}
N -200 -640 160 -640 {}
N 200 -620 -160 -620 {}
N -200 -340 200 -340 {}
N 0 -280 70 -280 {}
N 0 -340 0 -310 {}
N 0 -250 0 -150 {}
T {Both sides carry equal buffers to keep the SR latch state from loading one regenerating node more than
the other, which otherwise repeats the last decision at 1 mV.} -1400 -940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -700 0 1 {name=Mloadp
L=0.15
W=1.0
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
T {regeneration} -210 -665 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -560 0 1 {name=Mlatchp
L=0.15
W=1.0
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
T {regeneration} -210 -525 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -270 -700 0 0 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -270 -560 0 0 {name=l2 lab=vsub}
C {devices/lab_wire.sym} -200 -610 0 1 {name=l3 lab=latchp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -420 0 0 {name=Minp
L=0.3
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt, 0.81 V input at ss} -190 -385 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -130 -420 0 1 {name=l4 lab=vsub}
C {devices/lab_wire.sym} -200 -500 0 1 {name=l5 lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} -480 -700 0 0 {name=Mreset_latchp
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
T {precharge} -450 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -740 -560 0 0 {name=Mreset_xp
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
T {precharge} -710 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -390 -700 0 1 {name=l6 lab=vddd}
C {devices/lab_pin.sym} -500 -700 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} -650 -560 0 1 {name=l8 lab=vddd}
C {devices/lab_pin.sym} -760 -560 0 0 {name=l9 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -980 -510 0 1 {name=Mbufp1p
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
T {equal load} -1010 -475 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -1060 -510 0 0 {name=l10 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} -980 -390 0 1 {name=Mbufp1n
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
T {equal load} -1010 -355 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -1060 -390 0 0 {name=l11 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} -1240 -510 0 1 {name=Mbufp2p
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
T {logic} -1270 -475 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -1320 -510 0 0 {name=l12 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} -1240 -390 0 1 {name=Mbufp2n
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
T {logic} -1270 -355 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -1320 -390 0 0 {name=l13 lab=vsub}
C {devices/lab_pin.sym} -900 -450 0 1 {name=l14 lab=latchp}
C {devices/lab_wire.sym} -1130.0 -450 0 0 {name=l15 lab=outp_n}
C {sky130_fd_pr/pfet_01v8.sym} 180 -700 0 0 {name=Mloadn
L=0.15
W=1.0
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
T {regeneration} 210 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -560 0 0 {name=Mlatchn
L=0.15
W=1.0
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
T {regeneration} 210 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -700 0 1 {name=l16 lab=vddd}
C {devices/lab_pin.sym} 270 -560 0 1 {name=l17 lab=vsub}
C {devices/lab_wire.sym} 200 -610 0 0 {name=l18 lab=latchn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -420 0 1 {name=Minn
L=0.3
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt, 0.81 V input at ss} 190 -385 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 130 -420 0 0 {name=l19 lab=vsub}
C {devices/lab_wire.sym} 200 -500 0 0 {name=l20 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 480 -700 0 1 {name=Mreset_latchn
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
T {precharge} 450 -665 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -560 0 1 {name=Mreset_xn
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
T {precharge} 710 -525 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 390 -700 0 0 {name=l21 lab=vddd}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l22 lab=clk}
C {devices/lab_pin.sym} 650 -560 0 0 {name=l23 lab=vddd}
C {devices/lab_pin.sym} 760 -560 0 1 {name=l24 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 980 -510 0 0 {name=Mbufn1p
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
T {equal load} 1010 -475 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -510 0 1 {name=l25 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 980 -390 0 0 {name=Mbufn1n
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
T {equal load} 1010 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -390 0 1 {name=l26 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -510 0 0 {name=Mbufn2p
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
T {logic} 1270 -475 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -510 0 1 {name=l27 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -390 0 0 {name=Mbufn2n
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
T {logic} 1270 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l28 lab=vsub}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l29 lab=latchn}
C {devices/lab_wire.sym} 1130.0 -450 0 0 {name=l30 lab=outn_n}
C {sky130_fd_pr/nfet_01v8.sym} -20 -280 0 0 {name=Mtail
L=0.15
W=2.0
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
T {clocked tail} 10 -245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 70 -280 0 1 {name=l31 lab=vsub}
C {devices/lab_wire.sym} 0 -340 0 0 {name=l32 lab=tail}
C {devices/lab_pin.sym} -40 -280 0 0 {name=l33 lab=clk}
