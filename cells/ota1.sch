v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1 folded cascode} -300 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -860 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -820 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -780 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -740 0 0 {name=p5 lab=cmfb}
C {devices/opin.sym} -300 -700 0 0 {name=p6 lab=vbcm}
C {devices/ipin.sym} -300 -660 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -300 -620 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -300 -580 0 0 {name=p9 lab=vssa}
C {devices/iopin.sym} -300 -540 0 0 {name=p10 lab=vssq}
C {devices/iopin.sym} -300 -500 0 0 {name=p11 lab=vdnw}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=MP1 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l4 lab=vdnw}
T {diode, 5 uA at top density} 40 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MP2 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l7 lab=vbcm}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l8 lab=vdnw}
T {vbcm branch, 5 uA} 340 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MP3 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l11 lab=vbnc}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l12 lab=vdnw}
T {vbnc branch, 5 uA} 640 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MP4A L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l16 lab=vdnw}
T {triode, sets top Vsd} 940 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -700 0 0 {name=MTP L=2 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l19 lab=foldp}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l20 lab=vdnw}
T {64 uA, regular Vt for ro} 1240 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MTN L=2 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l23 lab=foldn}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l24 lab=vdnw}
T {64 uA, regular Vt for ro} 1540 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MP4B L=0.7 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l27 lab=vbpc}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l28 lab=vdnw}
T {cascode replica} 940 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MCP L=0.7 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l29 lab=foldp}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l32 lab=vdnw}
T {cascode, ro at low Vsd} 1240 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MCN L=0.7 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l33 lab=foldn}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l36 lab=vdnw}
T {cascode, ro at low Vsd} 1540 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -300 0 0 {name=MN4 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l40 lab=vssq}
T {5 uA} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MN2 L=4 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l41 lab=vbcm}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l42 lab=vbcm}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l44 lab=vssq}
T {sink replica, sets vbcm} 340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MN3B L=0.7 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l45 lab=vbnc}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l46 lab=vbnc}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l48 lab=vssq}
T {cascode replica} 640 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=MINP L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l49 lab=foldn}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l50 lab=inp}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l52 lab=vssq}
T {weak inversion, offset area} 1240 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=MINN L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l53 lab=foldp}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l56 lab=vssq}
T {weak inversion, offset area} 1540 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 0 {name=MNCP L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l58 lab=vbnc}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l59 lab=sinkp}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l60 lab=vssq}
T {cascode} 1840 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -300 0 0 {name=MNCN L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l62 lab=vbnc}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l63 lab=sinkn}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l64 lab=vssq}
T {cascode} 2140 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MB0 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l65 lab=ib}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l68 lab=vssq}
T {ib diode, 10 uA} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MN1 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l70 lab=ib}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l72 lab=vssq}
T {5 uA} 340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=MN3A L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l74 lab=vbnc}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l75 lab=vssa}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l76 lab=vssq}
T {triode, sets sink Vds} 640 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -100 0 0 {name=MT L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 -130 0 1 {name=l77 lab=tail}
C {devices/lab_pin.sym} 1430 -100 0 0 {name=l78 lab=ib}
C {devices/lab_pin.sym} 1470 -70 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 1470 -100 0 1 {name=l80 lab=vssq}
T {tail 64 uA, slew into Ci1} 1390 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=MSP L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l81 lab=sinkp}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l82 lab=cmfb}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l84 lab=vssq}
T {lvt sink for flicker, cmfb control} 1840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -100 0 0 {name=MSN L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l85 lab=sinkn}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l86 lab=cmfb}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l88 lab=vssq}
T {lvt sink for flicker, cmfb control} 2140 -190 0 0 0.2 0.2 {}
