* stab_ldo: LDO loop gain broken at FBT/FB, output capacitance swept from 2.2 to 4.7 nF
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

* loop break, forward side at the OTA input
vlg lg_fwd lg_ret dc 0 ac 0
ilg 0 lg_ret dc 0 ac 0

xdut vin vout vss vssp vref vofs pass_en us rdy vddl sg sg lg_fwd lg_ret pg weave_shunt_analog

* a guess toward the running state, since the clamped state with the bias off also solves
.nodeset v(vin)={2.2+100*iin} v(xdut.x)=2.2 v(rdy)=1.5

.control
set num_threads=1
op
let vout_op = v(vout)
let vin_op = v(vin)
print vout_op vin_op v(rdy)

* the margin counts only at a working operating point: VOUT in its 2% band and RDY high
set pm_worst = 1000
set pm_below_worst = 1000
if abs(v(vout) - 1.8) > 0.036
  set pm_worst = -999
  set pm_below_worst = -999
end
if v(rdy) < 1.0
  set pm_worst = -999
  set pm_below_worst = -999
end
foreach input 100p 4.7n
  alter cin $input
  foreach output 2.2n 4.7n
    alter cout $output
    alter vlg acmag=1
    alter ilg acmag=0
    ac dec 40 100 1g
    set lg_vplot = $curplot
    alter vlg acmag=0
    alter ilg acmag=1
    ac dec 40 100 1g
    set lg_iplot = $curplot
    source benches/loopgain.ngs
    echo "cin = $input cout = $output"
    print lg_fc lg_pm lg_pm_below
  end
end
let pm_deg = $pm_worst
let pm_below_fc_deg = $pm_below_worst
print pm_deg pm_below_fc_deg
.endc
.end
