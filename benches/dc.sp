* dc: weave_shunt from power-up to settled DC at iin and iload
.include ../spice/weave_shunt.spice
.param iin=0.012 iload=0.005
.param rload={1.8/max(iload, 1e-7)}
.param vline={2.2 + 100*iin}

.include common.spice
.include clock_burst.spice

* current line, rising to iin in 5 us
iline 0 vin pwl(0 0 5u {iin})
cin vin 0 1n

* output load
cout vout 0 2.2n
rload vout 0 {rload}

xdut vin vout vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 us tripped pg rdy vddl weave_shunt

.save v(vin) v(vout) i(vss) i(vssp) v(vddl) v(rdy) v(pg) v(xdut.pass_en) v(xdut.xanalog.x) v(us) v(tripped) v(xdut.xanalog.xldo.oto) v(xdut.xanalog.xldo.tail)
.save @m.xdut.xanalog.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xanalog.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xanalog.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
.tran {50n/stepdiv} 40u uic

* VOUT counts only with US low over the whole window, since a raised flag trips the module later
.meas tran vout_avg avg v(vout) from=36u to=40u
.meas tran us_excess max par('v(us) - 0.5 * v(vddl)') from=36u to=40u
.meas tran vout param='us_excess < 0 ? vout_avg : 0'
.meas tran vin_settled avg v(vin) from=36u to=40u
.meas tran vin_err_pct param='(vin_settled - vline) / vline * 100'
.meas tran iq_amps avg i(vss) from=36u to=40u
.meas tran iq_ua param='iq_amps * 1e6'
.meas tran ishunt_amps avg i(vssp) from=36u to=40u
.meas tran ishunt_ma param='ishunt_amps * 1e3'
.meas tran vddl avg v(vddl) from=36u to=40u
* no logic or comparator edge may move VDDL by more than 50 mV once RDY is up and EN released
.meas tran rdy_window find v(rdy) at=8.5u
.meas tran vddl_min min v(vddl) from=8.5u to=40u
.meas tran vddl_max max v(vddl) from=8.5u to=40u
.meas tran vddl_swing_mv param='(vddl_max - vddl_min) * 1e3'
.meas tran x_error_mv avg par('(v(xdut.xanalog.x) - v(vofs)) * 1e3') from=36u to=40u
.meas tran vin_peak max v(vin)
.meas tran vout_peak max v(vout)
.meas tran vin_min_after_en min v(vin) from={ten} to=40u
.meas tran ota_ceiling_mv avg par('(v(vin) - v(xdut.xanalog.xldo.oto)) * 1e3') from=36u to=40u
.meas tran ota_floor_mv avg par('(v(xdut.xanalog.xldo.oto) - v(xdut.xanalog.xldo.tail)) * 1e3') from=36u to=40u

* power good, low once the line is up until enable, and high at the settled output as a share of VDDL
.meas tran pg_before_en max v(pg) from=5u to={ten}
.meas tran pg_settled avg par('v(pg) / v(vddl)') from=36u to=40u

* pass current over each replica's, design values 250 (tracking) and 100 (sense)
.meas tran pass_amps avg @m.xdut.xanalog.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] from=36u to=40u
.meas tran tracking_amps avg @m.xdut.xanalog.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id] from=36u to=40u
.meas tran sense_amps avg @m.xdut.xanalog.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id] from=36u to=40u
.meas tran pass_over_tracking param='pass_amps / tracking_amps'
.meas tran pass_over_sense param='pass_amps / sense_amps'
.end
