# Tester constraints

# Clock
# Every flop takes the falling edge. The port budgets below count from the
# rising edge, from which the clock generator starts p1.
create_clock -name clk -period 488.28125 [get_ports clk]
# Clock source has 1 ns edges
set_clock_transition 1.0 [get_clocks clk]
# Jitter and skew of the clock pin beside the modulator
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate
# Every reported slack carries a 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# Inputs arrive with the same 1 ns edges as clk
set_input_transition 1.0 [all_inputs]
# short drives the gates of the DAC select and the track across to it
set_load 0.05 [get_ports short]
# word and word_valid drive the chip's register inputs
set_load 0.02 [get_ports {word[*] word_valid}]

# Bitstream
# D is valid 10 ns after p1 rises, and 30 ns covers the clock generator's
# delay from clk to p1 as well.
set_input_delay -clock clk -max 30 [get_ports bitstream]
# D holds until the comparator decides, after the rising edge
set_input_delay -clock clk -min 0 [get_ports bitstream]

# Control inputs
# test is synchronized, and when rst_n is released every flop but the
# synchronizer's first stage already has its reset value at D, so their
# paths need only reach the flops within half a period.
set_input_delay -clock clk 0 [get_ports {test rst_n}]

# Short
# short must reach the DAC select, which gates it with p1, before p1 rises.
# Settling 20 ns ahead of the rising edge covers its drivers and gates.
set_output_delay -clock clk -max 20 [get_ports short]
# A change of short inside the tail of p1 moves only the sample of clock 1,
# which lies in the 32 settling clocks.
set_output_delay -clock clk -min 0 [get_ports short]

# Word
# The chip reads word on the rising edge after word_valid with 20 ns for its
# wiring and setup.
set_output_delay -clock clk -max 20 [get_ports {word[*] word_valid}]
# The chip holds its read for 0 ns past that edge
set_output_delay -clock clk -min 0 [get_ports {word[*] word_valid}]
