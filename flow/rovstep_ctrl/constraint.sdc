# clocks
create_clock -name sclk -period 10.0 [get_ports sclk]

# le rises at the falling sclk after the last rising sclk of a frame and falls
# before the next rising sclk. We give it sclk's period, so that each frame bit
# has a rising le 5 ns after it is shifted in (setup) and one 5 ns before the
# next shift (hold); the real le pulses once a frame, which is no tighter.
create_clock -name le -period 10.0 -waveform {5.0 9.0} [get_ports le]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [get_ports sdo]
set_load 0.01 [get_ports {bank_d0 bank_d1 bank_d2 bank_d3 bank_pd}]
set_max_fanout 8 [current_design]

# serial data
# sdi changes at falling sclk, from a host in SPI mode 0 or from the sdo of
# the macro before us, so it has half a period of setup and of hold.
set_input_delay -clock sclk -clock_fall -max 3.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]

# The next macro on the chain samples sdo at rising sclk: -max is its pin
# setup time with margin, -min its pin hold time negated.
set_output_delay -clock sclk -max 1.0 [get_ports sdo]
set_output_delay -clock sclk -min -0.5 [get_ports sdo]

# reset
# rst_n is released from the host with sclk and le idle; we bound it as if it
# followed rising sclk, so recovery and removal are checked at the shift
# register, at the sdo flop (falling sclk) and at the latch (le).
set_input_delay -clock sclk -max 2.0 [get_ports rst_n]
set_input_delay -clock sclk -min 0.0 [get_ports rst_n]

# bank outputs
# The driver bank has no clock, so the paths into it from the parallel pins
# and from the latch get a max delay and no hold check. 2 ns keeps pd to
# bank_pd well inside the 10 ns wake-up beside the core's own 3.2 ns.
set bank_outputs [get_ports {bank_d0 bank_d1 bank_d2 bank_d3 bank_pd}]
set parallel_inputs [get_ports {mode d0 d1 d2 d3 pd}]
set_max_delay 2.0 -from $parallel_inputs -to $bank_outputs
# We start the latch's bound at its clock pins, not at the clock le: OpenSTA
# drops the pulse-width checks of a clock that an exception starts from.
set latch_clock_pins [all_registers -clock [get_clocks le] -clock_pins]
set_max_delay 2.0 -from $latch_clock_pins -to $bank_outputs
