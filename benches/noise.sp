* noise: output noise of the analog blocks at 12 mA input and 5 mA load, tt, and the thermal noise of one poly resistor of each kind
.include ../build/models/tt.spice
.include ../spice/weave_shunt_analog.spice
.include common.spice
.temp 27
* .noise refuses KLU in this ngspice, so the deck keeps the default sparse solver.
.option method=gear rshunt=1e9
.param vdd=1.8 iin=0.012 iload=0.005

* the analog blocks take no clock
vclk clk_src 0 0

* current line, the noise input
iline 0 vin dc {iin} ac 1
cin vin 0 1n

* a current-source load, so the load adds no noise of its own
cout vout 0 2.2n
iout vout 0 dc {iload}

* PASS_EN held high from VDDL, as the logic would
rpass vddl pass_en 1k

xdut vin vout vss vssp vref vofs pass_en us rdy vddl sg sg fb fb pg weave_shunt_analog

* resistors alone at 1 uA, for the thermal-noise check
ihigh 0 rhigh dc 1u ac 1
xhigh rhigh 0 0 sky130_fd_pr__res_high_po W=0.35 L=60 mult=1 m=1
ixhigh 0 rxhigh dc 1u ac 1
xxhigh rxhigh 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=60 mult=1 m=1

.nodeset v(vin)={2.2+100*iin} v(xdut.x)=2.2 v(rdy)=1.5

.control
set num_threads=1
* densities in V^2/Hz, so that a negative generator shows as such rather than as nan
set sqrnoise
op
let vin_op = v(vin)
let vout_op = v(vout)
let rdy_op = v(rdy)
let r_high = v(rhigh) / 1u
let r_xhigh = v(rxhigh) / 1u
print vin_op vout_op rdy_op r_high r_xhigh
set r_high = "$&r_high"
set r_xhigh = "$&r_xhigh"

* the noise counts only at a regulating operating point
if abs(vout_op - 1.8) > 0.036
  echo "error: VOUT out of its 2% band at the operating point"
  quit 1
end
if rdy_op < 1.0
  echo "error: RDY low at the operating point"
  quit 1
end

* each resistor's density at 10 kHz against 4kTR
noise v(rhigh) ihigh lin 1 10k 10k
let res_high_ratio = onoise_spectrum / (4 * boltz * (27 - kelvin) * $r_high)
print res_high_ratio
noise v(rxhigh) ixhigh lin 1 10k 10k
let res_xhigh_ratio = onoise_spectrum / (4 * boltz * (27 - kelvin) * $r_xhigh)
print res_xhigh_ratio

* output noise to 100 kHz, then to 10 MHz with every generator's spectrum written
noise v(vout) iline dec 20 10 100k 1
let noise_100k_uv = sqrt(onoise_total) * 1e6
print noise_100k_uv
noise v(vout) iline dec 20 10 10meg 1
let noise_10meg_uv = sqrt(onoise_total) * 1e6
print noise_10meg_uv
setplot previous
write noise.raw all
.endc
.end
