* Chopper phases held off for the drift fixture

* With chopping off the chopper clock holds ch low and chb high, so these
* decks drive the four phases to those levels through kit buffers, as they
* drive D, and leave the clock's latches and delay lines out. At tt the
* substrate deck took 380 to 390 CPU-s so, against 470 with the chopper clock.
vchl chlow 0 0
vchh chhigh 0 {vdd}
xbch chlow 0 0 vddd vddd ch sky130_fd_sc_hd__buf_2
xbchn chhigh 0 0 vddd vddd ch_n sky130_fd_sc_hd__buf_2
xbchb chhigh 0 0 vddd vddd chb sky130_fd_sc_hd__buf_2
xbchbn chlow 0 0 vddd vddd chb_n sky130_fd_sc_hd__buf_2
