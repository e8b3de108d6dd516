v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -240 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 40 -280 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 40 -320 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 40 -360 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=vddd}
C {devices/iopin.sym} 40 -440 0 0 {name=p7 lab=vssd}
C {devices/iopin.sym} 40 -480 0 0 {name=p8 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mtail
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=vsub}
T {clocked tail} 250 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -200 0 0 {name=Minp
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
C {devices/lab_pin.sym} 560 -230 0 1 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 560 -170 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l8 sig_type=std_logic lab=vsub}
T {lvt, 0.81 V input at ss} 590 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -200 0 0 {name=Minn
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
C {devices/lab_pin.sym} 900 -230 0 1 {name=l9 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l12 sig_type=std_logic lab=vsub}
T {lvt, 0.81 V input at ss} 930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -200 0 0 {name=Mlatchp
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
C {devices/lab_pin.sym} 1240 -230 0 1 {name=l13 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l14 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1240 -170 0 1 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l16 sig_type=std_logic lab=vsub}
T {regeneration} 1270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=Mlatchn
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
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l17 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l18 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l19 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l20 sig_type=std_logic lab=vsub}
T {regeneration} 1610 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=Mloadp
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
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l21 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l22 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l23 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l24 sig_type=std_logic lab=vddd}
T {regeneration} 1950 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=Mloadn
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
C {devices/lab_pin.sym} 220 -390 0 1 {name=l25 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l26 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l28 sig_type=std_logic lab=vddd}
T {regeneration} 250 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -420 0 0 {name=Mreset_latchp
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
C {devices/lab_pin.sym} 560 -390 0 1 {name=l29 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l31 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l32 sig_type=std_logic lab=vddd}
T {precharge} 590 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -420 0 0 {name=Mreset_latchn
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
C {devices/lab_pin.sym} 900 -390 0 1 {name=l33 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l35 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l36 sig_type=std_logic lab=vddd}
T {precharge} 930 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -420 0 0 {name=Mreset_xp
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
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l37 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1240 -420 0 1 {name=l40 sig_type=std_logic lab=vddd}
T {precharge} 1270 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -420 0 0 {name=Mreset_xn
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
C {devices/lab_pin.sym} 1580 -390 0 1 {name=l41 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1540 -420 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1580 -450 0 1 {name=l43 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l44 sig_type=std_logic lab=vddd}
T {precharge} 1610 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -420 0 0 {name=Mbufp1n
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
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l45 sig_type=std_logic lab=outp_n}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l46 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l47 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l48 sig_type=std_logic lab=vsub}
T {equal load} 1950 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=Mbufp1p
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
C {devices/lab_pin.sym} 220 -610 0 1 {name=l49 sig_type=std_logic lab=outp_n}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l50 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l51 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l52 sig_type=std_logic lab=vddd}
T {equal load} 250 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -640 0 0 {name=Mbufp2n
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
C {devices/lab_pin.sym} 560 -670 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l54 sig_type=std_logic lab=outp_n}
C {devices/lab_pin.sym} 560 -610 0 1 {name=l55 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 560 -640 0 1 {name=l56 sig_type=std_logic lab=vsub}
T {logic} 590 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -640 0 0 {name=Mbufp2p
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
C {devices/lab_pin.sym} 900 -610 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 860 -640 0 0 {name=l58 sig_type=std_logic lab=outp_n}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l59 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 900 -640 0 1 {name=l60 sig_type=std_logic lab=vddd}
T {logic} 930 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -640 0 0 {name=Mbufn1n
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
C {devices/lab_pin.sym} 1240 -670 0 1 {name=l61 sig_type=std_logic lab=outn_n}
C {devices/lab_pin.sym} 1200 -640 0 0 {name=l62 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1240 -610 0 1 {name=l63 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 1240 -640 0 1 {name=l64 sig_type=std_logic lab=vsub}
T {equal load} 1270 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -640 0 0 {name=Mbufn1p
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
C {devices/lab_pin.sym} 1580 -610 0 1 {name=l65 sig_type=std_logic lab=outn_n}
C {devices/lab_pin.sym} 1540 -640 0 0 {name=l66 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1580 -670 0 1 {name=l67 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1580 -640 0 1 {name=l68 sig_type=std_logic lab=vddd}
T {equal load} 1610 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -640 0 0 {name=Mbufn2n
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
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l69 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1880 -640 0 0 {name=l70 sig_type=std_logic lab=outn_n}
C {devices/lab_pin.sym} 1920 -610 0 1 {name=l71 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 1920 -640 0 1 {name=l72 sig_type=std_logic lab=vsub}
T {logic} 1950 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -860 0 0 {name=Mbufn2p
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
C {devices/lab_pin.sym} 220 -830 0 1 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l74 sig_type=std_logic lab=outn_n}
C {devices/lab_pin.sym} 220 -890 0 1 {name=l75 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 -860 0 1 {name=l76 sig_type=std_logic lab=vddd}
T {logic} 250 -820 0 0 0.2 0.2 {}
