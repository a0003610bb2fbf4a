* known loop with a resonant bump: A0/(1 + s/wp) x (1 + k BP(s)), output resistance Ro into Rl || Cl
.param a0=1000 fp=10k ro=20k rl=1meg k=200 lbp=1u cbp=2.533p rbp=31416

* loop input at lg_fwd, amplifier output at lg_ret
vlg lg_fwd lg_ret dc 0 ac 0
ilg 0 lg_ret dc 0 ac 0
rl lg_fwd 0 {rl}
cl lg_fwd 0 1p
gamp 0 pole lg_fwd 0 1m
rpole pole 0 {a0/1m}
cpole pole 0 {1/(6.283185307*fp*a0/1m)}

* band-pass at 100 MHz, Q of 50, added to the pole's output
ebuf bin 0 pole 0 1
rbp bin bp {rbp}
lbp bp 0 {lbp}
cbp bp 0 {cbp}
esum1 s1 0 pole 0 1
esum2 sum s1 bp 0 {k}
eout drive 0 sum 0 -1
rout drive lg_ret {ro}

.control
set num_threads=1
set pm_worst = 1000
alter vlg acmag=1
alter ilg acmag=0
ac dec 200 10 10g
set lg_vplot = $curplot
alter vlg acmag=0
alter ilg acmag=1
ac dec 200 10 10g
set lg_iplot = $curplot
source benches/loopgain.ngs
print lg_fc lg_pm
let pm_deg = $pm_worst
print pm_deg
.endc
.end
