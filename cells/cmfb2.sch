v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb2 switched-capacitor common-mode feedback} 0 -1100 0 0 0.4 0.4 {}
C {devices/ipin.sym} -150 -800 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} 1950 -800 2 0 {name=p2 lab=outn}
C {devices/opin.sym} 960 -860 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} 820 -300 0 0 {name=p4 lab=vbcm}
C {devices/ipin.sym} -150 -200 0 0 {name=p5 lab=cmo}
C {devices/ipin.sym} -150 -100 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -150 -60 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -150 -20 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -150 20 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -150 60 2 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -150 100 2 0 {name=p11 lab=vssa}
C {devices/iopin.sym} -150 140 2 0 {name=p12 lab=vsub}
N -150 -800 0 -800 {}
N 0 -800 300 -800 {}
N 0 -680 0 -710 {}
N 0 -710 200 -710 {}
N 200 -710 200 -680 {}
N 0 -620 0 -590 {}
N 0 -590 200 -590 {}
N 200 -590 200 -620 {}
N 0 -480 0 -510 {}
N 0 -510 200 -510 {}
N 200 -510 200 -480 {}
N 0 -420 0 -390 {}
N 0 -390 200 -390 {}
N 200 -390 200 -420 {}
N 0 -800 0 -680 {}
N 0 -590 0 -480 {}
N 0 -420 0 -200 {}
N 0 -550 300 -550 {}
N 360 -550 500 -550 {}
N 500 -680 500 -710 {}
N 500 -710 700 -710 {}
N 700 -710 700 -680 {}
N 500 -620 500 -590 {}
N 500 -590 700 -590 {}
N 700 -590 700 -620 {}
N 500 -480 500 -510 {}
N 500 -510 700 -510 {}
N 700 -510 700 -480 {}
N 500 -420 500 -390 {}
N 500 -390 700 -390 {}
N 700 -390 700 -420 {}
N 360 -800 500 -800 {}
N 500 -800 500 -680 {}
N 500 -590 500 -480 {}
N 500 -420 500 -250 {}
N 1950 -800 1800 -800 {}
N 1800 -800 1500 -800 {}
N 1800 -680 1800 -710 {}
N 1800 -710 1600 -710 {}
N 1600 -710 1600 -680 {}
N 1800 -620 1800 -590 {}
N 1800 -590 1600 -590 {}
N 1600 -590 1600 -620 {}
N 1800 -480 1800 -510 {}
N 1800 -510 1600 -510 {}
N 1600 -510 1600 -480 {}
N 1800 -420 1800 -390 {}
N 1800 -390 1600 -390 {}
N 1600 -390 1600 -420 {}
N 1800 -800 1800 -680 {}
N 1800 -590 1800 -480 {}
N 1800 -420 1800 -200 {}
N 1800 -550 1500 -550 {}
N 1440 -550 1300 -550 {}
N 1300 -680 1300 -710 {}
N 1300 -710 1100 -710 {}
N 1100 -710 1100 -680 {}
N 1300 -620 1300 -590 {}
N 1300 -590 1100 -590 {}
N 1100 -590 1100 -620 {}
N 1300 -480 1300 -510 {}
N 1300 -510 1100 -510 {}
N 1100 -510 1100 -480 {}
N 1300 -420 1300 -390 {}
N 1300 -390 1100 -390 {}
N 1100 -390 1100 -420 {}
N 1440 -800 1300 -800 {}
N 1300 -800 1300 -680 {}
N 1300 -590 1300 -480 {}
N 1300 -420 1300 -250 {}
N 500 -800 1300 -800 {}
N 900 -800 900 -860 {}
N 900 -860 960 -860 {}
N 500 -250 1300 -250 {}
N 900 -250 900 -300 {}
N 900 -300 820 -300 {}
N -150 -200 1800 -200 {}
T {Refresh caps join the sense caps in p1 and recharge to cmo - vbcm in p2, so the heavier load falls in the hold phase.} 0 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -800 1 0 {name=CCP model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
T {sense, 125 fF unit} 110 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -650 0 0 {name=MS1PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small, injection
is common mode} 10 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -650 2 1 {name=MS1PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 210 -615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -650 0 1 {name=l1 lab=vsub}
C {devices/lab_pin.sym} 200 -650 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} -40 -650 0 0 {name=l3 lab=p1}
C {devices/lab_pin.sym} 160 -650 0 0 {name=l4 lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -450 2 1 {name=MS2PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum} 10 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -450 0 0 {name=MS2PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 210 -415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l5 lab=vsub}
C {devices/lab_pin.sym} 200 -450 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} -40 -450 0 0 {name=l7 lab=p2}
C {devices/lab_pin.sym} 160 -450 0 0 {name=l8 lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -550 1 0 {name=CSP model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
T {refresh, 125 fF unit} 110 -542 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 0 -550 0 0 {name=l9 lab=botp}
C {devices/lab_wire.sym} 500 -550 0 0 {name=l10 lab=topp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -650 0 0 {name=MS3PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum} 510 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -650 2 1 {name=MS3PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 710 -615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -650 0 1 {name=l11 lab=vsub}
C {devices/lab_pin.sym} 700 -650 0 1 {name=l12 lab=vdda}
C {devices/lab_pin.sym} 460 -650 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 660 -650 0 0 {name=l14 lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -450 2 1 {name=MS4PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum} 510 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -450 0 0 {name=MS4PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 710 -415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -450 0 1 {name=l15 lab=vsub}
C {devices/lab_pin.sym} 700 -450 0 1 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l17 lab=p2}
C {devices/lab_pin.sym} 660 -450 0 0 {name=l18 lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 -800 3 0 {name=CCN model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
T {sense, 125 fF unit} 1690 -830 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -650 0 1 {name=MS1NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small, injection
is common mode} 1790 -615 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -650 2 0 {name=MS1NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 1590 -615 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -650 0 0 {name=l19 lab=vsub}
C {devices/lab_pin.sym} 1600 -650 0 0 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 1840 -650 0 1 {name=l21 lab=p1}
C {devices/lab_pin.sym} 1640 -650 0 1 {name=l22 lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -450 2 0 {name=MS2NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum} 1790 -415 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -450 0 1 {name=MS2NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 1590 -415 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -450 0 0 {name=l23 lab=vsub}
C {devices/lab_pin.sym} 1600 -450 0 0 {name=l24 lab=vdda}
C {devices/lab_pin.sym} 1840 -450 0 1 {name=l25 lab=p2}
C {devices/lab_pin.sym} 1640 -450 0 1 {name=l26 lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 -550 3 0 {name=CSN model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
T {refresh, 125 fF unit} 1690 -542 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} 1800 -550 0 1 {name=l27 lab=botn}
C {devices/lab_wire.sym} 1300 -550 0 1 {name=l28 lab=topn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -650 0 1 {name=MS3NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum} 1290 -615 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -650 2 0 {name=MS3NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 1090 -615 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -650 0 0 {name=l29 lab=vsub}
C {devices/lab_pin.sym} 1100 -650 0 0 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 1340 -650 0 1 {name=l31 lab=p1}
C {devices/lab_pin.sym} 1140 -650 0 1 {name=l32 lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -450 2 0 {name=MS4NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum} 1290 -415 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -450 0 1 {name=MS4NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {minimum L} 1090 -415 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -450 0 0 {name=l33 lab=vsub}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 1340 -450 0 1 {name=l35 lab=p2}
C {devices/lab_pin.sym} 1140 -450 0 1 {name=l36 lab=p2b}
