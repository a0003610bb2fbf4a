* weave_shunt stand-in for the measure lines of dc and share: fixed output, flag and input resistance
.subckt weave_shunt vin vout vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 us tripped pg rdy vddl
+ params: rin=300 vout_level=1.8 us_rise=1 us_fall=2
rin vin vss {rin}
vout vout 0 {vout_level}
vddl vddl 0 1.5
vus us 0 pwl(0 0 {us_rise} 0 {us_rise + 10n} 1.5 {us_fall} 1.5 {us_fall + 10n} 0)
vrdy rdy 0 1.5
vpass pass_en 0 1.5
vtripped tripped 0 0
vpg pg 0 1.5
xanalog analog_stub
.ends

.subckt analog_stub
vx x 0 2.2
xldo ldo_stub
.ends

.subckt ldo_stub
voto oto 0 2.6
vtail tail 0 0.5
.ends
