* loadstep: 1 to 9 to 1 mA load steps with 1 us edges at 12 mA input
.include ../spice/weave_shunt.spice
.include common.spice
.include clock_running.spice
.param iin=0.012

* current line, 100 pF at the input
iline 0 vin pwl(0 0 5u {iin})
cin vin 0 100p

* 1 mA in the resistor, 8 mA more in the step
cout vout 0 2.2n
rbase vout 0 1.8k
istep vout 0 pwl(0 0 40u 0 41u 8m 60u 8m 61u 0)

xdut vin vout vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 us tripped pg rdy vddl weave_shunt

.save v(vin) v(vout) v(tripped)
.tran {50n/stepdiv} 80u uic

.meas tran vout_light avg v(vout) from=36u to=40u
.meas tran vout_heavy avg v(vout) from=56u to=60u

* each edge's window, both directions, against the level before that edge
.meas tran rise_low min v(vout) from=40u to=60u
.meas tran rise_high max v(vout) from=40u to=60u
.meas tran fall_low min v(vout) from=60u to=80u
.meas tran fall_high max v(vout) from=60u to=80u
.meas tran dev_rise_mv param='max(vout_light - rise_low, rise_high - vout_light) * 1e3'
.meas tran dev_fall_mv param='max(vout_heavy - fall_low, fall_high - vout_heavy) * 1e3'
.meas tran dev_mv param='max(dev_rise_mv, dev_fall_mv)'
.meas tran rout_ohm param='(vout_light - vout_heavy) / 8m'
.meas tran vin_peak max v(vin)
.meas tran vin_low min v(vin) from=36u to=80u
.end
