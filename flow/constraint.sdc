# dac_logic: 20 MHz clock, ports against the microcontroller, the comparator and the taps
current_design dac_logic

# The flow reads the period for synthesis from the line "set clk_period".
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# jitter of the microcontroller's clock; a hold check sees the same edge twice
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drives and loads (pF)
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# din leaves the microcontroller's register 3 ns after the rising edge; we
# allow 2 ns either way for its spread and the board
set_input_delay -clock clk -max 5.0 [get_ports din]
set_input_delay -clock clk -min 1.0 [get_ports din]

# cmp comes from the comparator's SR latch, which is set after the strobe on
# the falling edge. We assume it resolves within 20 ns of the strobe (the
# comparator's budget for 1 mV) and changes no earlier than 0.3 ns after it.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports cmp]

# rst_n is asserted asynchronously and released away from the rising edge
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Tap latches: d and cal pass while clk is low and are held from the rising
# edge, the edge that launches their next value. The new value must reach the
# tap after the latch has closed, so the minimum output delay is minus the
# latch's hold requirement. tap_hold measures it from this clock pin, through
# the kit buffer that clocks the taps, to the tap's d and cal pins. Its worst
# value was 0.151 ns at ss_hot (signoff sim signoff/dac.toml tap_hold at tt,
# ss_cold, ss_hot and ff_cold gave 0.120, 0.131, 0.151 and 0.089 ns). We
# assume 0.2 ns, which the row tap_latch_hold holds at every corner, and add
# 0.3 ns of margin for the wiring to the taps.
set tap_hold 0.2
set tap_hold_margin 0.3
set tap_ports [get_ports {d[*] cal[*]}]
set_output_delay -clock clk -min [expr {-($tap_hold + $tap_hold_margin)}] $tap_ports

# The taps switch on the falling edge, so d and cal must reach them before
# it, with 2 ns for the latch to pass them.
set_output_delay -clock clk -clock_fall -max 2.0 -add_delay $tap_ports

# Trial trim bits are set in the clock before the integration, and the taps'
# current needs the rest of that clock to settle, so trim arrives within half
# a period. Nothing samples it on an edge.
set_output_delay -clock clk -max 25.0 [get_ports {trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*]}]

# ref_en is launched on the falling edge and switches the branches with the
# cal latches, so it arrives within 5 ns of that edge
set_output_delay -clock clk -max 20.0 [get_ports {ref_en[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {ref_en[*]}]

# int_rst, cmp_en and done arrive within 5 ns of their rising edge
set_output_delay -clock clk -max 45.0 [get_ports {int_rst cmp_en done}]
set_output_delay -clock clk -min 0.0 [get_ports {int_rst cmp_en done}]
