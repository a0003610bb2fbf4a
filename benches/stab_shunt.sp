* stab_shunt: shunt loop gain broken at SGA/SG, output at 2.2 and 4.7 nF against input from 100 pF to 4.7 nF
.include ../spice/weave_shunt_analog.spice
.include common.spice
.include clock_running.spice
.param iin=0.012 iload=0

iline 0 vin dc {iin}
cin vin 0 100p
cout vout 0 2.2n
rload vout 0 {1.8/max(iload, 1e-7)}

* PASS_EN held high from VDDL, as the logic would
rpass vddl pass_en 1k

* loop break, forward side at the shunt gate
vlg lg_fwd lg_ret dc 0 ac 0
ilg 0 lg_ret dc 0 ac 0

xdut vin vout vss vssp vref vofs pass_en us rdy vddl lg_ret lg_fwd fb fb pg weave_shunt_analog

* a guess toward the running state, since the clamped state with the bias off also solves
.nodeset v(vin)={2.2+100*iin} v(xdut.x)=2.2 v(rdy)=1.5

.control
set num_threads=1
op
let vin_op = v(vin)
let vout_op = v(vout)
let x_error_mv = (v(xdut.x) - v(vofs)) * 1e3
let sg_op = v(lg_fwd)
let rdy_op = v(rdy)
let vddl_op = v(vddl)
print vin_op vout_op x_error_mv sg_op rdy_op vddl_op

* the margin counts only at a regulating operating point
let valid = 1
if abs(vout_op - 1.8) > 0.036
  echo "error: VOUT out of its 2% band at the operating point"
  let valid = 0
end
if rdy_op < 0.5 * vddl_op
  echo "error: RDY low at the operating point"
  let valid = 0
end
set valid = "$&valid"

set pm_worst = 1000
foreach output 2.2n 4.7n
  alter cout $output
  foreach input 100p 150p 220p 330p 470p 1n 2.2n 4.7n
    alter cin $input
    alter vlg acmag=1
    alter ilg acmag=0
    ac dec 40 100 1g
    set lg_vplot = $curplot
    alter vlg acmag=0
    alter ilg acmag=1
    ac dec 40 100 1g
    set lg_iplot = $curplot
    source benches/loopgain.ngs
    let fc_mhz = lg_fc / 1e6
    echo "case cout $output cin $input: crossover $&fc_mhz MHz, margin $&lg_pm deg"
    destroy $lg_vplot $lg_iplot
  end
end

let pm_deg = $pm_worst
if $valid = 0
  let pm_deg = -999
end
print pm_deg
.endc
.end
