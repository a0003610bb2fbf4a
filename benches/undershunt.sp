* undershunt: slow overload ramp, shunt current at the flag's rise
.include ../spice/weave_shunt.spice
.include common.spice
.include clock_running.spice
.param iin=0.012

iline 0 vin pwl(0 0 5u {iin})
cin vin 0 1n

* The load sinks iin - 2 mA from 15 us, whatever VOUT's corner value, then 2.5 mA more over 80 us,
* which passes the trip before blanking ends. Its knee near 0 V keeps it off during power-up.
cout vout 0 2.2n
bload vout 0 i={((iin - 2m) * min(1, max(0, (time - 15u) / 5u)) + 2.5m * min(1, max(0, (time - 30u) / 80u))) * min(1, max(v(vout), 0) / 0.3)}

xdut vin vout vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 us tripped pg rdy vddl weave_shunt

.save v(vin) v(vout) i(vssp) v(us)
.tran {50n/stepdiv} 72u uic

.meas tran trip_amps find i(vssp) when v(us)=0.7 rise=1 from=30u
.meas tran trip_ma param='trip_amps * 1e3'
.meas tran ishunt_start avg i(vssp) from=26u to=30u
.end
