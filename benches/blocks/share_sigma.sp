share_sigma block testbench
* Models, temperature and seed come from tools/share_sigma.py, which runs this deck once a seed.
.include corner.spice
.include ../../build/xschem/ldo.spice
.include ../../build/xschem/shunt_amp.spice
.include ../../build/xschem/sense.spice
.include ../../build/xschem/shunt.spice
.option wnflag=1

* one module of two on 20 mA with 4 mA load each
.param vin_op=3.15

* bias diodes fed by 10 uA
.subckt biasdiodes vin nb pb
inb vin nb 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ipb pb 0 10u
xpb pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

* pass and its replica, RP held near the fold's input level
vinp vinp 0 {vin_op}
vrefp vrefp 0 1.2
vddlp vddlp 0 1.5
rpenp vddlp penp 1k
xbp vinp nbp pbp biasdiodes
iloadp voutp 0 4m
coutp voutp 0 2.2n
vrp rpp 0 1.25
xldo vinp 0 voutp vrefp fbp fbp penp vddlp nbp pbp rpp ldo

* amplifier, X swept against VOFS with SGA held at the shunt gate level
vina vina 0 {vin_op}
vofsa vofsa 0 2.2
vxa xa 0 2.2
vsga sgaa 0 1.25
xba vina nba pba biasdiodes
xamp vina 0 vofsa xa sgaa nba pba shunt_amp

* fold and R3, X held at VOFS
vins vins 0 {vin_op}
vxs xs 0 2.2
irps vins rps 0
xsense vins 0 xs rps sense

* shunt device and its sense replica at the shunt current
vinh vinh 0 {vin_op}
vofsh vofsh 0 2.2
vsg sgh 0 1.3
vrs rsh 0 2.2
vssph vssph 0 0
rusrh vinh usrh 100k
xshunt vinh 0 vssph vofsh sgh rsh usrh shunt

.control
set num_threads=1
let vin_op = 3.15
let ishunt = 5.3m
let r3_nominal = 10k
op
let ipass = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
let ratio_pass = i(vrp) * 100 / ipass
let d_pass_mv = 1000 * r3_nominal * ipass / 100 * (ratio_pass - 1)
let ipass_ma = 1000 * ipass
echo "ipass_ma = $&ipass_ma"
echo "pass_ratio = $&ratio_pass"
echo "d_pass_mv = $&d_pass_mv"
let ir3 = i(vxs)
let ir3_ua = 1e6 * ir3
echo "ir3_ua = $&ir3_ua"
let d_r3_mv = 1000 * ((vin_op - 2.2) - ir3 * r3_nominal)
echo "d_r3_mv = $&d_r3_mv"
set ir3 = "$&ir3"
set r3_nominal = "$&r3_nominal"
set ishunt = "$&ishunt"
set ipass = "$&ipass"
set d_pass_mv = "$&d_pass_mv"
set d_r3_mv = "$&d_r3_mv"

* fold ratio at the share point
let ifold = $ipass / 100
alter irps dc = $&ifold
op
let ratio_fold = ($ir3 - i(vxs)) / ($ipass / 100)
let d_fold_mv = 1000 * $r3_nominal * $ipass / 100 * (ratio_fold - 1)
echo "fold_ratio = $&ratio_fold"
echo "d_fold_mv = $&d_fold_mv"
set d_fold_mv = "$&d_fold_mv"

* shunt gate that gives the shunt current
dc vsg 0.9 1.7 0.01
meas dc sg_op when i(vssph)=$ishunt
alter vsg dc = $&sg_op
op
let ims = i(vssph) - (-i(vrs))
let ratio_shunt = -i(vrs) * 100 / ims
let d_shunt_mv = 1000 * $r3_nominal * ims / 100 * (ratio_shunt - 1)
echo "shunt_ratio = $&ratio_shunt"
echo "d_shunt_mv = $&d_shunt_mv"
set d_shunt_mv = "$&d_shunt_mv"

* amplifier offset: X at which the output current into SGA is zero
dc vxa 2.0 2.4 0.001
meas dc x_balance when i(vsga)=0
let d_amp_mv = 1000 * (x_balance - 2.2)
echo "d_amp_mv = $&d_amp_mv"

let d_total_mv = $d_pass_mv + d_amp_mv + $d_fold_mv + $d_shunt_mv + $d_r3_mv
echo "d_total_mv = $&d_total_mv"
quit
.endc
.end
