* weave_shunt_analog: every analog block, with the loop break pairs SGA/SG and FBT/FB as ports
.include ../build/xschem/bias.spice
.include ../build/xschem/ldo.spice
.include shunt_core.spice
.include ../build/xschem/shunt.spice
.include ../build/xschem/undershunt.spice
.include ../build/xschem/power_good.spice

.subckt weave_shunt_analog VIN VOUT VSS VSSP VREF VOFS PASS_EN US RDY VDDL SGA SG FBT FB PG
xbias VIN VSS VOFS SG NB PB VDDL RDY bias
xldo VIN VSS VOUT VREF FB FBT PASS_EN VDDL NB PB RP ldo
xcore VIN VSS VOFS X SGA NB PB RP shunt_core
* the sense replica of the shunt device sinks its 1/100 straight from X
xshunt VIN VSS VSSP VOFS SG X USR shunt
xus VIN VSS VREF VDDL NB PB USR US undershunt
* power good on its own divider, gated with PASS_EN
xpg VIN VSS VOUT VREF VDDL NB PB PASS_EN PG power_good
.ends weave_shunt_analog
