v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopgen chopper phases of OTA1} -300 -620 0 0 0.4 0.4 {}
T {Every cell takes vddd and vssd as its supplies,
with its PMOS bodies on vddd and its NMOS bodies on vsub.} -180 -560 0 0 0.2 0.2 {}
T {dfxtp_1 pair on the rising clock edge:
chop is asynchronous, and the second flop
gives the first a clock to resolve} -90 40 0 0 0.2 0.2 {}
T {Toggles on the rising edge of p1, which comes
after p2e and p2 have fallen, so a swap never
lands in p2. enable low clears it to chb.} 560 110 0 0 0.2 0.2 {}
T {nor2_1: a pair turns on only once the
other pair's driver has passed its delay line} 1040 -40 0 0 0.2 0.2 {}
T {inv_2: 8 T-gate gates and 40 fF of route,
about 0.1 pF on ch_n, in 0.1 to 0.3 ns.
inv_1 gives ch one stage more than ch_n,
which the measured gap includes.} 1260 250 0 0 0.2 0.2 {}
T {12 dlygate4sd3_1, about 0.3 ns each at ff_cold: at least 2 ns with both pairs off there, with margin} 20 -480 0 0 0.2 0.2 {}
T {Same line for the other pair} 20 450 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -100 0 0 {name=p2 lab=p1}
C {devices/ipin.sym} -300 10 0 0 {name=p3 lab=chop}
C {devices/opin.sym} 1580 200 0 0 {name=p4 lab=ch}
C {devices/opin.sym} 1580 100 0 0 {name=p5 lab=ch_n}
C {devices/opin.sym} 1580 -200 0 0 {name=p6 lab=chb}
C {devices/opin.sym} 1580 -100 0 0 {name=p7 lab=chb_n}
C {devices/iopin.sym} -300 -540 2 0 {name=p8 lab=vddd}
C {devices/iopin.sym} -300 540 2 0 {name=p9 lab=vssd}
C {devices/iopin.sym} -300 580 2 0 {name=p10 lab=vsub}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=xsync1 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfxtp_1.sym} 300 0 0 0 {name=xsync2 VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} 560 20 0 0 {name=xnext VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfxbp_1.sym} 800 0 0 0 {name=xstate VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1100 -150 0 0 {name=xstartchb VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l1 lab=ch_late}
C {sky130_stdcells/inv_1.sym} 1280 -200 0 0 {name=xsplitchb VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 1420 -200 0 0 {name=xdrivechb VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 1420 -100 0 0 {name=xdrivechbn VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1100 150 0 0 {name=xstartch VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l2 lab=chb_late}
C {sky130_stdcells/inv_1.sym} 1280 200 0 0 {name=xsplitch VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 1420 200 0 0 {name=xdrivech VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 1420 100 0 0 {name=xdrivechn VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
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
C {devices/lab_pin.sym} 20 400 0 0 {name=l5 lab=ch}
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
N -300 10 -90 10 {}
N -300 -60 -120 -60 {}
N -120 -60 180 -60 {}
N -120 -60 -120 -10 {}
N -120 -10 -90 -10 {}
N 180 -60 180 -10 {}
N 180 -10 210 -10 {}
N 90 -10 150 -10 {lab=sync1}
N 150 -10 150 10 {lab=sync1}
N 150 10 210 10 {lab=sync1}
N 390 -10 450 -10 {lab=enable}
N 450 -10 450 0 {lab=enable}
N 450 0 500 0 {lab=enable}
N 620 20 660 20 {lab=next}
N 660 20 660 10 {lab=next}
N 660 10 710 10 {lab=next}
N -300 -100 680 -100 {}
N 680 -100 680 -10 {}
N 680 -10 710 -10 {}
N 890 10 920 10 {lab=state_n}
N 920 10 920 80 {lab=state_n}
N 920 80 920 130 {}
N 920 130 1040 130 {}
N 920 80 480 80 {}
N 480 80 480 40 {}
N 480 40 500 40 {}
N 890 -10 960 -10 {lab=state}
N 960 -10 960 -170 {lab=state}
N 960 -170 1040 -170 {lab=state}
N 1000 -130 1040 -130 {}
N 1160 -150 1200 -150 {lab=chb_start}
N 1200 -150 1200 -200 {}
N 1200 -200 1240 -200 {}
N 1200 -150 1200 -100 {}
N 1200 -100 1380 -100 {}
N 1320 -200 1380 -200 {lab=chb_start_n}
N 1460 -200 1580 -200 {}
N 1460 -100 1580 -100 {}
N 1000 170 1040 170 {}
N 1160 150 1200 150 {lab=ch_start}
N 1200 150 1200 200 {}
N 1200 200 1240 200 {}
N 1200 150 1200 100 {}
N 1200 100 1380 100 {}
N 1320 200 1380 200 {lab=ch_start_n}
N 1460 200 1580 200 {}
N 1460 100 1580 100 {}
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
