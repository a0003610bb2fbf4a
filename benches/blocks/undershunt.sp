* under-shunt comparator on the shunt replica, falling and rising shunt current
.include ../../build/models/tt.spice
.include ../../build/xschem/shunt.spice
.include ../../build/xschem/undershunt.spice
.param vin_dc=2.6

vin vin 0 {vin_dc}
vofs ofs 0 2.2
rofs ofs vofs 1k
vref ref 0 1.2
rref ref vref 1k
vddl ddl 0 1.5
rddl ddl vddl 100
vx rs 0 2.2
vssp vssp 0 0
vss vss 0 0

* bias from unit diodes
inb vin nb 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
ipb pb 0 10u
xpb pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1

* gate ramp sweeps the shunt current from about 10 mA to zero and back at every corner
vsg sg 0 pwl(0 1.0 200u 0.4 400u 1.0)
xshunt vin vss vssp vofs sg rs usr shunt
xus vin vss vref vddl nb pb usr us undershunt
cus us 0 5f

.control
set num_threads=1
foreach vtop 2.6 3.4 4.05
  alter vin dc = $vtop
  tran 0.2u 400u
  let ishunt = i(vssp)
  meas tran trip_ma find ishunt when v(us)=0.75 rise=1
  meas tran release_ma find ishunt when v(us)=0.75 fall=1
  meas tran rus_max max v(xus.rus)
  let trip = trip_ma * 1000
  let release = release_ma * 1000
  echo "vin = $vtop"
  print trip release rus_max
end
.endc
.end
