* shutdown: the pass device turns off under 10 mA at 16 mA input with 100 pF, by EN falling or by a latched trip
.include ../spice/weave_shunt.spice
.include common.spice
.include clock_running.spice
.param iin=0.016 event=0
* event 0 drops EN at 45 us; event 1 steps the load to twice the input current there instead
.param ten_off={event < 0.5 ? 45u : 1}
.param iover={event < 0.5 ? 0 : 2*iin - 10m}

iline 0 vin pwl(0 0 5u {iin})
cin vin 0 100p
cout vout 0 2.2n
rload vout 0 180
* overload sink, with a soft knee near 0 V so that it can't pull VOUT negative
bover vout 0 i={iover * min(1, max(0, (time - 45u) / 1u)) * min(1, max(v(vout), 0) / 0.3)}

* EN pulse, which replaces the one in common.spice
ven2 en2_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {ten_off} {vdd} {ten_off+10n} 0)
ren2 en2_src en2 1k

xdut vin vout vss vssp vref vofs clk en2 p5 p4 p3 p2 p1 p0 us tripped weave_shunt

.save v(vin) v(vout) v(tripped) v(xdut.pass_en)
.tran 100n 70u uic

.meas tran vout_before avg v(vout) from=40u to=45u
.meas tran vin_peak max v(vin) from=44u to=70u
.meas tran vin_end avg v(vin) from=66u to=70u
.meas tran tripped_end avg v(tripped) from=66u to=70u
.end
