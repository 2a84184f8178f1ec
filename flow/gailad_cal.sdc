# gailad_cal: timing constraints for the stock flow (flow/config.mk) at its slow and fast corners.

current_design gailad_cal

# CLK: 10 MHz from the filter's phase generator
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CMP: the comparator strobes on CLK's rising edge and its SR latch output is settled within
# 20 ns (10 ns decision at ss_cold plus the latch); the logic samples it on CLK's falling edge,
# so the path is half a cycle (50 ns). It holds until the next strobe: at least 1 ns.
set_input_delay -clock clk -max 20.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0  [get_ports cmp]

# RST_N: asynchronous; it resets both registers of the release synchroniser at once, and their
# recovery and removal checks are given the same window as CMP (1 to 20 ns after CLK's rising
# edge). A release outside it only costs a cycle: the synchroniser's second register takes any
# metastability of the first.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0  [get_ports rst_n]

# outputs: level shifters (CAL, CONN, SWAP), the trim DAC's cell switches and the comparator's
# enable, all used in the next phase of the filter: 20 ns of the cycle for wires and shifters
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
