v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg_sample transmission gate} -160 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -120 -100 2 0 {name=p1 lab=a}
C {devices/iopin.sym} -120 100 2 0 {name=p2 lab=b}
C {devices/ipin.sym} -100 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 400 0 2 0 {name=p4 lab=enb}
C {devices/iopin.sym} 80 0 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} 220 0 2 0 {name=p6 lab=vbp}
N -120 -100 20 -100 {}
N 20 -100 280 -100 {}
N 280 -100 280 -30 {}
N 20 -30 20 -100 {}
N -120 100 20 100 {}
N 20 100 280 100 {}
N 280 100 280 30 {}
N 20 30 20 100 {}
N -100 0 -20 0 {}
N 320 0 400 0 {}
N 20 0 80 0 {}
N 280 0 220 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input and ref paths, Ron near 700 Ohm,
one finger since 2 um fingers bin to
a negative Pclm at ff_cold} -150 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 1 {name=MP L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS twice NMOS width,
balances Ron at mid rail} 240 120 0 0 0.2 0.2 {}
