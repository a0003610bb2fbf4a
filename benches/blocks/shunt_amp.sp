shunt_amp block testbench
.include ../../build/models/tt.spice
.include ../../build/xschem/shunt_amp.spice
.include ../../build/xschem/shunt.spice
.include ../../build/xschem/sense.spice

* Shunt and sense as in shunt_core, with RS on X
* The under-shunt replica drain is fed through a resistor.
.subckt plant vin sg x vofs rp
Xshunt vin 0 vssp vofs sg x usr shunt
Vsp vssp 0 0
Rusr vin usr 100k
Xsense vin 0 x rp sense
.ends

* Bias diodes fed by 10 uA from VIN
.subckt biasdiodes vin nb pb
Inb vin nb 10u
XNB nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ipb pb 0 10u
XPB pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

Vofs ofs 0 2.2

* Loop copy with series voltage injection
Iin_v 0 vin_v dc 12m
Cin_v vin_v 0 100p
Iload_v vin_v 0 dc 0
Irp_v vin_v rp_v dc 0
Xp_v vin_v sg_v x_v vofs_v rp_v plant
Xb_v vin_v nb_v pb_v biasdiodes
Rofs_v ofs vofs_v 1k
Vq_v vss_v 0 0
Xa_v vin_v vss_v vofs_v x_v sga_v nb_v pb_v shunt_amp
Vinj_v sg_v sga_v dc 0 ac 1

* Loop copy with shunt current injection
Iin_i 0 vin_i dc 12m
Cin_i vin_i 0 100p
Iload_i vin_i 0 dc 0
Irp_i vin_i rp_i dc 0
Xp_i vin_i sg_i x_i vofs_i rp_i plant
Xb_i vin_i nb_i pb_i biasdiodes
Rofs_i ofs vofs_i 1k
Xa_i vin_i 0 vofs_i x_i sga_i nb_i pb_i shunt_amp
Vinj_i sg_i sga_i dc 0 ac 0
Iinj_i 0 sg_i dc 0 ac 1

* Open loop at the lowest VIN
Vin_o vin_o 0 2.47
Vx_o xs_o 0 2.2
Rx_o xs_o x_o 1k
Xb_o vin_o nb_o pb_o biasdiodes
Rofs_o ofs vofs_o 1k
Xa_o vin_o 0 vofs_o x_o sga_o nb_o pb_o shunt_amp
Csg_o sga_o 0 5.5p

* probes for the mirror poles, zero except in their own AC run
Io_ng1 0 xa_o.ng1 dc 0 ac 0
Io_ng2 0 xa_o.ng2 dc 0 ac 0
Io_pg2 0 xa_o.pg2 dc 0 ac 0

* Output drive against a held SGA
Vin_c vin_c 0 3.4
Vx_c xs_c 0 1.6
Rx_c xs_c x_c 1k
Xb_c vin_c nb_c pb_c biasdiodes
Rofs_c ofs vofs_c 1k
Xa_c vin_c 0 vofs_c x_c sga_c nb_c pb_c shunt_amp
Vsga_c sga_c 0 1.3

* Bias off, SGA fed by a clamp stand-in through 10 kohm
Vin_z vin_z 0 3.4
Vx_z xs_z 0 2.6
Rx_z xs_z x_z 1k
Rnb_z nb_z 0 1meg
Rpb_z vin_z pb_z 1meg
Rofs_z ofs vofs_z 1k
Vq_z vss_z 0 0
Xa_z vin_z vss_z vofs_z x_z sga_z nb_z pb_z shunt_amp
Vcl_z cl_z 0 1.5
Rcl_z cl_z sga_z 10k

.nodeset v(vin_v)=3.4 v(vin_i)=3.4 v(x_v)=2.2 v(x_i)=2.2 v(sg_v)=1 v(sg_i)=1

.control
set num_threads=1

* accumulators, made before the first analysis so that every plot sees them
let pm_min = 1000
let fc_at_min = 0
let ncase = 0
let nok = 0
let fpc_min = 1e12
let ratio_max = 0
let vinerr_max = 0
let iload = 0
let gmp = 0
let gmn = 0
let ccs = 0
let fpc = 0
let isink = 0
let isource = 0
let isink_full = 0
let isource_full = 0

* input line and sense node, no load
foreach iin 4m 12m 16m
  alter iin_v dc = $iin
  alter iin_i dc = $iin
  op
  let target = 2.2 + 100 * $iin
  let vinerr = 100 * (v(vin_v) - target) / target
  let xerr = 1000 * (v(x_v) - v(vofs_v))
  let iq = 1e6 * i(vq_v)
  echo "vin_$iin = $&v(vin_v)"
  echo "vin_err_pct_$iin = $&vinerr"
  echo "x_minus_vofs_mv_$iin = $&xerr"
  echo "sg_$iin = $&v(sg_v)"
  echo "iq_ua_$iin = $&iq"
  if abs(vinerr) > vinerr_max
    let vinerr_max = abs(vinerr)
  end
end
echo "vin_err_pct_max = $&vinerr_max"

alter iin_v dc = 12m
alter iin_i dc = 12m
op
let iq_amp = 1e6 * i(vq_v)
echo "iq_ua = $&iq_amp"

