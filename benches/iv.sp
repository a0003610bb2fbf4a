* iv: input voltage against line current at 2 mA load, and output against load at iin, for the datasheet
.include ../spice/weave_shunt_analog.spice
.include common.spice
.param iin=0.012 sweep=0 hold=20u

* the analog blocks take no clock
vclk clk_src 0 0

* A staircase of count steps of 0.5 mA from start, one every hold, each step rising in 1 us. DC
* sweeps of this bench fell back on gmin stepping at every point and failed at fast_hot, so every
* point is read at the end of a hold instead.
.func stair(start, count) {start + 0.5m * min(count, floor(max(0, time - 40u) / hold)
+ + min(1, (max(0, time - 40u) / hold - floor(max(0, time - 40u) / hold)) * hold / 1u))}

* Setpoints in volts, one per ampere, so that the raw file carries them. Sweep 0 steps the line
* from 4 to 16 mA at 2 mA load, and sweep 1 the load from 0 to 10 mA with the line at iin. Each
* call of stair stands after the colon, since ngspice finds no .func called right after a '?'.
bline_set line 0 v={min(1, time / 5u) * (sweep > 0.5 ? iin : stair(4m, 24))}
bload_set load 0 v={sweep < 0.5 ? 2m : stair(0, 20)}

bline 0 vin i={v(line)}
cin vin 0 100p

* the load's knee near 0 V keeps it from pulling VOUT negative during power-up
cout vout 0 2.2n
bload vout 0 i={v(load) * min(1, max(v(vout), 0) / 0.3)}

* PASS_EN held high from VDDL, as the logic would
rpass vddl pass_en 1k

xdut vin vout vss vssp vref vofs pass_en us rdy vddl sg sg fb fb pg weave_shunt_analog

* the first 20 us, the start-up, are not written
.control
set num_threads=1
tran 0.5u 540u 20u uic
meas tran vin_4ma find v(vin) at=39u
meas tran vin_16ma find v(vin) at=540u
write iv_line.raw v(line) v(vin) v(vout) v(rdy)
alterparam sweep=1
reset
tran 0.5u 460u 20u uic
meas tran vout_no_load find v(vout) at=39u
meas tran vout_10ma find v(vout) at=460u
write iv_load.raw v(load) v(vin) v(vout) v(rdy)
.endc
.end
