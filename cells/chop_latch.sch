v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_latch gated set-reset latch, transparent while en is high} -100 -300 0 0 0.4 0.4 {}
T {Gates drive both held nodes at all times, so neither floats\nwhile en is low. A latch of transmission gates flipped\nits state in ngspice at ff_cold on an edge elsewhere.} -100 240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 -120 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -100 0 0 0 {name=p2 lab=en}
C {devices/opin.sym} 600 -100 0 0 {name=p3 lab=q}
C {devices/opin.sym} 600 100 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -100 -220 2 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -100 200 2 0 {name=p6 lab=vssd}
C {devices/iopin.sym} 0 200 2 0 {name=p7 lab=vsub}
C {sky130_stdcells/nand2_1.sym} 200 -100 0 0 {name=xset VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 200 100 0 0 {name=xreset VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 40 160 0 0 {name=xinvert VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 400 -100 0 0 {name=xhigh VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 400 100 0 0 {name=xlow VGND=vssd VNB=vsub VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
N -100 -120 -40 -120 {lab=d}
N -40 -120 140 -120 {lab=d}
N -40 -120 -40 160 {lab=d}
N -40 160 0 160 {lab=d}
N -100 0 100 0 {lab=en}
N 100 0 100 -80 {lab=en}
N 100 -80 140 -80 {lab=en}
N 100 0 100 80 {lab=en}
N 100 80 140 80 {lab=en}
N 80 160 120 160 {lab=dn}
N 120 160 120 120 {lab=dn}
N 120 120 140 120 {lab=dn}
N 260 -100 300 -100 {lab=set_n}
N 300 -100 300 -120 {lab=set_n}
N 300 -120 340 -120 {lab=set_n}
N 260 100 300 100 {lab=reset_n}
N 300 100 300 120 {lab=reset_n}
N 300 120 340 120 {lab=reset_n}
N 460 -100 500 -100 {lab=q}
N 500 -100 600 -100 {lab=q}
N 500 -100 500 -20 {lab=q}
N 500 -20 320 -20 {lab=q}
N 320 -20 320 80 {lab=q}
N 320 80 340 80 {lab=q}
N 460 100 520 100 {lab=qb}
N 520 100 600 100 {lab=qb}
N 520 100 520 20 {lab=qb}
N 520 20 310 20 {lab=qb}
N 310 20 310 -80 {lab=qb}
N 310 -80 340 -80 {lab=qb}
