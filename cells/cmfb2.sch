v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb2 switched-capacitor common-mode feedback} -300 -1000 0 0 0.4 0.4 {}
T {Refresh caps join the sense caps in p1 and recharge to cmo - vbcm in p2, so the heavier load falls in the hold phase.} -300 -940 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -860 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -300 -820 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -300 -780 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -300 -740 0 0 {name=p4 lab=vbcm}
C {devices/ipin.sym} -300 -700 0 0 {name=p5 lab=cmo}
C {devices/ipin.sym} -300 -660 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -300 -620 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -300 -580 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -300 -540 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -300 -500 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -300 -460 0 0 {name=p11 lab=vssa}
C {devices/iopin.sym} -300 -420 0 0 {name=p12 lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=CCP model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l2 lab=outp}
T {sense, 125 fF unit} 40 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=CCN model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l4 lab=outn}
T {sense, 125 fF unit} 240 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -600 0 0 {name=CSP model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l5 lab=topp}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l6 lab=botp}
T {refresh, 125 fF unit} 440 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -600 0 0 {name=CSN model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -630 0 0 {name=l7 lab=topn}
C {devices/lab_pin.sym} 700 -570 0 0 {name=l8 lab=botn}
T {refresh, 125 fF unit} 640 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -350 0 0 {name=MS1PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l11 lab=botp}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l12 lab=vsub}
T {small, injection is common mode} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -350 0 0 {name=MS1PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l13 lab=botp}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l16 lab=vdda}
T {minimum L} 240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -350 0 0 {name=MS2PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l17 lab=cmo}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l18 lab=p2}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l19 lab=botp}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l20 lab=vsub}
T {minimum} 440 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -350 0 0 {name=MS2PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l21 lab=botp}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l22 lab=p2b}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l23 lab=cmo}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l24 lab=vdda}
T {minimum L} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -350 0 0 {name=MS3PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l25 lab=cmfb}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l26 lab=p1}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l27 lab=topp}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l28 lab=vsub}
T {minimum} 840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -350 0 0 {name=MS3PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l29 lab=topp}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l30 lab=p1b}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l31 lab=cmfb}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l32 lab=vdda}
T {minimum L} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -350 0 0 {name=MS4PN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l33 lab=vbcm}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l34 lab=p2}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l35 lab=topp}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l36 lab=vsub}
T {minimum} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -350 0 0 {name=MS4PP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l37 lab=topp}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l38 lab=p2b}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l39 lab=vbcm}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l40 lab=vdda}
T {minimum L} 1440 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MS1NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l42 lab=p1}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l43 lab=botn}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l44 lab=vsub}
T {small, injection is common mode} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MS1NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l45 lab=botn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l46 lab=p1b}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l48 lab=vdda}
T {minimum L} 240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MS2NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l49 lab=cmo}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l51 lab=botn}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l52 lab=vsub}
T {minimum} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=MS2NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l53 lab=botn}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l54 lab=p2b}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l55 lab=cmo}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l56 lab=vdda}
T {minimum L} 640 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MS3NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l57 lab=cmfb}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l58 lab=p1}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l59 lab=topn}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l60 lab=vsub}
T {minimum} 840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=MS3NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l61 lab=topn}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l62 lab=p1b}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l63 lab=cmfb}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l64 lab=vdda}
T {minimum L} 1040 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=MS4NN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l65 lab=vbcm}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l67 lab=topn}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l68 lab=vsub}
T {minimum} 1240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MS4NP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l69 lab=topn}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l70 lab=p2b}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l71 lab=vbcm}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l72 lab=vdda}
T {minimum L} 1440 -190 0 0 0.2 0.2 {}
