v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopgen chopper phases of OTA1} -300 -620 0 0 0.4 0.4 {}
T {Every cell takes vddd and vssd as its supplies,
with its PMOS bodies on vddd and its NMOS bodies on vsub.} -180 -560 0 0 0.2 0.2 {}
T {nor2_1: a pair turns on only once the
other pair's driver has passed its delay line} 1440 -40 0 0 0.2 0.2 {}
T {inv_2: 8 T-gate gates and 40 fF of route,
about 0.1 pF on ch_n, in 0.1 to 0.3 ns.
inv_1 gives ch one stage more than ch_n,
which the measured gap includes.} 1660 250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -100 0 0 {name=p2 lab=p1}
C {devices/ipin.sym} -300 10 0 0 {name=p3 lab=chop}
C {devices/opin.sym} 2180 200 0 0 {name=p4 lab=ch}
C {devices/opin.sym} 2180 100 0 0 {name=p5 lab=ch_n}
C {devices/opin.sym} 2180 -200 0 0 {name=p6 lab=chb}
C {devices/opin.sym} 2180 -100 0 0 {name=p7 lab=chb_n}
C {devices/iopin.sym} -300 -540 2 0 {name=p8 lab=vddd}
C {devices/iopin.sym} -300 540 2 0 {name=p9 lab=vssd}
C {devices/iopin.sym} -300 580 2 0 {name=p10 lab=vsub}
C {sky130_stdcells/nor2_1.sym} 1700 -150 0 0 {name=xstartchb VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1880 -200 0 0 {name=xsplitchb VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2020 -200 0 0 {name=xdrivechb VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2020 -100 0 0 {name=xdrivechbn VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1700 150 0 0 {name=xstartch VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1880 200 0 0 {name=xsplitch VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2020 200 0 0 {name=xdrivech VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 2020 100 0 0 {name=xdrivechn VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l3 lab=chb}
N -300 -540 -200 -540 {}
N -300 540 -200 540 {}
N -300 580 -200 580 {}
N 1760 -150 1800 -150 {lab=chb_start}
N 1800 -150 1800 -200 {}
N 1800 -200 1840 -200 {}
N 1800 -150 1800 -100 {}
N 1800 -100 1980 -100 {}
N 1920 -200 1980 -200 {lab=chb_start_n}
N 2060 -200 2180 -200 {}
N 2060 -100 2180 -100 {}
N 1760 150 1800 150 {lab=ch_start}
N 1800 150 1800 200 {}
N 1800 200 1840 200 {}
N 1800 150 1800 100 {}
N 1800 100 1980 100 {}
N 1920 200 1980 200 {lab=ch_start_n}
N 2060 200 2180 200 {}
N 2060 100 2180 100 {}
C {devices/ipin.sym} -300 -140 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -300 -180 0 0 {name=p12 lab=p2eb}
T {Two flip-flops on the rising clock edge retime chop,
each a master latch on clkb and a slave on clk} -260 -290 0 0 0.2 0.2 {}
T {Divide-by-two of two latches whose phases never overlap:
the master follows in p1, the slave in the 2 ns from the fall of
p2e to the fall of p2, so a swap ends before p1 and its cmfb1 kick.
enable low clears it to chb.} 640 220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -120 -150 0 0 {name=xclockb VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -180 -150 0 0 {name=lg1_180_150 lab=clk}
N -180 -150 -160 -150 {}
C {devices/lab_pin.sym} -60 -150 0 1 {name=lg2_60_150 lab=clkb}
N -80 -150 -60 -150 {}
C {chop_latch.sym} -100 0 0 0 {name=xsync1m}
C {chop_latch.sym} 120 0 0 0 {name=xsync1s}
C {chop_latch.sym} 340 0 0 0 {name=xsync2m}
C {chop_latch.sym} 560 0 0 0 {name=xsync2s}
C {devices/lab_pin.sym} -200 -20 0 0 {name=lg3_200_20 lab=chop}
N -200 -20 -180 -20 {}
N -20 -20 40 -20 {lab=sync1_master}
N 200 -20 260 -20 {lab=sync1}
N 420 -20 480 -20 {lab=sync2_master}
C {devices/lab_pin.sym} -180 0 0 0 {name=lg4_180_0 lab=clkb}
C {devices/lab_pin.sym} 40 0 0 0 {name=lg6_40_0 lab=clk}
C {devices/lab_pin.sym} 260 0 0 0 {name=lg8_260_0 lab=clkb}
C {devices/lab_pin.sym} 480 0 0 0 {name=lg10_480_0 lab=clk}
C {sky130_stdcells/and2_1.sym} 760 0 0 0 {name=xnext VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
N 640 -20 700 -20 {lab=enable}
C {chop_latch.sym} 980 0 0 0 {name=xmaster}
N 820 0 860 0 {lab=next}
N 860 0 860 -20 {lab=next}
N 860 -20 900 -20 {lab=next}
C {devices/lab_pin.sym} 900 0 0 0 {name=lg12_900_0 lab=p1}
C {sky130_stdcells/and2_1.sym} 980 160 0 0 {name=xslaveopen VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 140 0 0 {name=lg14_920_140 lab=p2_late}
C {devices/lab_pin.sym} 920 180 0 0 {name=lg15_920_180 lab=p2eb_late}
C {chop_latch.sym} 1200 0 0 0 {name=xslave}
N 1060 -20 1120 -20 {lab=held}
N 1040 160 1080 160 {lab=slave_open}
N 1080 160 1080 0 {lab=slave_open}
N 1080 0 1120 0 {lab=slave_open}
N 1280 -20 1320 -20 {lab=state}
N 1320 -20 1320 -170 {lab=state}
N 1320 -170 1640 -170 {lab=state}
N 1280 20 1340 20 {lab=state_n}
N 1340 20 1340 130 {lab=state_n}
N 1340 130 1640 130 {lab=state_n}
N 1340 130 1340 320 {lab=state_n}
N 1340 320 680 320 {lab=state_n}
N 680 320 680 20 {lab=state_n}
N 680 20 700 20 {lab=state_n}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=lg18_1600_130 lab=ch_late}
N 1600 -130 1640 -130 {}
C {devices/lab_pin.sym} 1600 170 0 0 {name=lg19_1600_170 lab=chb_late}
N 1600 170 1640 170 {}
C {devices/lab_pin.sym} -100 -60 0 0 {name=lg20_100_60 lab=vddd}
C {devices/lab_pin.sym} -120 60 0 0 {name=lg21_120_60 lab=vssd}
C {devices/lab_pin.sym} -80 60 0 1 {name=lg22_80_60 lab=vsub}
C {devices/lab_pin.sym} 120 -60 0 0 {name=lg23_120_60 lab=vddd}
C {devices/lab_pin.sym} 100 60 0 0 {name=lg24_100_60 lab=vssd}
C {devices/lab_pin.sym} 140 60 0 1 {name=lg25_140_60 lab=vsub}
C {devices/lab_pin.sym} 340 -60 0 0 {name=lg26_340_60 lab=vddd}
C {devices/lab_pin.sym} 320 60 0 0 {name=lg27_320_60 lab=vssd}
C {devices/lab_pin.sym} 360 60 0 1 {name=lg28_360_60 lab=vsub}
C {devices/lab_pin.sym} 560 -60 0 0 {name=lg29_560_60 lab=vddd}
C {devices/lab_pin.sym} 540 60 0 0 {name=lg30_540_60 lab=vssd}
C {devices/lab_pin.sym} 580 60 0 1 {name=lg31_580_60 lab=vsub}
C {devices/lab_pin.sym} 980 -60 0 0 {name=lg32_980_60 lab=vddd}
C {devices/lab_pin.sym} 960 60 0 0 {name=lg33_960_60 lab=vssd}
C {devices/lab_pin.sym} 1000 60 0 1 {name=lg34_1000_60 lab=vsub}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=lg35_1200_60 lab=vddd}
C {devices/lab_pin.sym} 1180 60 0 0 {name=lg36_1180_60 lab=vssd}
C {devices/lab_pin.sym} 1220 60 0 1 {name=lg37_1220_60 lab=vsub}
C {devices/lab_pin.sym} 20 400 0 0 {name=l5 lab=ch}
T {The slave opens one delay cell after p2eb rises, so that p2eb is at its rail\nwhen a swap starts, and p2 takes two, so that it rises after p2eb has\nfallen at the start of p2, where the undelayed pair opened the slave for a glitch} 640 600 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 740 700 0 0 {name=xp2delay1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 860 700 0 0 {name=xp2delay2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 680 700 0 0 {name=lp2in lab=p2}
C {devices/lab_pin.sym} 1160 700 0 1 {name=lp2out lab=p2_late}
N 680 700 700 700 {}
N 780 700 820 700 {lab=p2_mid}
N 900 700 1160 700 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 740 780 0 0 {name=xp2bdelay1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 680 780 0 0 {name=lp2bin lab=p2eb}
C {devices/lab_pin.sym} 920 780 0 1 {name=lp2bout lab=p2eb_late}
N 680 780 700 780 {}
N 780 780 920 780 {}
T {RC delay lines: res_high_po 0.35 x 45 um (about 41 kOhm) into a\n7.6 um MIM square, then two inv_1. A pair turns on about 2.5 ns\nafter the other has passed its line at ff_cold, and the cells cost\nfar less simulation time than a chain of delay gates} 20 -560 0 0 0.2 0.2 {}
N 20 -400 160 -400 {lab=chb}
C {sky130_fd_pr/res_high_po_0p35.sym} 190 -400 3 0 {name=Rlinechb
L=45.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 190 -380 190 -350 {}
C {devices/lab_pin.sym} 190 -350 0 1 {name=llinechbb lab=vsub}
N 220 -400 300 -400 {lab=chb_line}
N 300 -400 300 -370 {lab=chb_line}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -340 0 0 {name=Clinechb model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
N 300 -310 300 -290 {}
C {devices/lab_pin.sym} 300 -290 0 1 {name=llinechbc lab=vssd}
N 300 -400 360 -400 {lab=chb_line}
C {sky130_stdcells/inv_1.sym} 400 -400 0 0 {name=xlinechb1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
N 440 -400 480 -400 {lab=chb_line_n}
C {sky130_stdcells/inv_1.sym} 520 -400 0 0 {name=xlinechb2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
N 560 -400 600 -400 {}
C {devices/lab_pin.sym} 600 -400 0 1 {name=llinechbout lab=chb_late}
N 20 400 160 400 {lab=ch}
C {sky130_fd_pr/res_high_po_0p35.sym} 190 400 3 0 {name=Rlinech
L=45.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 190 420 190 450 {}
C {devices/lab_pin.sym} 190 450 0 1 {name=llinechb lab=vsub}
N 220 400 300 400 {lab=ch_line}
N 300 400 300 430 {lab=ch_line}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 460 0 0 {name=Clinech model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
N 300 490 300 510 {}
C {devices/lab_pin.sym} 300 510 0 1 {name=llinechc lab=vssd}
N 300 400 360 400 {lab=ch_line}
C {sky130_stdcells/inv_1.sym} 400 400 0 0 {name=xlinech1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
N 440 400 480 400 {lab=ch_line_n}
C {sky130_stdcells/inv_1.sym} 520 400 0 0 {name=xlinech2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
N 560 400 600 400 {}
C {devices/lab_pin.sym} 600 400 0 1 {name=llinechout lab=ch_late}
C {devices/ipin.sym} -300 -220 0 0 {name=p13 lab=p1b}
C {devices/lab_pin.sym} -180 20 0 0 {name=lgb1 lab=clk}
C {devices/lab_pin.sym} 40 20 0 0 {name=lgb2 lab=clkb}
C {devices/lab_pin.sym} 260 20 0 0 {name=lgb3 lab=clk}
C {devices/lab_pin.sym} 480 20 0 0 {name=lgb4 lab=clkb}
C {devices/lab_pin.sym} 900 20 0 0 {name=lgb5 lab=p1b}
C {sky130_stdcells/nand2_1.sym} 980 260 0 0 {name=xslaveclose VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 240 0 0 {name=lgb6 lab=p2_late}
C {devices/lab_pin.sym} 920 280 0 0 {name=lgb7 lab=p2eb_late}
N 1040 260 1100 260 {lab=slave_close}
N 1100 260 1100 20 {lab=slave_close}
N 1100 20 1120 20 {lab=slave_close}
