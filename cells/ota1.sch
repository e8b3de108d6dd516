v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1 folded cascode} -200 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} 2000 -420 2 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1520 -420 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1180 -480 2 0 {name=p3 lab=outp}
C {devices/opin.sym} 2340 -480 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 1180 -240 0 0 {name=p5 lab=cmfb}
C {devices/opin.sym} 540 -480 0 0 {name=p6 lab=vbcm}
C {devices/ipin.sym} -100 -330 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -160 -800 2 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -160 -150 2 0 {name=p9 lab=vssa}
C {devices/iopin.sym} -160 -60 2 0 {name=p10 lab=vssq}
C {devices/iopin.sym} -160 -20 2 0 {name=p11 lab=vdnw}
N -160 -800 2220 -800 {}
N -160 -150 2220 -150 {}
N 0 -240 -70 -240 {}
N -100 -330 0 -330 {}
N 0 -330 0 -270 {}
N 240 -240 310 -240 {}
N 40 -240 200 -240 {}
N 60 -240 60 -300 {}
N 60 -300 0 -300 {}
N 240 -720 170 -720 {}
N 480 -720 550 -720 {}
N 280 -720 440 -720 {}
N 300 -720 300 -660 {}
N 300 -660 240 -660 {}
N 240 -690 240 -270 {}
N 480 -240 550 -240 {}
N 480 -690 480 -270 {}
N 440 -240 420 -240 {}
N 420 -240 420 -300 {}
N 420 -300 480 -300 {}
N 480 -480 540 -480 {}
N 720 -720 790 -720 {}
N 720 -400 790 -400 {}
N 720 -240 790 -240 {}
N 720 -690 720 -430 {}
N 720 -370 720 -270 {}
N 680 -400 660 -400 {}
N 660 -400 660 -460 {}
N 660 -460 720 -460 {}
N 660 -400 660 -240 {}
N 660 -240 680 -240 {}
N 960 -720 1030 -720 {}
N 960 -560 1030 -560 {}
N 960 -240 1030 -240 {}
N 960 -690 960 -590 {}
N 920 -560 900 -560 {}
N 900 -560 900 -500 {}
N 900 -500 960 -500 {}
N 900 -560 900 -720 {}
N 900 -720 920 -720 {}
N 960 -530 960 -270 {}
N 240 -750 240 -800 {}
N 480 -750 480 -800 {}
N 720 -750 720 -800 {}
N 960 -750 960 -800 {}
N 0 -210 0 -150 {}
N 240 -210 240 -150 {}
N 480 -210 480 -150 {}
N 720 -210 720 -150 {}
N 960 -210 960 -150 {}
N 1300 -720 1370 -720 {}
N 1300 -560 1370 -560 {}
N 1300 -400 1370 -400 {}
N 1300 -240 1370 -240 {}
N 1300 -750 1300 -800 {}
N 1300 -690 1300 -590 {}
N 1300 -530 1300 -430 {}
N 1300 -370 1300 -270 {}
N 1300 -210 1300 -150 {}
N 2220 -720 2150 -720 {}
N 2220 -560 2150 -560 {}
N 2220 -400 2150 -400 {}
N 2220 -240 2150 -240 {}
N 2220 -750 2220 -800 {}
N 2220 -690 2220 -590 {}
N 2220 -530 2220 -430 {}
N 2220 -370 2220 -270 {}
N 2220 -210 2220 -150 {}
N 1300 -480 1180 -480 {}
N 2220 -480 2340 -480 {}
N 1180 -240 1260 -240 {}
N 1620 -420 1900 -420 {}
N 1620 -450 1620 -640 {}
N 1620 -640 1300 -640 {}
N 1900 -450 1900 -640 {}
N 1900 -640 2220 -640 {}
N 1520 -420 1580 -420 {}
N 1940 -420 2000 -420 {}
N 1760 -270 1830 -270 {}
N 1620 -390 1620 -340 {}
N 1620 -340 1900 -340 {}
N 1900 -340 1900 -390 {}
N 1760 -340 1760 -300 {}
N 1760 -240 1760 -150 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -240 0 1 {name=MB0 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {ib diode, 10 uA} -10 -205 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -70 -240 0 0 {name=l1 lab=vssq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -240 0 0 {name=MN1 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {5 uA} 250 -205 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 310 -240 0 1 {name=l2 lab=vssq}
C {sky130_fd_pr/pfet_01v8.sym} 260 -720 0 1 {name=MP1 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode, 5 uA at top density} 230 -685 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 170 -720 0 0 {name=l3 lab=vdnw}
C {sky130_fd_pr/pfet_01v8.sym} 460 -720 0 0 {name=MP2 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vbcm branch, 5 uA} 490 -685 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 550 -720 0 1 {name=l4 lab=vdnw}
C {devices/lab_wire.sym} 240 -480 0 0 {name=l5 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -240 0 0 {name=MN2 L=4 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sink replica,
sets vbcm} 490 -205 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 550 -240 0 1 {name=l6 lab=vssq}
C {sky130_fd_pr/pfet_01v8.sym} 700 -720 0 0 {name=MP3 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vbnc branch, 5 uA} 730 -685 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 790 -720 0 1 {name=l7 lab=vdnw}
C {devices/lab_pin.sym} 680 -720 0 0 {name=l8 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=MN3B L=0.7 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode replica} 730 -365 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 790 -400 0 1 {name=l9 lab=vssq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -240 0 0 {name=MN3A L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {triode, sets sink Vds} 730 -205 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 790 -240 0 1 {name=l10 lab=vssq}
C {devices/lab_wire.sym} 720 -340 0 0 {name=l11 lab=nbias}
C {devices/lab_wire.sym} 720 -560 0 0 {name=l12 lab=vbnc}
C {sky130_fd_pr/pfet_01v8.sym} 940 -720 0 0 {name=MP4A L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {triode, sets top Vsd} 970 -685 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1030 -720 0 1 {name=l13 lab=vdnw}
C {sky130_fd_pr/pfet_01v8.sym} 940 -560 0 0 {name=MP4B L=0.7 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode replica} 970 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1030 -560 0 1 {name=l14 lab=vdnw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -240 0 0 {name=MN4 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {5 uA} 970 -205 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1030 -240 0 1 {name=l15 lab=vssq}
C {devices/lab_wire.sym} 960 -660 0 0 {name=l16 lab=pbias}
C {devices/lab_wire.sym} 960 -400 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l18 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -720 0 0 {name=MTP L=2 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {64 uA, regular Vt for ro} 1310 -685 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -720 0 1 {name=l19 lab=vdnw}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -560 0 0 {name=MCP L=0.7 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, ro at low Vsd} 1310 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -560 0 1 {name=l20 lab=vdnw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -400 0 0 {name=MNCP L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 1310 -365 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -400 0 1 {name=l21 lab=vssq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -240 0 0 {name=MSP L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt sink for flicker,
cmfb control} 1310 -205 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -240 0 1 {name=l22 lab=vssq}
C {devices/lab_pin.sym} 1260 -720 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l24 lab=vbpc}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l25 lab=vbnc}
C {devices/lab_wire.sym} 1300 -320 0 0 {name=l26 lab=sinkp}
C {devices/lab_wire.sym} 1300 -660 0 0 {name=l27 lab=foldp}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -720 0 1 {name=MTN L=2 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {64 uA, regular Vt for ro} 2210 -685 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 2150 -720 0 0 {name=l28 lab=vdnw}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -560 0 1 {name=MCN L=0.7 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, ro at low Vsd} 2210 -525 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 2150 -560 0 0 {name=l29 lab=vdnw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -400 0 1 {name=MNCN L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 2210 -365 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 2150 -400 0 0 {name=l30 lab=vssq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -240 0 1 {name=MSN L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt sink for flicker,
cmfb control} 2210 -205 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 2150 -240 0 0 {name=l31 lab=vssq}
C {devices/lab_pin.sym} 2260 -720 0 1 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 2260 -560 0 1 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 2260 -400 0 1 {name=l34 lab=vbnc}
C {devices/lab_wire.sym} 2220 -320 0 1 {name=l35 lab=sinkn}
C {devices/lab_wire.sym} 2220 -660 0 1 {name=l36 lab=foldn}
C {devices/lab_pin.sym} 2260 -240 0 1 {name=l37 lab=cmfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -420 0 0 {name=MINN L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion,
offset area} 1400 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -420 0 1 {name=MINP L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion,
offset area} 1930 -385 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1760 -420 0 0 {name=l38 lab=vssq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -270 0 0 {name=MT L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {tail 64 uA, slew into Ci1} 1770 -235 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1830 -270 0 1 {name=l39 lab=vssq}
C {devices/lab_wire.sym} 1760 -340 0 0 {name=l40 lab=tail}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l41 lab=ib}
