* us_margin: shunt current ramped from 0.2 to 16 mA, RUS against VREF above the rising threshold
.include ../spice/weave_shunt_analog.spice
.include common.spice
* the analog blocks take no clock
vclk clk_src 0 0

* PASS_EN held high from VDDL, as the logic would
rpass vddl pass_en 1k

* The shunt current follows a set ramp. It starts with the whole 4 mA line less the quiescent
* current, falls to 0.2 mA by 22 us so that US is asserted, and from 25 us rises to 3.4 mA at
* 65 us and on to 16.4 mA or more as the line rises to 17.5 mA by 125 us. The load takes what the
* ramp leaves after the quiescent current measured in VSS, and the line's top leaves room for
* 1.1 mA of it, which ff with low resistors at 105 C nearly reaches.
iline 0 vin pwl(0 4m 65u 4m 125u 17.5m)
cin vin 0 1n
cout vout 0 2.2n
bload vout 0 i={max(0, 3.8m * min(1, max(0, (time - 2u) / 20u)) - 3.2m * min(1, max(0, (time - 25u) / 40u))
+ + 0.2m * min(1, max(0, (time - 65u) / 60u)) - i(vss)) * min(1, max(v(vout), 0) / 0.3)}

xdut vin vout vss vssp vref vofs pass_en us rdy vddl sg sg fb fb pg weave_shunt_analog

.control
save v(vin) v(vout) v(us) v(vref) v(vddl) v(rdy) v(xdut.xus.rus) i(vssp)
tran 200n 125u
let ishunt_ma = i(vssp) * 1e3
let margin_mv = (v(xdut.xus.rus) - v(vref)) * 1e3

* the ramp must begin regulating and pass under the trip
meas tran vout_start find v(vout) at=1u
meas tran ishunt_low_ma find ishunt_ma at=24u
meas tran vout_low find v(vout) at=24u
meas tran t_trip when v(us)=0.7 rise=1
meas tran trip_ma find ishunt_ma at=$&t_trip

* rising threshold, then the least margin of RUS over VREF for the rest of the ramp
* RUS settles from its hysteresis step within about 0.3 us of the release, so the window opens 1 us later.
meas tran t_release when v(us)=0.7 fall=1 from=$&t_trip
meas tran release_ma find ishunt_ma at=$&t_release
let t_settled = t_release + 1u
meas tran rus_margin_mv min margin_mv from=$&t_settled to=125u
meas tran rus_max max v(xdut.xus.rus)

* US once the shunt carries 16 mA
meas tran t_16ma when ishunt_ma=16 rise=1
meas tran us_16ma max v(us) from=$&t_16ma to=125u
meas tran ishunt_end_ma find ishunt_ma at=125u
quit
.endc
.end
