v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_latch dynamic latch, transparent while en is high} -100 -320 0 0 0.4 0.4 {}
T {The held state is charge on x, refreshed every clock, with no\nfeedback loop: static latches of gates flipped their state in\nngspice on the edges of the clocks, where x cannot} 380 230 0 0 0.2 0.2 {}
T {20 fF MIM on x keeps the kick of\nthe gate's edges under 60 mV} 180 300 0 0 0.2 0.2 {}
T {0.84/1.68 as the clock generator's gates} 380 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -100 -260 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -100 -230 0 0 {name=p3 lab=enb}
C {devices/opin.sym} 740 -50 0 0 {name=p4 lab=q}
C {devices/opin.sym} 500 -50 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -100 -200 2 0 {name=p6 lab=vddd}
C {devices/iopin.sym} -100 200 2 0 {name=p7 lab=vssd}
C {devices/iopin.sym} -100 240 2 0 {name=p8 lab=vsub}
N -100 -200 420 -200 {}
N 420 -200 660 -200 {}
N -100 200 300 200 {}
N 300 200 420 200 {}
N 420 200 660 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPI L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 0 120 0 {}
N 120 -120 120 0 {}
N 120 0 120 120 {}
N 220 -90 220 -120 {}
N 220 -120 120 -120 {}
N 120 120 220 120 {}
N 220 120 220 90 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 0 300 0 {lab=x}
N 300 0 360 0 {lab=x}
N 300 0 300 110 {lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 140 0 0 {name=Chold model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 300 170 300 200 {}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 60 0 0 {name=l2 lab=en}
N 220 -60 260 -60 {}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l3 lab=vddd}
N 220 60 260 60 {}
C {devices/lab_pin.sym} 260 60 0 1 {name=l4 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -130 420 -200 {}
N 420 130 420 200 {}
N 420 -70 420 0 {lab=qb}
N 420 0 420 70 {lab=qb}
N 380 -100 360 -100 {}
N 360 -100 360 0 {}
N 360 0 360 100 {}
N 360 100 380 100 {}
N 420 -100 460 -100 {}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l5 lab=vddd}
N 420 100 460 100 {}
C {devices/lab_pin.sym} 460 100 0 1 {name=l6 lab=vsub}
N 420 0 500 0 {lab=qb}
N 500 0 600 0 {lab=qb}
N 500 0 500 -50 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 -130 660 -200 {}
N 660 130 660 200 {}
N 660 -70 660 0 {lab=q}
N 660 0 660 70 {lab=q}
N 620 -100 600 -100 {}
N 600 -100 600 0 {}
N 600 0 600 100 {}
N 600 100 620 100 {}
N 660 -100 700 -100 {}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l7 lab=vddd}
N 660 100 700 100 {}
C {devices/lab_pin.sym} 700 100 0 1 {name=l8 lab=vsub}
N 660 0 740 0 {lab=q}
N 740 0 740 -50 {lab=q}
