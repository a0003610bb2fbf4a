* core_loop: shunt loop closed around shunt_core, X against VOFS and VIN against its line at the operating point
.include ../spice/weave_shunt_analog.spice
.include common.spice
.include clock_running.spice
.param iin=0.012 iload=0.002
.csparam vline={2.2 + 100*iin}

iline 0 vin dc {iin}
cin vin 0 100p
cout vout 0 2.2n
rload vout 0 {1.8/max(iload, 1e-7)}

* PASS_EN held high from VDDL, as the logic would
rpass vddl pass_en 1k

* SGA drives SG directly, and FBT drives FB
xdut vin vout vss vssp vref vofs pass_en us rdy vddl sg sg fb fb pg weave_shunt_analog

* a guess toward the running state, since the clamped state with the bias off also solves
.nodeset v(vin)={2.2+100*iin} v(xdut.x)=2.2 v(rdy)=1.5

.control
set num_threads=1
op
let vin_op = v(vin)
let vout_op = v(vout)
let x_error_mv = (v(xdut.x) - v(vofs)) * 1e3
let vin_err_pct = (vin_op - vline) / vline * 100
let rdy_op = v(rdy)
print vin_op vout_op rdy_op

* X and VIN count only at a regulating operating point
if abs(vout_op - 1.8) > 0.036
  let x_error_mv = 999
  let vin_err_pct = 999
end
if rdy_op < 0.5 * v(vddl)
  let x_error_mv = 999
  let vin_err_pct = 999
end
print x_error_mv vin_err_pct
.endc
.end
