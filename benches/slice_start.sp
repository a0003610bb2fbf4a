* slice_start: line ramped in 10 us, EN raised after it, domains enabled by the sequencer
.include ../spice/weave_shunt_slice.spice
.include common.spice
.include clock_running.spice
.param iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0 mode=0
.param ten=12u

iline 0 vin pwl(0 0 10u {iline})
cin vin 0 4.7n

* mode pin at the logic level
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k

* domain loads
cout0 vout0 0 4.7n
cout1 vout1 0 4.7n
cout2 vout2 0 4.7n
cout3 vout3 0 4.7n
rload0 vout0 0 {1.8/max(iload0, 1e-7)}
rload1 vout1 0 {1.8/max(iload1, 1e-7)}
rload2 vout2 0 {1.8/max(iload2, 1e-7)}
rload3 vout3 0 {1.8/max(iload3, 1e-7)}

xslice vin vss vssp vref vofs clk en mode p5 p4 p3 p2 p1 p0 vout0 vout1 vout2 vout3
+ pg0 pg1 pg2 pg3 tripped0 tripped1 tripped2 tripped3 done fault weave_shunt_slice

.save v(vin) v(vout0) v(vout1) v(vout2) v(vout3) v(pg0) v(pg1) v(pg2) v(pg3)
.save v(tripped0) v(tripped1) v(tripped2) v(tripped3) v(done) v(fault)
.save v(xslice.domain_en0) v(xslice.domain_en1) v(xslice.domain_en2) v(xslice.domain_en3)
.save v(xslice.vddl0) v(xslice.vddl1) v(xslice.vddl2) v(xslice.vddl3) v(en)

* A sequence that has not ended by 300 us has missed its 50 us per domain already.
* The step limit is 20 ns, as in share. At 50 ns module 0's EN synchroniser at fast_hot lost its
* state at a clock edge with EN, RDY and its input steady, and at 20 ns it held.
.tran {20n/stepdiv} 300u uic

* The run ends 10 us after DONE or FAULT rises (0.64 V is half the lowest VDDL), since the slice's
* CPU time grows with every simulated microsecond. Both are read only once EN is high, since EN
* low is the sequencer's reset and while VDDL0 comes up FAULT follows it part of the way (0.65 V
* at slow_cold as VDDL0 passes 1 V).
.control
stop when v(en) > 0.64
run
delete all
stop when v(done) > 0.64
stop when v(fault) > 0.64
resume
let start_stop = time[length(time) - 1]
if start_stop lt 299e-6
  let start_stop = start_stop + 10e-6
  delete all
  stop when time > $&start_stop
  resume
end
source benches/slice_start.ngs
rusage time totaltime
quit
.endc
.end
