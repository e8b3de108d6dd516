* Cactra tester in d_cosim

* Threshold every input at half the supply with no undefined band, because a
* clk passing through x would give the negedge flops a second edge.
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model tester_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

* Give the deck one analysis alone. Icarus runs once per ngspice process, so
* an op or a second tran finds the logic dead.
* Take rst_n high at t = 0 and pulse it low before the first falling edge of
* clk. ivlng sets every input to 0 before the flops wait for an edge, so a
* reset low from t = 0 acts only at a falling edge of clk and moves clock 0.
.model tester_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tester.vvp"] delay=100p

.subckt tester_cosim clk test rst_n bitstream short w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 word_valid vddd vssd vsub

* Bridge the inputs
ainputs [%vd(clk vssd) %vd(rst_n vssd) %vd(test vssd) %vd(bitstream vssd)]
+ [clk_d rst_n_d test_d bitstream_d] tester_in

* Run the tester logic in Icarus
* Vectors follow the port order of module tester, and a bus goes MSB first.
alogic [clk_d rst_n_d test_d bitstream_d]
+ [short_d word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 valid_d] tester_logic

* Drive the word and word_valid
aword [word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 valid_d]
+ [%vd(w0 vssd) %vd(w1 vssd) %vd(w2 vssd) %vd(w3 vssd) %vd(w4 vssd) %vd(w5 vssd) %vd(w6 vssd) %vd(w7 vssd) %vd(w8 vssd) %vd(w9 vssd) %vd(w10 vssd) %vd(w11 vssd) %vd(w12 vssd) %vd(w13 vssd) %vd(w14 vssd) %vd(w15 vssd) %vd(word_valid vssd)] tester_out

* Buffer short with kit cells
ashort [short_d] [%vd(short_drive vssd)] tester_out
xdrive short_drive vssd vsub vddd vddd short_buffered sky130_fd_sc_hd__buf_2
xshort short_buffered vssd vsub vddd vddd short sky130_fd_sc_hd__buf_2

.ends tester_cosim

* Idle tester of the outside-short runs
* With test low the tester never asserts short, and word and word_valid stay
* low after reset, so these runs hold no XSPICE device. That keeps ngspice's
* truncation tolerance at the default of the dc bench. short is still driven
* low through the same two kit buffers, so the test switches see the same
* driver and load.
.subckt tester_idle clk test rst_n bitstream short w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 word_valid vddd vssd vsub
xdrive vssd vssd vsub vddd vddd short_buffered sky130_fd_sc_hd__buf_2
xshort short_buffered vssd vsub vddd vddd short sky130_fd_sc_hd__buf_2
rw0 w0 vssd 1k
rw1 w1 vssd 1k
rw2 w2 vssd 1k
rw3 w3 vssd 1k
rw4 w4 vssd 1k
rw5 w5 vssd 1k
rw6 w6 vssd 1k
rw7 w7 vssd 1k
rw8 w8 vssd 1k
rw9 w9 vssd 1k
rw10 w10 vssd 1k
rw11 w11 vssd 1k
rw12 w12 vssd 1k
rw13 w13 vssd 1k
rw14 w14 vssd 1k
rw15 w15 vssd 1k
rvalid word_valid vssd 1k
.ends tester_idle
