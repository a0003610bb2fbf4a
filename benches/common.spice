* bench sources shared by the weave_shunt benches
.param ten=8u clk_level={vdd}
* step limit divider, 10 for the step-convergence runs of make stepcheck
.param stepdiv=1

* supplies and their ammeters
vss vss 0 0
vssp vssp 0 0

* references through their source impedances
vref ref 0 1.2
rref ref vref 1k
vofs ofs 0 2.2
rofs ofs vofs 1k

* clock through its source impedance, from clock_running.spice or clock_burst.spice
rclk clk_src clk 100

* enable at the logic level, with a real edge
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_src en 1k

* persistence strapped to 8 cycles
vhi hi 0 {vdd}
rp5 vss p5 10k
rp4 vss p4 10k
rp3 hi p3 10k
rp2 vss p2 10k
rp1 vss p1 10k
rp0 vss p0 10k
