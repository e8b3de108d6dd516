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
T {12 dlygate4sd3_1, about 0.3 ns each at ff_cold: at least 2 ns with both pairs off there, with margin} 20 -480 0 0 0.2 0.2 {}
T {Same line for the other pair} 20 450 0 0 0.2 0.2 {}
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
C {sky130_stdcells/dlygate4sd3_1.sym} 100 -400 0 0 {name=xdelaychb1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 220 -400 0 0 {name=xdelaychb2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 340 -400 0 0 {name=xdelaychb3 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 460 -400 0 0 {name=xdelaychb4 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 580 -400 0 0 {name=xdelaychb5 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 -400 0 0 {name=xdelaychb6 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 820 -400 0 0 {name=xdelaychb7 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 940 -400 0 0 {name=xdelaychb8 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1060 -400 0 0 {name=xdelaychb9 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1180 -400 0 0 {name=xdelaychb10 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1300 -400 0 0 {name=xdelaychb11 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1420 -400 0 0 {name=xdelaychb12 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1500 -400 0 1 {name=l4 lab=chb_late}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 400 0 0 {name=xdelaych1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 220 400 0 0 {name=xdelaych2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 340 400 0 0 {name=xdelaych3 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 460 400 0 0 {name=xdelaych4 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 580 400 0 0 {name=xdelaych5 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 400 0 0 {name=xdelaych6 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 820 400 0 0 {name=xdelaych7 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 940 400 0 0 {name=xdelaych8 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1060 400 0 0 {name=xdelaych9 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1180 400 0 0 {name=xdelaych10 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1300 400 0 0 {name=xdelaych11 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1420 400 0 0 {name=xdelaych12 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1500 400 0 1 {name=l6 lab=ch_late}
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
N 20 -400 60 -400 {}
N 140 -400 180 -400 {}
N 260 -400 300 -400 {}
N 380 -400 420 -400 {}
N 500 -400 540 -400 {}
N 620 -400 660 -400 {}
N 740 -400 780 -400 {}
N 860 -400 900 -400 {}
N 980 -400 1020 -400 {}
N 1100 -400 1140 -400 {}
N 1220 -400 1260 -400 {}
N 1340 -400 1380 -400 {}
N 1460 -400 1500 -400 {}
N 20 400 60 400 {}
N 140 400 180 400 {}
N 260 400 300 400 {}
N 380 400 420 400 {}
N 500 400 540 400 {}
N 620 400 660 400 {}
N 740 400 780 400 {}
N 860 400 900 400 {}
N 980 400 1020 400 {}
N 1100 400 1140 400 {}
N 1220 400 1260 400 {}
N 1340 400 1380 400 {}
N 1460 400 1500 400 {}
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
N 1340 130 1340 290 {lab=state_n}
N 1340 290 680 290 {lab=state_n}
N 680 290 680 20 {lab=state_n}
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
T {The slave opens two delay cells after p2eb rises, so that p2eb is at its rail\nwhen a swap starts, and p2 takes four, so that it rises after p2eb has\nfallen at the start of p2, where the undelayed pair opened the slave for a glitch} 640 600 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 740 700 0 0 {name=xp2delay1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 860 700 0 0 {name=xp2delay2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 680 700 0 0 {name=lp2in lab=p2}
C {devices/lab_pin.sym} 1160 700 0 1 {name=lp2out lab=p2_late}
N 680 700 700 700 {}
N 780 700 820 700 {lab=p2_mid}
N 900 700 940 700 {lab=p2_mid2}
N 1020 700 1060 700 {lab=p2_mid3}
N 1140 700 1160 700 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 980 700 0 0 {name=xp2delay3 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 1100 700 0 0 {name=xp2delay4 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 740 780 0 0 {name=xp2bdelay1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dlygate4sd3_1.sym} 860 780 0 0 {name=xp2bdelay2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 680 780 0 0 {name=lp2bin lab=p2eb}
C {devices/lab_pin.sym} 920 780 0 1 {name=lp2bout lab=p2eb_late}
N 680 780 700 780 {}
N 780 780 820 780 {lab=p2eb_mid}
N 900 780 920 780 {}
