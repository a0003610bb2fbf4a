* slice_dc: the slice from power-up to settled DC, every domain enabled at once
.include ../spice/weave_shunt_slice.spice
.include common.spice
.include clock_burst.spice
.param iline=0.048 iload0=0.008 iload1=0.005 iload2=0.002 iload3=0 mode=1

iline 0 vin pwl(0 0 5u {iline})
cin vin 0 1n

* mode pin at the logic level
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k

* domain loads
cout0 vout0 0 2.2n
cout1 vout1 0 2.2n
cout2 vout2 0 2.2n
cout3 vout3 0 2.2n
rload0 vout0 0 {1.8/max(iload0, 1e-7)}
rload1 vout1 0 {1.8/max(iload1, 1e-7)}
rload2 vout2 0 {1.8/max(iload2, 1e-7)}
rload3 vout3 0 {1.8/max(iload3, 1e-7)}

xslice vin vss vssp vref vofs clk en mode p5 p4 p3 p2 p1 p0 vout0 vout1 vout2 vout3
+ pg0 pg1 pg2 pg3 tripped0 tripped1 tripped2 tripped3 done fault weave_shunt_slice

.save v(vin) v(vout0) v(vout1) v(vout2) v(vout3)
.save v(xslice.us0) v(xslice.us1) v(xslice.us2) v(xslice.us3)
.save v(xslice.vddl0) v(xslice.vddl1) v(xslice.vddl2) v(xslice.vddl3)
.save @r.xslice.rstrap0[i] @r.xslice.rstrap1[i] @r.xslice.rstrap2[i] @r.xslice.rstrap3[i]
* Four regulators starting together, as in share, so the step is limited to 20 ns.
.tran {20n/stepdiv} 40u uic

* each module's input current, as the current of its strap
.meas tran iin0 avg @r.xslice.rstrap0[i] from=36u to=40u
.meas tran iin1 avg @r.xslice.rstrap1[i] from=36u to=40u
.meas tran iin2 avg @r.xslice.rstrap2[i] from=36u to=40u
.meas tran iin3 avg @r.xslice.rstrap3[i] from=36u to=40u
.meas tran iin_sum param='iin0 + iin1 + iin2 + iin3'
.meas tran strap_sum_err_pct param='(iin_sum - iline) / iline * 100'
.meas tran share_pct param='max(max(abs(iin0 - iline/4), abs(iin1 - iline/4)), max(abs(iin2 - iline/4), abs(iin3 - iline/4))) / (iline/4) * 100'

.meas tran vout0_end avg v(vout0) from=36u to=40u
.meas tran vout1_end avg v(vout1) from=36u to=40u
.meas tran vout2_end avg v(vout2) from=36u to=40u
.meas tran vout3_end avg v(vout3) from=36u to=40u
.meas tran us0_excess max par('v(xslice.us0) - 0.5 * v(xslice.vddl0)') from=36u to=40u
.meas tran us1_excess max par('v(xslice.us1) - 0.5 * v(xslice.vddl1)') from=36u to=40u
.meas tran us2_excess max par('v(xslice.us2) - 0.5 * v(xslice.vddl2)') from=36u to=40u
.meas tran us3_excess max par('v(xslice.us3) - 0.5 * v(xslice.vddl3)') from=36u to=40u

* Modules that are all off still split the line evenly, so the figures count only with every output
* in band and every under-shunt flag low. The straps must also carry the whole line, which
* proves their currents read as each module's input current.
.meas tran in_band param='abs(vout0_end - 1.8) < 0.036 && abs(vout1_end - 1.8) < 0.036 && abs(vout2_end - 1.8) < 0.036 && abs(vout3_end - 1.8) < 0.036'
.meas tran flags_low param='us0_excess < 0 && us1_excess < 0 && us2_excess < 0 && us3_excess < 0'
.meas tran straps_whole param='abs(strap_sum_err_pct) < 0.5'
.meas tran err_pct param='in_band && flags_low && straps_whole ? share_pct : 1e3'

.meas tran vin_settled avg v(vin) from=36u to=40u
.meas tran vin_line param='2.2 + 25 * iline'
.meas tran vin_err_raw_pct param='(vin_settled - vin_line) / vin_line * 100'
.meas tran vin_err_pct param='in_band && flags_low ? vin_err_raw_pct : 1e3'
.meas tran vin_peak max v(vin)
.end
