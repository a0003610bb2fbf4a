# undershunt_filter onto sky130_fd_sc_hd, as JSON for tools/logic_spice.py
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic/undershunt_filter.json

yosys read_slang rtl/undershunt_filter.sv
yosys hierarchy -top undershunt_filter
yosys proc

# The three copies of the tripped state have the same inputs, and opt_merge would fold
# them into one register, so they are marked keep before synthesis.
yosys setattr -set keep 1 {c:$driver$tripped_*}

yosys synth -top undershunt_filter -flatten
yosys dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01 -cell {$_DFFSR_PNN_} 01
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean
yosys tee -o build/logic/undershunt_filter.stat stat -liberty $liberty
yosys write_json $out
yosys write_verilog -noattr build/logic/undershunt_filter.v
