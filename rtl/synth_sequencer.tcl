# slice_sequencer onto sky130_fd_sc_hd, as JSON for tools/logic_spice.py
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic/slice_sequencer.json

yosys read_slang rtl/slice_sequencer.sv
yosys hierarchy -top slice_sequencer
yosys proc

yosys synth -top slice_sequencer -flatten
yosys dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean
yosys tee -o build/logic/slice_sequencer.stat stat -liberty $liberty
yosys write_json $out
yosys write_verilog -noattr build/logic/slice_sequencer.v
