* startup: input ramped to 12 mA in 10 us, 4.7 nF on both nodes, enable at 20 us
.include ../spice/weave_shunt.spice
.include common.spice
.include clock_running.spice
.param iin=0.012 iload=0 cinput=4.7n
.param ten=20u

iline 0 vin pwl(0 0 10u {iin})
cin vin 0 {cinput}
cout vout 0 4.7n
rload vout 0 {1.8/max(iload, 1e-7)}

xdut vin vout vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 us tripped pg rdy vddl weave_shunt

.save v(vin) v(vout) v(tripped) v(rdy) v(xdut.pass_en)
.tran {50n/stepdiv} 70u uic

* settle_us is the last entry into the 2% band, and counts as never when the run ends outside it
.meas tran vout_end avg v(vout) from=66u to=70u
.meas tran band_entry when par('abs(v(vout) - 1.8)')=0.036 cross=last
.meas tran settle_us param='abs(vout_end - 1.8) < 0.036 ? band_entry * 1e6 : 1e3'
.meas tran vin_peak max v(vin)
.meas tran vin_low min v(vin) from=20u to=70u
.meas tran vout_peak max v(vout)
.meas tran vin_min_after_en min v(vin) from={ten} to=70u
.meas tran vout_before_en max v(vout) from=0 to={ten}
.meas tran rdy_us when v(rdy)=0.7 rise=1
.end
