# Control logic at 16 MHz
current_design control

set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]

# tester pins
# The tester drives its pins from its own copy of CLK through the pads and bond wires, so we
# allow 5 ns after the edge, and 1 ns at least for hold.
set pins [list RST_N START MODE CODE_IN* START_CODE* TEST_LOW POLARITY CHOP]
set_input_delay -clock CLK -max 5.0 [get_ports $pins]
set_input_delay -clock CLK -min 1.0 [get_ports $pins]

# latch decision
# DEC comes back through lsdown from the latch, which fires on LATCH one slot before the frame
# end samples it. We budget 20 ns of that slot for lsup, the latch and lsdown.
set_input_delay -clock CLK -max 20.0 [get_ports DEC]
set_input_delay -clock CLK -min 1.0 [get_ports DEC]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

# level shifter inputs
# Every output drives one lsup input, an 8 by 0.45 um thick-oxide gate (about 20 fF), and its
# wire. The analog side has no clock of its own, so the 5 ns budget stands for lsup and
# the phases block settling before the next edge.
set_load 0.03 [all_outputs]
set_output_delay -clock CLK -max 5.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
