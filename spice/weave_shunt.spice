* weave_shunt: the regulator macro, analog blocks and shutdown logic
.include weave_shunt_analog.spice
.include ../build/logic/undershunt_filter.spice

.subckt weave_shunt VIN VOUT VSS VSSP VREF VOFS CLK EN PERSIST5 PERSIST4 PERSIST3 PERSIST2 PERSIST1 PERSIST0 US TRIPPED PG RDY VDDL
xanalog VIN VOUT VSS VSSP VREF VOFS PASS_EN US RDY VDDL SG SG FB FB PG weave_shunt_analog
* clock pin buffer, so the flip-flops see one sharp edge whatever the pin's slew
xclkbuf CLK VSS VSS VDDL VDDL CLK_BUF sky130_fd_sc_hd__clkbuf_4
xlogic CLK_BUF EN PERSIST5 PERSIST4 PERSIST3 PERSIST2 PERSIST1 PERSIST0 RDY US PASS_EN TRIPPED VDDL VSS undershunt_filter
.ends weave_shunt
