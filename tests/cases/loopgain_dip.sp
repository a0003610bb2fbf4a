* known loop with a phase dip below crossover: A0/(1 + s/wp)^2 x L(s)^2, output resistance Ro into Rl || Cl
.param a0=330 fp=1k ro=20k rl=1meg

* loop input at lg_fwd, amplifier output at lg_ret
vlg lg_fwd lg_ret dc 0 ac 0
ilg 0 lg_ret dc 0 ac 0
rl lg_fwd 0 {rl}
cl lg_fwd 0 1p

* two poles at fp, the first with the DC gain
gamp 0 pole1 lg_fwd 0 1m
rpole1 pole1 0 {a0/1m}
cpole1 pole1 0 {1/(6.283185307*fp*a0/1m)}
gpole 0 pole2 pole1 0 1m
rpole2 pole2 0 1k
cpole2 pole2 0 {1/(6.283185307*fp*1k)}

* two lead networks, each a zero at 1/(2 pi 90k cz) and a pole ten times higher, with the
* divider's loss of 10 made up ahead of it
elead1 in1 0 pole2 0 10
rz1 in1 lead1 90k
cz1 in1 lead1 58.95p
rp1 lead1 0 10k
elead2 in2 0 lead1 0 10
rz2 in2 lead2 90k
cz2 in2 lead2 58.95p
rp2 lead2 0 10k

eout drive 0 lead2 0 -1
rout drive lg_ret {ro}

.control
set num_threads=1
set pm_worst = 1000
set pm_below_worst = 1000
foreach capacitance 58.95p 88.42p
  alter cz1 $capacitance
  alter cz2 $capacitance
  alter vlg acmag=1
  alter ilg acmag=0
  ac dec 200 10 10g
  set lg_vplot = $curplot
  alter vlg acmag=0
  alter ilg acmag=1
  ac dec 200 10 10g
  set lg_iplot = $curplot
  source benches/loopgain.ngs
  print lg_fc lg_pm lg_pm_below
end
let pm_deg = $pm_worst
let pm_below_fc_deg = $pm_below_worst
print pm_deg pm_below_fc_deg
.endc
.end
