* shunt_core: shunt amplifier with its compensation and the sense node, the drawn core
.include ../build/xschem/shunt_amp.spice
.include ../build/xschem/sense.spice

.subckt shunt_core VIN VSS VOFS X SGA NB PB RP
xamp VIN VSS VOFS X SGA NB PB shunt_amp
xsense VIN VSS X RP sense
.ends shunt_core
