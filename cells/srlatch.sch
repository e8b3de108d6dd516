v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=sb}
C {devices/ipin.sym} 40 -240 0 0 {name=p2 lab=rb}
C {devices/opin.sym} 40 -280 0 0 {name=p3 lab=q}
C {devices/opin.sym} 40 -320 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=vddd}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=vssd}
C {devices/iopin.sym} 40 -440 0 0 {name=p7 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Msetna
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=set_x}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=vsub}
T {logic, series} 250 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 0 0 {name=Msetnb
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
C {devices/lab_pin.sym} 560 -230 0 1 {name=l5 sig_type=std_logic lab=set_x}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l6 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 560 -170 0 1 {name=l7 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l8 sig_type=std_logic lab=vsub}
T {logic, series} 590 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=Msetpa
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
C {devices/lab_pin.sym} 900 -170 0 1 {name=l9 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l12 sig_type=std_logic lab=vddd}
T {logic} 930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -200 0 0 {name=Msetpb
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
C {devices/lab_pin.sym} 1240 -170 0 1 {name=l13 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l14 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 1240 -230 0 1 {name=l15 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l16 sig_type=std_logic lab=vddd}
T {logic} 1270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=Mresetna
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
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l17 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l18 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l19 sig_type=std_logic lab=reset_x}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l20 sig_type=std_logic lab=vsub}
T {logic, series} 1610 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=Mresetnb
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
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l21 sig_type=std_logic lab=reset_x}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l22 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l23 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l24 sig_type=std_logic lab=vsub}
T {logic, series} 1950 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=Mresetpa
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
C {devices/lab_pin.sym} 220 -390 0 1 {name=l25 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l26 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l28 sig_type=std_logic lab=vddd}
T {logic} 250 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -420 0 0 {name=Mresetpb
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
C {devices/lab_pin.sym} 560 -390 0 1 {name=l29 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l30 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l31 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l32 sig_type=std_logic lab=vddd}
T {logic} 590 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -420 0 0 {name=Mbufq1n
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
C {devices/lab_pin.sym} 900 -450 0 1 {name=l33 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l34 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l35 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l36 sig_type=std_logic lab=vsub}
T {logic} 930 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -420 0 0 {name=Mbufq1p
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
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l37 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l38 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1240 -420 0 1 {name=l40 sig_type=std_logic lab=vddd}
T {logic} 1270 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -420 0 0 {name=Mbufq2n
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
C {devices/lab_pin.sym} 1580 -450 0 1 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1540 -420 0 0 {name=l42 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1580 -390 0 1 {name=l43 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l44 sig_type=std_logic lab=vsub}
T {drives 30 fF} 1610 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -420 0 0 {name=Mbufq2p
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
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l46 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l47 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l48 sig_type=std_logic lab=vddd}
T {drives 30 fF} 1950 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -640 0 0 {name=Mbufqb1n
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
C {devices/lab_pin.sym} 220 -670 0 1 {name=l49 sig_type=std_logic lab=qb_n}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l50 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l51 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l52 sig_type=std_logic lab=vsub}
T {logic} 250 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -640 0 0 {name=Mbufqb1p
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
C {devices/lab_pin.sym} 560 -610 0 1 {name=l53 sig_type=std_logic lab=qb_n}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l54 sig_type=std_logic lab=stateb}
C {devices/lab_pin.sym} 560 -670 0 1 {name=l55 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 560 -640 0 1 {name=l56 sig_type=std_logic lab=vddd}
T {logic} 590 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -640 0 0 {name=Mbufqb2n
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
C {devices/lab_pin.sym} 900 -670 0 1 {name=l57 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 860 -640 0 0 {name=l58 sig_type=std_logic lab=qb_n}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l59 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 900 -640 0 1 {name=l60 sig_type=std_logic lab=vsub}
T {drives 30 fF} 930 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -640 0 0 {name=Mbufqb2p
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
C {devices/lab_pin.sym} 1240 -610 0 1 {name=l61 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1200 -640 0 0 {name=l62 sig_type=std_logic lab=qb_n}
C {devices/lab_pin.sym} 1240 -670 0 1 {name=l63 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1240 -640 0 1 {name=l64 sig_type=std_logic lab=vddd}
T {drives 30 fF} 1270 -600 0 0 0.2 0.2 {}
