* weave_shunt_slice: four weave_shunt modules on one current line, started by slice_sequencer
.include weave_shunt.spice
.include ../build/logic/slice_sequencer.spice

.subckt weave_shunt_slice VIN VSS VSSP VREF VOFS CLK EN MODE PERSIST5 PERSIST4 PERSIST3 PERSIST2 PERSIST1 PERSIST0
+ VOUT0 VOUT1 VOUT2 VOUT3 PG0 PG1 PG2 PG3 TRIPPED0 TRIPPED1 TRIPPED2 TRIPPED3 DONE FAULT

* input straps, met5
* Each module takes the line through its own strap of 5 squares (0.14 ohm, 2 mV at 16 mA). The
* benches read a module's input current as the current of its strap.
rstrap0 VIN VIN0 sky130_fd_pr__res_generic_m5 w=20 l=100
rstrap1 VIN VIN1 sky130_fd_pr__res_generic_m5 w=20 l=100
rstrap2 VIN VIN2 sky130_fd_pr__res_generic_m5 w=20 l=100
rstrap3 VIN VIN3 sky130_fd_pr__res_generic_m5 w=20 l=100

* modules
xmodule0 VIN0 VOUT0 VSS VSSP VREF VOFS CLK DOMAIN_EN0 PERSIST5 PERSIST4 PERSIST3 PERSIST2 PERSIST1 PERSIST0
+ US0 TRIPPED0 PG0 RDY0 VDDL0 weave_shunt
xmodule1 VIN1 VOUT1 VSS VSSP VREF VOFS CLK DOMAIN_EN1 PERSIST5 PERSIST4 PERSIST3 PERSIST2 PERSIST1 PERSIST0
+ US1 TRIPPED1 PG1 RDY1 VDDL1 weave_shunt
xmodule2 VIN2 VOUT2 VSS VSSP VREF VOFS CLK DOMAIN_EN2 PERSIST5 PERSIST4 PERSIST3 PERSIST2 PERSIST1 PERSIST0
+ US2 TRIPPED2 PG2 RDY2 VDDL2 weave_shunt
xmodule3 VIN3 VOUT3 VSS VSSP VREF VOFS CLK DOMAIN_EN3 PERSIST5 PERSIST4 PERSIST3 PERSIST2 PERSIST1 PERSIST0
+ US3 TRIPPED3 PG3 RDY3 VDDL3 weave_shunt

* sequencer on module 0's logic rail
* clock pin buffer, so the flip-flops see one sharp edge whatever the pin's slew
xclkbuf CLK VSS VSS VDDL0 VDDL0 CLK_BUF sky130_fd_sc_hd__clkbuf_4
xsequencer CLK_BUF EN MODE RDY3 RDY2 RDY1 RDY0 US3 US2 US1 US0 PG3 PG2 PG1 PG0
+ TRIPPED3 TRIPPED2 TRIPPED1 TRIPPED0 DOMAIN_EN3 DOMAIN_EN2 DOMAIN_EN1 DOMAIN_EN0 DONE FAULT VDDL0 VSS slice_sequencer
.ends weave_shunt_slice
