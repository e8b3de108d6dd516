v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen non-overlapping two-phase clock} -200 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 1260 1800 0 0 {name=p2 lab=p1}
C {devices/opin.sym} 1920 1800 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} 1260 1200 0 0 {name=p4 lab=p1e}
C {devices/opin.sym} 1920 1200 0 0 {name=p5 lab=p1eb}
C {devices/opin.sym} 1260 3600 0 0 {name=p6 lab=p2}
C {devices/opin.sym} 1920 3600 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} 1260 3000 0 0 {name=p8 lab=p2e}
C {devices/opin.sym} 1920 3000 0 0 {name=p9 lab=p2eb}
C {devices/iopin.sym} -200 -150 2 0 {name=p10 lab=vddd}
C {devices/iopin.sym} -200 150 2 0 {name=p11 lab=vssd}
C {devices/iopin.sym} -200 220 2 0 {name=p12 lab=vsub}
N -200 -150 460 -150 {}
N -200 150 460 150 {}
N 200 -60 260 -60 {}
N 200 60 260 60 {}
N 160 -60 160 60 {}
N 200 -30 200 0 {}
N 200 0 200 30 {}
N 200 -90 200 -150 {}
N 200 90 200 150 {}
N 100 0 160 0 {}
N 460 -60 520 -60 {}
N 460 60 520 60 {}
N 420 -60 420 60 {}
N 460 -30 460 0 {}
N 460 0 460 30 {}
N 460 -90 460 -150 {}
N 460 90 460 150 {}
N 200 0 420 0 {}
N 460 0 560 0 {}
N -200 350 1760 350 {}
N -200 830 1760 830 {}
N 300 440 360 440 {}
N 300 540 360 540 {}
N 300 660 360 660 {}
N 540 660 600 660 {}
N 260 540 260 660 {}
N 300 470 300 510 {}
N 300 570 300 600 {}
N 300 600 300 630 {}
N 540 630 540 600 {}
N 300 600 540 600 {}
N 300 410 300 350 {}
N 300 690 300 830 {}
N 540 690 540 830 {}
N 160 440 260 440 {}
N 160 600 260 600 {}
N 800 540 860 540 {}
N 800 660 860 660 {}
N 760 540 760 660 {}
N 800 570 800 600 {}
N 800 600 800 630 {}
N 800 510 800 350 {}
N 800 690 800 830 {}
N 540 600 760 600 {}
N 1060 540 1120 540 {}
N 1060 660 1120 660 {}
N 1020 540 1020 660 {}
N 1060 570 1060 600 {}
N 1060 600 1060 630 {}
N 1060 510 1060 350 {}
N 1060 690 1060 830 {}
N 800 600 1020 600 {}
N 1060 600 1160 600 {}
N 1190 620 1190 650 {}
N 1220 600 1300 600 {}
N 1300 600 1460 600 {}
N 1300 600 1300 630 {}
N 1300 690 1300 830 {}
N 1500 540 1560 540 {}
N 1500 660 1560 660 {}
N 1460 540 1460 660 {}
N 1500 570 1500 600 {}
N 1500 600 1500 630 {}
N 1500 510 1500 350 {}
N 1500 690 1500 830 {}
N 1760 540 1820 540 {}
N 1760 660 1820 660 {}
N 1720 540 1720 660 {}
N 1760 570 1760 600 {}
N 1760 600 1760 630 {}
N 1760 510 1760 350 {}
N 1760 690 1760 830 {}
N 1500 600 1720 600 {}
N 1760 600 1860 600 {}
N -200 1050 1840 1050 {}
N -200 1430 1840 1430 {}
N 300 1140 360 1140 {}
N 540 1140 600 1140 {}
N 300 1260 360 1260 {}
N 300 1360 360 1360 {}
N 260 1140 260 1260 {}
N 300 1170 300 1200 {}
N 300 1200 300 1230 {}
N 540 1170 540 1200 {}
N 300 1200 540 1200 {}
N 300 1290 300 1330 {}
N 300 1110 300 1050 {}
N 540 1110 540 1050 {}
N 300 1390 300 1430 {}
N 160 1200 260 1200 {}
N 160 1360 260 1360 {}
N 760 1110 760 1080 {}
N 760 1080 960 1080 {}
N 960 1080 960 1110 {}
N 760 1170 760 1200 {}
N 760 1200 960 1200 {}
N 960 1200 960 1170 {}
N 760 1140 810 1140 {}
N 960 1140 1010 1140 {}
N 540 1200 760 1200 {}
N 1180 1140 1240 1140 {}
N 1180 1260 1240 1260 {}
N 1140 1140 1140 1260 {}
N 1180 1170 1180 1200 {}
N 1180 1200 1180 1230 {}
N 1180 1110 1180 1050 {}
N 1180 1290 1180 1430 {}
N 960 1080 1080 1080 {}
N 1080 1080 1080 1200 {}
N 1080 1200 1140 1200 {}
N 1180 1200 1260 1200 {}
N 1580 1140 1640 1140 {}
N 1580 1260 1640 1260 {}
N 1540 1140 1540 1260 {}
N 1580 1170 1580 1200 {}
N 1580 1200 1580 1230 {}
N 1580 1110 1580 1050 {}
N 1580 1290 1580 1430 {}
N 1440 1200 1540 1200 {}
N 1840 1140 1900 1140 {}
N 1840 1260 1900 1260 {}
N 1800 1140 1800 1260 {}
N 1840 1170 1840 1200 {}
N 1840 1200 1840 1230 {}
N 1840 1110 1840 1050 {}
N 1840 1290 1840 1430 {}
N 1580 1200 1800 1200 {}
N 1840 1200 1920 1200 {}
N -200 1650 1840 1650 {}
N -200 2030 1840 2030 {}
N 300 1740 360 1740 {}
N 540 1740 600 1740 {}
N 300 1860 360 1860 {}
N 300 1960 360 1960 {}
N 260 1740 260 1860 {}
N 300 1770 300 1800 {}
N 300 1800 300 1830 {}
N 540 1770 540 1800 {}
N 300 1800 540 1800 {}
N 300 1890 300 1930 {}
N 300 1710 300 1650 {}
N 540 1710 540 1650 {}
N 300 1990 300 2030 {}
N 160 1800 260 1800 {}
N 160 1960 260 1960 {}
N 760 1710 760 1680 {}
N 760 1680 960 1680 {}
N 960 1680 960 1710 {}
N 760 1770 760 1800 {}
N 760 1800 960 1800 {}
N 960 1800 960 1770 {}
N 760 1740 810 1740 {}
N 960 1740 1010 1740 {}
N 540 1800 760 1800 {}
N 1180 1740 1240 1740 {}
N 1180 1860 1240 1860 {}
N 1140 1740 1140 1860 {}
N 1180 1770 1180 1800 {}
N 1180 1800 1180 1830 {}
N 1180 1710 1180 1650 {}
N 1180 1890 1180 2030 {}
N 960 1680 1080 1680 {}
N 1080 1680 1080 1800 {}
N 1080 1800 1140 1800 {}
N 1180 1800 1260 1800 {}
N 1580 1740 1640 1740 {}
N 1580 1860 1640 1860 {}
N 1540 1740 1540 1860 {}
N 1580 1770 1580 1800 {}
N 1580 1800 1580 1830 {}
N 1580 1710 1580 1650 {}
N 1580 1890 1580 2030 {}
N 1440 1800 1540 1800 {}
N 1840 1740 1900 1740 {}
N 1840 1860 1900 1860 {}
N 1800 1740 1800 1860 {}
N 1840 1770 1840 1800 {}
N 1840 1800 1840 1830 {}
N 1840 1710 1840 1650 {}
N 1840 1890 1840 2030 {}
N 1580 1800 1800 1800 {}
N 1840 1800 1920 1800 {}
N -200 2150 1760 2150 {}
N -200 2630 1760 2630 {}
N 300 2240 360 2240 {}
N 300 2340 360 2340 {}
N 300 2460 360 2460 {}
N 540 2460 600 2460 {}
N 260 2340 260 2460 {}
N 300 2270 300 2310 {}
N 300 2370 300 2400 {}
N 300 2400 300 2430 {}
N 540 2430 540 2400 {}
N 300 2400 540 2400 {}
N 300 2210 300 2150 {}
N 300 2490 300 2630 {}
N 540 2490 540 2630 {}
N 160 2240 260 2240 {}
N 160 2400 260 2400 {}
N 800 2340 860 2340 {}
N 800 2460 860 2460 {}
N 760 2340 760 2460 {}
N 800 2370 800 2400 {}
N 800 2400 800 2430 {}
N 800 2310 800 2150 {}
N 800 2490 800 2630 {}
N 540 2400 760 2400 {}
N 1060 2340 1120 2340 {}
N 1060 2460 1120 2460 {}
N 1020 2340 1020 2460 {}
N 1060 2370 1060 2400 {}
N 1060 2400 1060 2430 {}
N 1060 2310 1060 2150 {}
N 1060 2490 1060 2630 {}
N 800 2400 1020 2400 {}
N 1060 2400 1160 2400 {}
N 1190 2420 1190 2450 {}
N 1220 2400 1300 2400 {}
N 1300 2400 1460 2400 {}
N 1300 2400 1300 2430 {}
N 1300 2490 1300 2630 {}
N 1500 2340 1560 2340 {}
N 1500 2460 1560 2460 {}
N 1460 2340 1460 2460 {}
N 1500 2370 1500 2400 {}
N 1500 2400 1500 2430 {}
N 1500 2310 1500 2150 {}
N 1500 2490 1500 2630 {}
N 1760 2340 1820 2340 {}
N 1760 2460 1820 2460 {}
N 1720 2340 1720 2460 {}
N 1760 2370 1760 2400 {}
N 1760 2400 1760 2430 {}
N 1760 2310 1760 2150 {}
N 1760 2490 1760 2630 {}
N 1500 2400 1720 2400 {}
N 1760 2400 1860 2400 {}
N -200 2850 1840 2850 {}
N -200 3230 1840 3230 {}
N 300 2940 360 2940 {}
N 540 2940 600 2940 {}
N 300 3060 360 3060 {}
N 300 3160 360 3160 {}
N 260 2940 260 3060 {}
N 300 2970 300 3000 {}
N 300 3000 300 3030 {}
N 540 2970 540 3000 {}
N 300 3000 540 3000 {}
N 300 3090 300 3130 {}
N 300 2910 300 2850 {}
N 540 2910 540 2850 {}
N 300 3190 300 3230 {}
N 160 3000 260 3000 {}
N 160 3160 260 3160 {}
N 760 2910 760 2880 {}
N 760 2880 960 2880 {}
N 960 2880 960 2910 {}
N 760 2970 760 3000 {}
N 760 3000 960 3000 {}
N 960 3000 960 2970 {}
N 760 2940 810 2940 {}
N 960 2940 1010 2940 {}
N 540 3000 760 3000 {}
N 1180 2940 1240 2940 {}
N 1180 3060 1240 3060 {}
N 1140 2940 1140 3060 {}
N 1180 2970 1180 3000 {}
N 1180 3000 1180 3030 {}
N 1180 2910 1180 2850 {}
N 1180 3090 1180 3230 {}
N 960 2880 1080 2880 {}
N 1080 2880 1080 3000 {}
N 1080 3000 1140 3000 {}
N 1180 3000 1260 3000 {}
N 1580 2940 1640 2940 {}
N 1580 3060 1640 3060 {}
N 1540 2940 1540 3060 {}
N 1580 2970 1580 3000 {}
N 1580 3000 1580 3030 {}
N 1580 2910 1580 2850 {}
N 1580 3090 1580 3230 {}
N 1440 3000 1540 3000 {}
N 1840 2940 1900 2940 {}
N 1840 3060 1900 3060 {}
N 1800 2940 1800 3060 {}
N 1840 2970 1840 3000 {}
N 1840 3000 1840 3030 {}
N 1840 2910 1840 2850 {}
N 1840 3090 1840 3230 {}
N 1580 3000 1800 3000 {}
N 1840 3000 1920 3000 {}
N -200 3450 1840 3450 {}
N -200 3830 1840 3830 {}
N 300 3540 360 3540 {}
N 540 3540 600 3540 {}
N 300 3660 360 3660 {}
N 300 3760 360 3760 {}
N 260 3540 260 3660 {}
N 300 3570 300 3600 {}
N 300 3600 300 3630 {}
N 540 3570 540 3600 {}
N 300 3600 540 3600 {}
N 300 3690 300 3730 {}
N 300 3510 300 3450 {}
N 540 3510 540 3450 {}
N 300 3790 300 3830 {}
N 160 3600 260 3600 {}
N 160 3760 260 3760 {}
N 760 3510 760 3480 {}
N 760 3480 960 3480 {}
N 960 3480 960 3510 {}
N 760 3570 760 3600 {}
N 760 3600 960 3600 {}
N 960 3600 960 3570 {}
N 760 3540 810 3540 {}
N 960 3540 1010 3540 {}
N 540 3600 760 3600 {}
N 1180 3540 1240 3540 {}
N 1180 3660 1240 3660 {}
N 1140 3540 1140 3660 {}
N 1180 3570 1180 3600 {}
N 1180 3600 1180 3630 {}
N 1180 3510 1180 3450 {}
N 1180 3690 1180 3830 {}
N 960 3480 1080 3480 {}
N 1080 3480 1080 3600 {}
N 1080 3600 1140 3600 {}
N 1180 3600 1260 3600 {}
N 1580 3540 1640 3540 {}
N 1580 3660 1640 3660 {}
N 1540 3540 1540 3660 {}
N 1580 3570 1580 3600 {}
N 1580 3600 1580 3630 {}
N 1580 3510 1580 3450 {}
N 1580 3690 1580 3830 {}
N 1440 3600 1540 3600 {}
N 1840 3540 1900 3540 {}
N 1840 3660 1900 3660 {}
N 1800 3540 1800 3660 {}
N 1840 3570 1840 3600 {}
N 1840 3600 1840 3630 {}
N 1840 3510 1840 3450 {}
N 1840 3690 1840 3830 {}
N 1580 3600 1800 3600 {}
N 1840 3600 1920 3600 {}
T {The NOR of each phase is fed back from the output of the other phase. Within a phase, p1e falls with early,
and p1e and p1 both rise with late, after the RC delay, which tracks the corners.} -200 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=Min1p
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
T {input, slow clk edge} 210 -25 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l1 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=Min1n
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
T {input, slow clk edge} 210 95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 60 0 1 {name=l2 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=Min2p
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
T {logic} 470 -25 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l3 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=Min2n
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
T {logic} 470 95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 60 0 1 {name=l4 lab=vsub}
C {devices/lab_wire.sym} 330 0 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 560 0 0 1 {name=l6 lab=clkt}
C {devices/lab_pin.sym} -200 350 0 0 {name=l7 lab=vddd}
C {devices/lab_pin.sym} -200 830 0 0 {name=l8 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 440 0 0 {name=Mnor1pa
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
T {logic, series} 310 475 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 440 0 1 {name=l9 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 280 540 0 0 {name=Mnor1pb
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
T {logic, series} 310 575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 540 0 1 {name=l10 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 660 0 0 {name=Mnor1nb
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
T {logic} 310 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 660 0 1 {name=l11 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=Mnor1na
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
T {logic} 550 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 660 0 1 {name=l12 lab=vsub}
C {devices/lab_wire.sym} 300 490 0 0 {name=l13 lab=nor1_x}
C {devices/lab_pin.sym} 500 660 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 160 440 0 0 {name=l15 lab=clkb}
C {devices/lab_pin.sym} 160 600 0 0 {name=l16 lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 780 540 0 0 {name=Mearly1ap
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
T {logic} 810 575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 540 0 1 {name=l17 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=Mearly1an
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
T {logic} 810 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 660 0 1 {name=l18 lab=vsub}
C {devices/lab_wire.sym} 640 600 0 0 {name=l19 lab=start1}
C {sky130_fd_pr/pfet_01v8.sym} 1040 540 0 0 {name=Mearly1bp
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
T {drives RC and NAND} 1070 575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l20 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=Mearly1bn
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
T {drives RC and NAND} 1070 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l21 lab=vsub}
C {devices/lab_wire.sym} 930 600 0 0 {name=l22 lab=start1b}
C {sky130_fd_pr/res_high_po_0p35.sym} 1190 600 3 0 {name=Rdelay1
L=50.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {RC delay, tracks corners} 1120 710 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1110 600 0 0 {name=l23 lab=early1}
C {devices/lab_pin.sym} 1190 650 0 1 {name=l24 lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 660 0 0 {name=Cdelay1 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
T {RC delay} 1320 700 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1380 600 0 0 {name=l25 lab=delay1}
C {sky130_fd_pr/pfet_01v8.sym} 1480 540 0 0 {name=Mlate1ap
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
T {slow input edge} 1510 575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 540 0 1 {name=l26 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 660 0 0 {name=Mlate1an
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
T {slow input edge} 1510 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 660 0 1 {name=l27 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1740 540 0 0 {name=Mlate1bp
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
T {logic} 1770 575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 540 0 1 {name=l28 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 660 0 0 {name=Mlate1bn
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
T {logic} 1770 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l29 lab=vsub}
C {devices/lab_wire.sym} 1630 600 0 0 {name=l30 lab=delay1b}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l31 lab=late1}
C {devices/lab_pin.sym} -200 1050 0 0 {name=l32 lab=vddd}
C {devices/lab_pin.sym} -200 1430 0 0 {name=l33 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 1140 0 0 {name=Mgate_p1epa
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
T {logic} 310 1175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1140 0 1 {name=l34 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1140 0 0 {name=Mgate_p1epb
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
T {logic} 550 1175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1140 0 1 {name=l35 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1260 0 0 {name=Mgate_p1ena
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
T {logic, series} 310 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1260 0 1 {name=l36 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 1360 0 0 {name=Mgate_p1enb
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
T {logic, series} 310 1395 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1360 0 1 {name=l37 lab=vsub}
C {devices/lab_wire.sym} 300 1310 0 0 {name=l38 lab=gate_p1e_x}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l39 lab=late1}
C {devices/lab_pin.sym} 160 1200 0 0 {name=l40 lab=early1}
C {devices/lab_pin.sym} 160 1360 0 0 {name=l41 lab=late1}
C {sky130_fd_pr/nfet_01v8.sym} 740 1140 0 0 {name=Mpass_p1en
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
T {matches inverter delay} 770 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1140 2 1 {name=Mpass_p1ep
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
T {matches inverter delay} 970 1175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 810 1140 0 1 {name=l42 lab=vsub}
C {devices/lab_pin.sym} 1010 1140 0 1 {name=l43 lab=vddd}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l44 lab=vddd}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l45 lab=vssd}
C {devices/lab_wire.sym} 650 1200 0 0 {name=l46 lab=p1e_n}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1140 0 0 {name=Mdrive_p1ep
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1190 1175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 1140 0 1 {name=l47 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1260 0 0 {name=Mdrive_p1en
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1190 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 1260 0 1 {name=l48 lab=vsub}
C {devices/lab_wire.sym} 1080 1140 0 1 {name=l49 lab=p1e_c}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1140 0 0 {name=Msplit_p1ep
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
T {complement branch} 1590 1175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 1140 0 1 {name=l50 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1260 0 0 {name=Msplit_p1en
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
T {complement branch} 1590 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 1260 0 1 {name=l51 lab=vsub}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l52 lab=p1e_n}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1140 0 0 {name=Mdrive_p1ebp
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1850 1175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 1140 0 1 {name=l53 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1260 0 0 {name=Mdrive_p1ebn
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1850 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 1260 0 1 {name=l54 lab=vsub}
C {devices/lab_wire.sym} 1710 1200 0 0 {name=l55 lab=p1e_t}
C {devices/lab_pin.sym} -200 1650 0 0 {name=l56 lab=vddd}
C {devices/lab_pin.sym} -200 2030 0 0 {name=l57 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 1740 0 0 {name=Mgate_p1pa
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
T {logic} 310 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1740 0 1 {name=l58 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1740 0 0 {name=Mgate_p1pb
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
T {logic} 550 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1740 0 1 {name=l59 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1860 0 0 {name=Mgate_p1na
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
T {logic, series} 310 1895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1860 0 1 {name=l60 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 1960 0 0 {name=Mgate_p1nb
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
T {logic, series} 310 1995 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1960 0 1 {name=l61 lab=vsub}
C {devices/lab_wire.sym} 300 1910 0 0 {name=l62 lab=gate_p1_x}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l63 lab=late1}
C {devices/lab_pin.sym} 160 1800 0 0 {name=l64 lab=vddd}
C {devices/lab_pin.sym} 160 1960 0 0 {name=l65 lab=late1}
C {sky130_fd_pr/nfet_01v8.sym} 740 1740 0 0 {name=Mpass_p1n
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
T {matches inverter delay} 770 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1740 2 1 {name=Mpass_p1p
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
T {matches inverter delay} 970 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 810 1740 0 1 {name=l66 lab=vsub}
C {devices/lab_pin.sym} 1010 1740 0 1 {name=l67 lab=vddd}
C {devices/lab_pin.sym} 720 1740 0 0 {name=l68 lab=vddd}
C {devices/lab_pin.sym} 920 1740 0 0 {name=l69 lab=vssd}
C {devices/lab_wire.sym} 650 1800 0 0 {name=l70 lab=p1_n}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1740 0 0 {name=Mdrive_p1p
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1190 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 1740 0 1 {name=l71 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1860 0 0 {name=Mdrive_p1n
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1190 1895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 1860 0 1 {name=l72 lab=vsub}
C {devices/lab_wire.sym} 1080 1740 0 1 {name=l73 lab=p1_c}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1740 0 0 {name=Msplit_p1p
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
T {complement branch} 1590 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 1740 0 1 {name=l74 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1860 0 0 {name=Msplit_p1n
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
T {complement branch} 1590 1895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 1860 0 1 {name=l75 lab=vsub}
C {devices/lab_pin.sym} 1440 1800 0 0 {name=l76 lab=p1_n}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1740 0 0 {name=Mdrive_p1bp
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1850 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 1740 0 1 {name=l77 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1860 0 0 {name=Mdrive_p1bn
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1850 1895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 1860 0 1 {name=l78 lab=vsub}
C {devices/lab_wire.sym} 1710 1800 0 0 {name=l79 lab=p1_t}
C {devices/lab_pin.sym} -200 2150 0 0 {name=l80 lab=vddd}
C {devices/lab_pin.sym} -200 2630 0 0 {name=l81 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 2240 0 0 {name=Mnor2pa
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
T {logic, series} 310 2275 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2240 0 1 {name=l82 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 280 2340 0 0 {name=Mnor2pb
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
T {logic, series} 310 2375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2340 0 1 {name=l83 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 2460 0 0 {name=Mnor2nb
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
T {logic} 310 2495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2460 0 1 {name=l84 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 520 2460 0 0 {name=Mnor2na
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
T {logic} 550 2495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2460 0 1 {name=l85 lab=vsub}
C {devices/lab_wire.sym} 300 2290 0 0 {name=l86 lab=nor2_x}
C {devices/lab_pin.sym} 500 2460 0 0 {name=l87 lab=clkt}
C {devices/lab_pin.sym} 160 2240 0 0 {name=l88 lab=clkt}
C {devices/lab_pin.sym} 160 2400 0 0 {name=l89 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 780 2340 0 0 {name=Mearly2ap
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
T {logic} 810 2375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 2340 0 1 {name=l90 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2460 0 0 {name=Mearly2an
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
T {logic} 810 2495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 2460 0 1 {name=l91 lab=vsub}
C {devices/lab_wire.sym} 640 2400 0 0 {name=l92 lab=start2}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2340 0 0 {name=Mearly2bp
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
T {drives RC and NAND} 1070 2375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 2340 0 1 {name=l93 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2460 0 0 {name=Mearly2bn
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
T {drives RC and NAND} 1070 2495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 2460 0 1 {name=l94 lab=vsub}
C {devices/lab_wire.sym} 930 2400 0 0 {name=l95 lab=start2b}
C {sky130_fd_pr/res_high_po_0p35.sym} 1190 2400 3 0 {name=Rdelay2
L=50.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {RC delay, tracks corners} 1120 2510 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1110 2400 0 0 {name=l96 lab=early2}
C {devices/lab_pin.sym} 1190 2450 0 1 {name=l97 lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2460 0 0 {name=Cdelay2 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
T {RC delay} 1320 2500 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1380 2400 0 0 {name=l98 lab=delay2}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2340 0 0 {name=Mlate2ap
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
T {slow input edge} 1510 2375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 2340 0 1 {name=l99 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2460 0 0 {name=Mlate2an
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
T {slow input edge} 1510 2495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 2460 0 1 {name=l100 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2340 0 0 {name=Mlate2bp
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
T {logic} 1770 2375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2340 0 1 {name=l101 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2460 0 0 {name=Mlate2bn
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
T {logic} 1770 2495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2460 0 1 {name=l102 lab=vsub}
C {devices/lab_wire.sym} 1630 2400 0 0 {name=l103 lab=delay2b}
C {devices/lab_pin.sym} 1860 2400 0 1 {name=l104 lab=late2}
C {devices/lab_pin.sym} -200 2850 0 0 {name=l105 lab=vddd}
C {devices/lab_pin.sym} -200 3230 0 0 {name=l106 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 2940 0 0 {name=Mgate_p2epa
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
T {logic} 310 2975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2940 0 1 {name=l107 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2940 0 0 {name=Mgate_p2epb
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
T {logic} 550 2975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2940 0 1 {name=l108 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 3060 0 0 {name=Mgate_p2ena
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
T {logic, series} 310 3095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 3060 0 1 {name=l109 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 3160 0 0 {name=Mgate_p2enb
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
T {logic, series} 310 3195 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 3160 0 1 {name=l110 lab=vsub}
C {devices/lab_wire.sym} 300 3110 0 0 {name=l111 lab=gate_p2e_x}
C {devices/lab_pin.sym} 500 2940 0 0 {name=l112 lab=late2}
C {devices/lab_pin.sym} 160 3000 0 0 {name=l113 lab=early2}
C {devices/lab_pin.sym} 160 3160 0 0 {name=l114 lab=late2}
C {sky130_fd_pr/nfet_01v8.sym} 740 2940 0 0 {name=Mpass_p2en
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
T {matches inverter delay} 770 2975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2940 2 1 {name=Mpass_p2ep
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
T {matches inverter delay} 970 2975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 810 2940 0 1 {name=l115 lab=vsub}
C {devices/lab_pin.sym} 1010 2940 0 1 {name=l116 lab=vddd}
C {devices/lab_pin.sym} 720 2940 0 0 {name=l117 lab=vddd}
C {devices/lab_pin.sym} 920 2940 0 0 {name=l118 lab=vssd}
C {devices/lab_wire.sym} 650 3000 0 0 {name=l119 lab=p2e_n}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2940 0 0 {name=Mdrive_p2ep
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1190 2975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 2940 0 1 {name=l120 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3060 0 0 {name=Mdrive_p2en
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1190 3095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 3060 0 1 {name=l121 lab=vsub}
C {devices/lab_wire.sym} 1080 2940 0 1 {name=l122 lab=p2e_c}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2940 0 0 {name=Msplit_p2ep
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
T {complement branch} 1590 2975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 2940 0 1 {name=l123 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3060 0 0 {name=Msplit_p2en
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
T {complement branch} 1590 3095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 3060 0 1 {name=l124 lab=vsub}
C {devices/lab_pin.sym} 1440 3000 0 0 {name=l125 lab=p2e_n}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2940 0 0 {name=Mdrive_p2ebp
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1850 2975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 2940 0 1 {name=l126 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3060 0 0 {name=Mdrive_p2ebn
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1850 3095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 3060 0 1 {name=l127 lab=vsub}
C {devices/lab_wire.sym} 1710 3000 0 0 {name=l128 lab=p2e_t}
C {devices/lab_pin.sym} -200 3450 0 0 {name=l129 lab=vddd}
C {devices/lab_pin.sym} -200 3830 0 0 {name=l130 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 280 3540 0 0 {name=Mgate_p2pa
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
T {logic} 310 3575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 3540 0 1 {name=l131 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 3540 0 0 {name=Mgate_p2pb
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
T {logic} 550 3575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 3540 0 1 {name=l132 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 280 3660 0 0 {name=Mgate_p2na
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
T {logic, series} 310 3695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 3660 0 1 {name=l133 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 280 3760 0 0 {name=Mgate_p2nb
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
T {logic, series} 310 3795 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 3760 0 1 {name=l134 lab=vsub}
C {devices/lab_wire.sym} 300 3710 0 0 {name=l135 lab=gate_p2_x}
C {devices/lab_pin.sym} 500 3540 0 0 {name=l136 lab=late2}
C {devices/lab_pin.sym} 160 3600 0 0 {name=l137 lab=vddd}
C {devices/lab_pin.sym} 160 3760 0 0 {name=l138 lab=late2}
C {sky130_fd_pr/nfet_01v8.sym} 740 3540 0 0 {name=Mpass_p2n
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
T {matches inverter delay} 770 3575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 3540 2 1 {name=Mpass_p2p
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
T {matches inverter delay} 970 3575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 810 3540 0 1 {name=l139 lab=vsub}
C {devices/lab_pin.sym} 1010 3540 0 1 {name=l140 lab=vddd}
C {devices/lab_pin.sym} 720 3540 0 0 {name=l141 lab=vddd}
C {devices/lab_pin.sym} 920 3540 0 0 {name=l142 lab=vssd}
C {devices/lab_wire.sym} 650 3600 0 0 {name=l143 lab=p2_n}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3540 0 0 {name=Mdrive_p2p
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1190 3575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 3540 0 1 {name=l144 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3660 0 0 {name=Mdrive_p2n
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1190 3695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 3660 0 1 {name=l145 lab=vsub}
C {devices/lab_wire.sym} 1080 3540 0 1 {name=l146 lab=p2_c}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3540 0 0 {name=Msplit_p2p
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
T {complement branch} 1590 3575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 3540 0 1 {name=l147 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3660 0 0 {name=Msplit_p2n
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
T {complement branch} 1590 3695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 3660 0 1 {name=l148 lab=vsub}
C {devices/lab_pin.sym} 1440 3600 0 0 {name=l149 lab=p2_n}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3540 0 0 {name=Mdrive_p2bp
L=0.15
W=7.0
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
T {driver, 300 fF in 1 ns} 1850 3575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 3540 0 1 {name=l150 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3660 0 0 {name=Mdrive_p2bn
L=0.15
W=2.5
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
T {driver, 300 fF in 1 ns} 1850 3695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 3660 0 1 {name=l151 lab=vsub}
C {devices/lab_wire.sym} 1710 3600 0 0 {name=l152 lab=p2_t}
