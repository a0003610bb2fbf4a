# undershunt_filter constraints for flow/undershunt_filter.mk

# CLK is the 1 MHz system clock, and the filter needs nothing faster.
create_clock -name clk -period 1000 [get_ports CLK]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {EN RDY US PERSIST[*]}]
set_load 0.01 [all_outputs]

# EN clears the registers at once. Its release is resynchronised, and nothing acts on the
# other registers until the synchronised enable rises, so no recovery check is needed.
set_false_path -from [get_ports EN]

# RDY sets the tripped copies and gates PASS_EN without a clock, and at its release the
# copies already hold 1 and load 1 again.
set_false_path -from [get_ports RDY]

# US is the comparator's flag and reaches only the first stage of its synchroniser.
set_false_path -from [get_ports US]

# PERSIST is a strap, held while the filter runs.
set_false_path -from [get_ports {PERSIST[*]}]

# PASS_EN and TRIPPED drive the pass switch and a pin with no clock on the far side. They get
# a bound of a tenth of the period in place of a capture edge.
set_max_delay 100 -to [all_outputs]
set_false_path -hold -to [all_outputs]
