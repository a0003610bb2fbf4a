* bias: weave_shunt fed by an input current ramp of 1 us or 1 ms, EN low, 100 pF at the input
.include ../spice/weave_shunt.spice
.include common.spice
.param ramp=1u iin=0.012
* EN stays low, so the logic sits in reset and the clock is held still to keep the 1 ms ramp short.
.param ten=1
vclk clk_src 0 0

iline 0 vin pwl(0 0 {ramp} {iin})
cin vin 0 100p
cout vout 0 2.2n
rload vout 0 1.8k

xdut vin vout vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 us tripped pg rdy vddl weave_shunt

.save v(vin) v(rdy) v(vddl)
* On the slow ramp VIN passes 2.4 V within the first 300 us even at slow_cold, and RDY follows
* within microseconds, so the run stops at 500 us
.param tstop={min(ramp + 20u, 500u)}
.tran {min(ramp/20, 1u)/stepdiv} {tstop} uic

.meas tran t_vin_up when v(vin)=2.4 rise=1
* The last rise counts, so an early glitch of RDY can't stand for the start, and RDY must still be high at the end.
.meas tran t_rdy when v(rdy)=0.7 rise=last
.meas tran vin_at_rdy find v(vin) when v(rdy)=0.7 rise=last
.meas tran rdy_end find v(rdy) at={tstop - 1u}
.meas tran vddl_end find v(vddl) at={tstop - 1u}
* RDY may rise before VIN reaches 2.4 V, which counts as no delay
.meas tran start_us param='rdy_end > 1.0 ? max(t_rdy - t_vin_up, 0) * 1e6 : 1e3'
.meas tran vin_peak max v(vin)
.end