* loop gain at SGA/SG, Middlebrook's voltage and current injection
* Both sides of the break are high impedance (cascode output, gate load), so
* the voltage injection alone would overstate the loop gain by far.
foreach iin 4m 12m 16m
  foreach sel 0 1
    foreach cin 100p 1n 4.7n
      let iload = $sel * 10m
      if $sel * 10m > $iin - 2m
        let iload = $iin - 2m
      end
      let irp = iload / 1000
      alter iin_v dc = $iin
      alter iin_i dc = $iin
      alter iload_v dc = $&iload
      alter iload_i dc = $&iload
      alter irp_v dc = $&irp
      alter irp_i dc = $&irp
      alter cin_v = $cin
      alter cin_i = $cin
      op
      let gmp = @m.xa_v.xm17.msky130_fd_pr__pfet_g5v0d10v5[gm]
      let gmn = @m.xa_v.xm18.msky130_fd_pr__nfet_g5v0d10v5[gm]
      let ccs = @c.xa_v.xc1.c1[capacitance] + @c.xa_v.xc2.c1[capacitance]
      let fpc = gmp / (2 * pi * ccs)
      if gmn < gmp
        let fpc = gmn / (2 * pi * ccs)
      end
      ac dec 20 0.01 1g
      let tv = -v(sga_v) / v(sg_v)
      let ti = i(vinj_i) / (1 - i(vinj_i))
      let t = (tv * ti - 1) / (tv + ti + 2)
      let tdb = db(t)
      let tph = 180 / pi * cph(t)
      let fc = -1
      let phc = -1000
      meas ac fc when tdb=0
      meas ac phc find tph when tdb=0
      let pm = 180 + phc
      let ncase = ncase + 1
      if fc > 0
        let nok = nok + 1
      end
      if pm < pm_min
        let pm_min = pm
        let fc_at_min = fc
      end
      if fpc < fpc_min
        let fpc_min = fpc
      end
      if fc / fpc > ratio_max
        let ratio_max = fc / fpc
      end
      let ilma = 1000 * iload
      let fcm = fc / 1e6
      let fpm = fpc / 1e6
      echo "stab iin=$iin iload_ma=$&ilma cin=$cin pm_deg=$&pm fc_mhz=$&fcm fcasc_mhz=$&fpm"
    end
  end
end

* a crossover that was not found leaves the sentinel and fails the figure
if nok < ncase
  echo "error: loop gain crossover not found in some cases"
  let pm_min = -999
end
let fcm = fc_at_min / 1e6
let fpm = fpc_min / 1e6
echo "pm_deg = $&pm_min"
echo "fc_at_pm_min_mhz = $&fcm"
echo "fcasc_min_mhz = $&fpm"
echo "fc_over_fcasc_max = $&ratio_max"

* headroom at VIN = 2.47 V, X at VOFS (drain-source voltage over Vdsat)
op
let head_m4 = abs(@m.xa_o.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa_o.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let head_m9 = @m.xa_o.xm9.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xa_o.xm9.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let head_m19 = @m.xa_o.xm19a.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xa_o.xm19a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let head_m14 = abs(@m.xa_o.xm14.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa_o.xm14.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let head_m16 = abs(@m.xa_o.xm16a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa_o.xm16a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "headroom_m4 = $&head_m4"
echo "headroom_m9 = $&head_m9"
echo "headroom_m19 = $&head_m19"
echo "headroom_m14 = $&head_m14"
echo "headroom_m16 = $&head_m16"

* cascode-source poles, gm of each cascode over the capacitance at its source
let c_np = @c.xa_o.xc1.c1[capacitance] + @c.xa_o.xc2.c1[capacitance]
let c_nn = @c.xa_o.xc3.c1[capacitance] + @c.xa_o.xc4.c1[capacitance]
let fp_np = @m.xa_o.xm17.msky130_fd_pr__pfet_g5v0d10v5[gm] / (2 * pi * c_np) / 1e6
let fp_nn = @m.xa_o.xm18.msky130_fd_pr__nfet_g5v0d10v5[gm] / (2 * pi * c_nn) / 1e6
echo "cascode_pole_np_mhz = $&fp_np"
echo "cascode_pole_nn_mhz = $&fp_nn"

* mirror poles: a test current into each mirror gate node, its impedance 3 dB down
foreach node ng1 ng2 pg2
  alter io_$node acmag=1
  ac dec 40 1e5 1e10
  let zdb = vdb(xa_o.$node)
  let z3 = zdb[0] - 3
  meas ac fpole when zdb=z3
  let fpole_mhz = fpole / 1e6
  echo "load_pole_mhz_$node = $&fpole_mhz"
  alter io_$node acmag=0
end

* output swing at VIN = 2.47 V
dc vx_o 2.1 2.3 0.001
meas dc sga_max find v(sga_o) at=2.23
meas dc sga_min find v(sga_o) at=2.17
meas dc x_at_top find v(x_o) when v(sga_o)=1.92
meas dc x_at_bottom find v(x_o) when v(sga_o)=0.3
let headroom = 2.47 - sga_max
let dxtop = 1000 * (x_at_top - 2.2)
let dxbot = 1000 * (x_at_bottom - 2.2)
echo "sga_max = $&sga_max"
echo "sga_min = $&sga_min"
echo "vin_minus_sga_max = $&headroom"
echo "x_err_at_sga_1v92_mv = $&dxtop"
echo "x_err_at_sga_0v3_mv = $&dxbot"

* output current into SGA held at 1.3 V, X 0.6 V and 1.2 V off VOFS
op
let isink = -1e6 * i(vsga_c)
alter vx_c dc = 2.8
op
let isource = 1e6 * i(vsga_c)
alter vx_c dc = 1.0
op
let isink_full = -1e6 * i(vsga_c)
alter vx_c dc = 3.4
op
let isource_full = 1e6 * i(vsga_c)
echo "sga_sink_ua = $&isink"
echo "sga_source_ua = $&isource"
echo "sga_sink_full_ua = $&isink_full"
echo "sga_source_full_ua = $&isource_full"

* bias off
let iq_off = 1e6 * i(vq_z)
let sga_off = v(sga_z)
echo "iq_off_ua = $&iq_off"
echo "sga_with_bias_off = $&sga_off"
.endc
.end
