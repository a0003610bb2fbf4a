# slice_sequencer constraints for flow/slice_sequencer.mk

# CLK is the slice's 1 MHz system clock.
create_clock -name clk -period 1000 [get_ports CLK]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {EN MODE RDY[*] US[*] PG[*] TRIPPED[*]}]
set_load 0.01 [all_outputs]

# EN clears the registers at once. Its release is resynchronised, and the sequence waits for
# the synchronised enable and for RDY through its synchroniser, so no recovery check is needed.
set_false_path -from [get_ports EN]

# RDY, US, PG and TRIPPED come from the other modules' VDDL domains and reach only the first
# stage of their synchronisers.
set_false_path -from [get_ports {RDY[*] US[*] PG[*] TRIPPED[*]}]

# MODE is a strap, held while the sequencer runs.
set_false_path -from [get_ports MODE]

# DOMAIN_EN, DONE and FAULT drive the modules' EN pins and pins with no clock on the far side.
# They get a bound of a tenth of the period in place of a capture edge.
set_max_delay 100 -to [all_outputs]
set_false_path -hold -to [all_outputs]
