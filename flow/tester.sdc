# Tester constraints

# Clock
# Every flop takes the falling edge of clk, so the budgets below count from
# the rising edge that the modulator's clock generator starts p1 from.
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
# The comparator decides and the SR latch settles by 25 ns after the rising
# edge at the slow corner, so 30 ns bounds it.
set_input_delay -clock clk -max 30 [get_ports bitstream]
# D changes no earlier than p1 rises, a few ns after the rising edge
set_input_delay -clock clk -min 2 [get_ports bitstream]

# Control inputs
# test is synchronized and rst_n is released while every flop holds its reset
# value, so only the wire from the pin to the first flop is timed.
set_input_delay -clock clk 0 [get_ports {test rst_n}]

# Short
# The DAC select gates short with p1, so short must settle before p1 rises
# after the rising edge, and 20 ns covers the drivers and their gates.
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
