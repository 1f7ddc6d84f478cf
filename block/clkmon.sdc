# clkmon timing constraints, for both builds

# reference clock, 100 MHz
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# DCO/8 at the divide-by-4 flip-flop's output: the fastest trim code gives 1.65 GHz at tt, and
# 4 ns holds DCO/8 at 1.2 times that, as the divider bench does
create_clock -name dco_div8 -period 4.0 \
    [get_pins -of_objects [get_nets dco_div8] -filter "direction == output"]

set_clock_uncertainty 0.1 [all_clocks]

# ref_clk and DCO/8 share no phase. The window flag enters DCO/8 through its two-flip-flop
# synchroniser, clear_n releases the counter only while the clock gate holds its clock low, and
# the count leaves through latches that open only after the settle phase.
set_clock_groups -asynchronous -group ref_clk -group dco_div8

# the TDC samples a line that tdc_start or the DCO drives at any time
set_false_path -from [get_ports tdc_start]
set_false_path -to [get_pins core/sampler*/D]

# enable, trim and start select are static while a measurement runs
set_false_path -from [get_ports {dco_en dco_trim[*] tdc_sel}]

# rst_n is asserted at once everywhere; its release reaches the ref_clk logic through two
# flip-flops, and the DCO dividers and synchroniser, which it releases at any time, only take a
# different phase
set_false_path -from [get_ports rst_n]

# ports in the ref_clk domain
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_output_delay 2.0 -clock ref_clk [get_ports {tdc_code[*] tdc_sense}]

# freq_count holds through all but the hold cycle of each 73-cycle measurement; dco_out is DCO/2
# for the pad, with no timing of its own
set_false_path -to [get_ports {freq_count[*] dco_out}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
