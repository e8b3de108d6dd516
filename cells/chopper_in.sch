v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper_in input chopper of OTA1} -100 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} 50 -300 2 0 {name=p1 lab=ip}
C {devices/iopin.sym} 2050 -300 0 0 {name=p2 lab=in}
C {devices/iopin.sym} 50 200 2 0 {name=p3 lab=op}
C {devices/iopin.sym} 2050 300 0 0 {name=p4 lab=on}
C {devices/ipin.sym} 100 -440 0 0 {name=p5 lab=ch}
C {devices/ipin.sym} 100 -400 0 0 {name=p6 lab=ch_n}
C {devices/ipin.sym} 400 -440 0 0 {name=p7 lab=chb}
C {devices/ipin.sym} 400 -400 0 0 {name=p8 lab=chb_n}
C {devices/iopin.sym} 1700 -440 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} 1700 -400 0 0 {name=p10 lab=vbp}
N 50 -300 150 -300 {}
N 150 -300 750 -300 {}
N 1350 -300 1950 -300 {}
N 1950 -300 2050 -300 {}
N 50 200 150 200 {}
N 150 200 1350 200 {}
N 750 300 1950 300 {}
N 1950 300 2050 300 {}
N 20 -100 150 -100 {}
N 150 -100 280 -100 {}
N 20 -30 20 -100 {}
N 280 -30 280 -100 {}
N 150 -100 150 -300 {}
N 20 100 150 100 {}
N 150 100 280 100 {}
N 20 30 20 100 {}
N 280 30 280 100 {}
N 150 100 150 200 {}
N -20 0 -60 0 {}
N 320 0 360 0 {}
N 20 0 80 0 {}
N 280 0 220 0 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=lMAg lab=ch}
C {devices/lab_pin.sym} 360 0 0 1 {name=lMAh lab=ch_n}
C {devices/lab_pin.sym} 80 0 0 1 {name=lMAn lab=vbn}
C {devices/lab_pin.sym} 220 0 0 0 {name=lMAp lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MAN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 1 {name=MAP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -100 750 -100 {}
N 750 -100 880 -100 {}
N 620 -30 620 -100 {}
N 880 -30 880 -100 {}
N 750 -100 750 -300 {}
N 620 100 750 100 {}
N 750 100 880 100 {}
N 620 30 620 100 {}
N 880 30 880 100 {}
N 750 100 750 300 {}
N 580 0 540 0 {}
N 920 0 960 0 {}
N 620 0 680 0 {}
N 880 0 820 0 {}
C {devices/lab_pin.sym} 540 0 0 0 {name=lMCg lab=chb}
C {devices/lab_pin.sym} 960 0 0 1 {name=lMCh lab=chb_n}
C {devices/lab_pin.sym} 680 0 0 1 {name=lMCn lab=vbn}
C {devices/lab_pin.sym} 820 0 0 0 {name=lMCp lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MCN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 1 {name=MCP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -100 1350 -100 {}
N 1350 -100 1480 -100 {}
N 1220 -30 1220 -100 {}
N 1480 -30 1480 -100 {}
N 1350 -100 1350 -300 {}
N 1220 100 1350 100 {}
N 1350 100 1480 100 {}
N 1220 30 1220 100 {}
N 1480 30 1480 100 {}
N 1350 100 1350 200 {}
N 1180 0 1140 0 {}
N 1520 0 1560 0 {}
N 1220 0 1280 0 {}
N 1480 0 1420 0 {}
C {devices/lab_pin.sym} 1140 0 0 0 {name=lMDg lab=chb}
C {devices/lab_pin.sym} 1560 0 0 1 {name=lMDh lab=chb_n}
C {devices/lab_pin.sym} 1280 0 0 1 {name=lMDn lab=vbn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=lMDp lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MDN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 1 {name=MDP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1820 -100 1950 -100 {}
N 1950 -100 2080 -100 {}
N 1820 -30 1820 -100 {}
N 2080 -30 2080 -100 {}
N 1950 -100 1950 -300 {}
N 1820 100 1950 100 {}
N 1950 100 2080 100 {}
N 1820 30 1820 100 {}
N 2080 30 2080 100 {}
N 1950 100 1950 300 {}
N 1780 0 1740 0 {}
N 2120 0 2160 0 {}
N 1820 0 1880 0 {}
N 2080 0 2020 0 {}
C {devices/lab_pin.sym} 1740 0 0 0 {name=lMBg lab=ch}
C {devices/lab_pin.sym} 2160 0 0 1 {name=lMBh lab=ch_n}
C {devices/lab_pin.sym} 1880 0 0 1 {name=lMBn lab=vbn}
C {devices/lab_pin.sym} 2020 0 0 0 {name=lMBp lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MBN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 1 {name=MBP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {NMOS 8/0.15: the loop keeps 68.6 degrees\nat ss_cold, where 2/0.15 at cmi\nleft 47 degrees} -100 380 0 0 0.2 0.2 {}
T {PMOS 4/0.35: its channel charge\nmatches the NMOS, since the residual\nof chopping follows the chopper} 1000 380 0 0 0.2 0.2 {}
