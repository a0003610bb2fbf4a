* shunt device and replicas, ratio against gate drive
.include ../../build/models/tt.spice
.include ../../build/xschem/shunt.spice
.param vin_dc=3.4

vin vin 0 {vin_dc}
vofs ofs 0 2.2
rofs ofs vofs 1k
vsg sg 0 1.5
vx rs 0 2.2
vus usr 0 2.0
vssp vssp 0 0
vss vss 0 0
xdut vin vss vssp vofs sg rs usr shunt

.control
set num_threads=1
foreach vtop 2.47 3.4 4.05
  alter vin dc = $vtop
  dc vsg 0.6 2.4 0.01
  let ims = i(vssp)
  let ratio_rs = -i(vx) / (ims + 1e-12)
  let ratio_us = -i(vus) / (ims + 1e-12)
  meas dc sg_4ma when ims=4e-3
  meas dc sg_16ma when ims=16e-3
  meas dc ratio_rs_1ma find ratio_rs when ims=1e-3
  meas dc ratio_rs_16ma find ratio_rs when ims=16e-3
  meas dc ratio_us_05ma find ratio_us when ims=0.5e-3
  meas dc dm_16ma find v(xdut.dm) when ims=16e-3
  meas dc ds_16ma find v(xdut.ds) when ims=16e-3
  let strap_mv = v(xdut.rdb) * 1e3
  let return_mv = v(xdut.ssb) * 1e3
  meas dc strap_mv_16ma find strap_mv when ims=16e-3
  meas dc return_mv_16ma find return_mv when ims=16e-3
  echo "vin = $vtop"
  print ims[60] ratio_rs[60] ratio_us[60]
end
.endc
.end
