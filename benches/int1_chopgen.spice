* Chopper clock of the drift fixture

* The deck sets chop (1 chops OTA1).
vc cstim 0 {chop * vdd}
xbc cstim 0 0 vddd vddd chop sky130_fd_sc_hd__buf_2
xchop clk p1 chop ch ch_n chb chb_n vddd 0 vsub p2 p2eb p1b chopgen
