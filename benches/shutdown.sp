* shutdown: the pass device turns off under load at 16 mA input with 100 pF, by EN, a brown-out or a persistent under-shunt
.include ../spice/weave_shunt.spice
.include common.spice
.include clock_running.spice
.param iin=0.016 event=0
* event 0 drops EN at 45 us; event 1 steps the load to twice the input current there instead;
* event 2 servoes the load from 30 us so that the shunt current, read at the VSSP ammeter, settles
* at 0.2 mA under the trip. The flag then persists past blanking (about 74 us), and the filter
* turns the pass off. The servo sits in the bench, outside the macro.
.param ten_off={event < 0.5 ? 45u : 1}
.param iover={abs(event - 1) < 0.5 ? 2*iin - 10m : 0}
.param walk={event > 1.5 ? 1 : 0}
.param tstop={event > 1.5 ? 100u : 70u}

iline 0 vin pwl(0 0 5u {iin})
cin vin 0 100p
cout vout 0 2.2n
rload vout 0 {event > 1.5 ? 1meg : 180}
* overload and walking sinks, with a soft knee near 0 V so that they can't pull VOUT negative
bover vout 0 i={iover * min(1, max(0, (time - 45u) / 1u)) * min(1, max(v(vout), 0) / 0.3)}
bwalk vout 0 i={walk * ((iin - 2m) * min(1, max(0, (time - 15u) / 5u)) + 1m * max(v(servo), 0)) * min(1, max(v(vout), 0) / 0.3)}
* 1 mA per volt into 1 nF at 0.2 A/A gives a 5 us servo
* the servo stops at 3 V, so it can't wind up once the pass is off
bservo 0 servo i={walk * (time > 30u ? 1 : 0) * (v(servo) < 3 ? 1 : 0) * 0.2 * (i(vssp) - 0.2m)}
cservo servo 0 1n

* EN pulse, which replaces the one in common.spice
ven2 en2_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {ten_off} {vdd} {ten_off+10n} 0)
ren2 en2_src en2 1k

xdut vin vout vss vssp vref vofs clk en2 p5 p4 p3 p2 p1 p0 us tripped pg rdy vddl weave_shunt

.save v(vin) v(vout) v(tripped) v(xdut.pass_en) v(rdy) v(us) i(vssp)
* The flip-flops' storage nodes hold 1 to 4 fC against ngspice's default charge tolerance of 10 fC,
* and with it the flag's rising edge once reset the filter's count with the clock low. Event 2
* waits for a trip that only the count may cause, so it tightens the tolerance, at about twice
* the CPU time.
.option chgtol={event > 1.5 ? 1e-15 : 1e-14}
.ic v(servo)=0
.tran {50n/stepdiv} {tstop} uic

.meas tran vout_before avg v(vout) from=40u to=45u
.meas tran peak_after max v(vin) from=44u to={tstop}
.meas tran vin_end avg v(vin) from={tstop - 4u} to={tstop}
.meas tran tripped_end avg v(tripped) from={tstop - 4u} to={tstop}
.meas tran ishunt_min min i(vssp) from=40u to=70u
.meas tran pass_en_end avg v(xdut.pass_en) from={tstop - 4u} to={tstop}
.meas tran rdy_least min v(rdy) from=20u to={tstop}
* In event 2 the flag is up from about 36 us, and blanking ends near 74 us
.meas tran tripped_early max v(tripped) from=20u to=72u
* The pass must be off at the end, and a trip (events 1 and 2) latched, or the peak means nothing.
* Event 2 must trip through the filter after blanking with RDY high throughout, not through a
* brown-out.
.meas tran vin_peak param='pass_en_end > 0.5 ? 99 : (event > 0.5 ? (tripped_end > 1.0 ? (event > 1.5 ? (rdy_least > 1.0 && tripped_early < 0.5 ? peak_after : 99) : peak_after) : 99) : peak_after)'
.end
