LDO block testbench
* LDO_CORNER names the models and temperature, for example LDO_CORNER=corners/fs_27.spice,
* run from this folder (make build/models/fs.spice and sf.spice first for the skewed corners).
* The corner files are named apart from the model files: a corner file called fs.spice made
* ngspice run out of memory on this machine, which looked like its include search recursing.
.include $LDO_CORNER
.include ../../build/xschem/ldo.spice

* the kit's ngspice set-up bins transistors by finger width
.option wnflag=1

* input line
* The shunt loop is a behavioural sink that holds VIN on 2.2 V + 100 ohm x Iin
* and lets it fall once the LDO takes more than Iin.
viin iinv 0 dc 12m
bin 0 vin i = v(iinv)
bshunt vin 0 i = max(0, v(vin) - 2.2 - 100*v(iinv))
cin vin 0 100p

* references and bias
vref vref_src 0 dc 1.2
rref vref_src vref 1k
vddl vddl_src 0 dc 1.5
rddl vddl_src vddl 100
inb vin nb dc 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ipb pb 0 dc 10u
xpb pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pass enable, steady high or a rising or falling edge at 2 us
vsteady steady 0 dc 1
vrising rising 0 dc 0
vfalling falling 0 dc 0
vup up 0 dc 0 pulse(0 1.5 2u 10n 10n 1 2)
vdown down 0 dc 1.5 pulse(1.5 0 2u 10n 10n 1 2)
bpen pen_src 0 v = 1.5*v(steady) + v(rising)*v(up) + v(falling)*v(down)
rpen pen_src pass_en 1k

* RP held at the fold's input level
vrp rp 0 dc 1.25

* loads
rload vout 0 1g
iload vout 0 dc 0
vstepon stepon 0 dc 0
vstep stepi 0 dc 1m pwl(0 1m 5u 1m 6u 9m 30u 9m 31u 1m)
bstep vout 0 i = v(stepon)*v(stepi)
cout vout 0 2.2n

* loop break, a zero source except in the loop-gain runs
vinj fbt fb dc 0 ac 0
iinj 0 fb dc 0 ac 0

* input ammeter and admittance drive
vinm vin vin_ldo dc 0
iyin 0 vin dc 0 ac 0

vssm vss 0 dc 0
xldo vin_ldo vss vout vref fb fbt pass_en vddl nb pb rp ldo

.control
set num_threads=1
option klu

* operating points
alter @viin[dc] = 12m
alter rload = 1g
op
let vout_12ma_0ma = v(vout)
let vin_12ma_0ma = v(vin)
let oto_12ma_0ma = v(xldo.oto)
let oto_ceiling_margin_12ma_0ma = v(vin) - v(xldo.oto)
let oto_floor_margin_12ma_0ma = v(xldo.oto) - v(xldo.tail)
let pg_12ma_0ma = v(xldo.pg)
let pg_ceiling_margin_12ma_0ma = v(vin) - v(xldo.pg)
let iq_ua_12ma_0ma = i(vssm)*1e6
let rp_ratio_12ma_0ma = i(vrp)/(@m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/100)
let tail_headroom_12ma_0ma = v(xldo.tail) - @m.xldo.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_headroom_12ma_0ma = v(vin) - v(xldo.oto) - abs(@m.xldo.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let swm_below_vin_12ma_0ma = v(vin) - v(xldo.swm)
echo "vout_12ma_0ma = $&vout_12ma_0ma"
echo "vin_12ma_0ma = $&vin_12ma_0ma"
echo "oto_12ma_0ma = $&oto_12ma_0ma"
echo "oto_ceiling_margin_12ma_0ma = $&oto_ceiling_margin_12ma_0ma"
echo "oto_floor_margin_12ma_0ma = $&oto_floor_margin_12ma_0ma"
echo "pg_12ma_0ma = $&pg_12ma_0ma"
echo "pg_ceiling_margin_12ma_0ma = $&pg_ceiling_margin_12ma_0ma"
echo "iq_ua_12ma_0ma = $&iq_ua_12ma_0ma"
echo "rp_ratio_12ma_0ma = $&rp_ratio_12ma_0ma"
echo "tail_headroom_12ma_0ma = $&tail_headroom_12ma_0ma"
echo "mirror_headroom_12ma_0ma = $&mirror_headroom_12ma_0ma"
echo "swm_below_vin_12ma_0ma = $&swm_below_vin_12ma_0ma"
let pass_over_tracking_12ma_0ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_over_sense_12ma_0ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
let fictive_ua_12ma_0ma = @m.xldo.xmfl.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let follower_ua_12ma_0ma = @m.xldo.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "pass_over_tracking_12ma_0ma = $&pass_over_tracking_12ma_0ma"
echo "pass_over_sense_12ma_0ma = $&pass_over_sense_12ma_0ma"
echo "fictive_ua_12ma_0ma = $&fictive_ua_12ma_0ma"
echo "follower_ua_12ma_0ma = $&follower_ua_12ma_0ma"

alter @viin[dc] = 12m
alter rload = 360
op
let vout_12ma_5ma = v(vout)
let vin_12ma_5ma = v(vin)
let oto_12ma_5ma = v(xldo.oto)
let oto_ceiling_margin_12ma_5ma = v(vin) - v(xldo.oto)
let oto_floor_margin_12ma_5ma = v(xldo.oto) - v(xldo.tail)
let pg_12ma_5ma = v(xldo.pg)
let pg_ceiling_margin_12ma_5ma = v(vin) - v(xldo.pg)
let iq_ua_12ma_5ma = i(vssm)*1e6
let rp_ratio_12ma_5ma = i(vrp)/(@m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/100)
let tail_headroom_12ma_5ma = v(xldo.tail) - @m.xldo.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_headroom_12ma_5ma = v(vin) - v(xldo.oto) - abs(@m.xldo.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let swm_below_vin_12ma_5ma = v(vin) - v(xldo.swm)
echo "vout_12ma_5ma = $&vout_12ma_5ma"
echo "vin_12ma_5ma = $&vin_12ma_5ma"
echo "oto_12ma_5ma = $&oto_12ma_5ma"
echo "oto_ceiling_margin_12ma_5ma = $&oto_ceiling_margin_12ma_5ma"
echo "oto_floor_margin_12ma_5ma = $&oto_floor_margin_12ma_5ma"
echo "pg_12ma_5ma = $&pg_12ma_5ma"
echo "pg_ceiling_margin_12ma_5ma = $&pg_ceiling_margin_12ma_5ma"
echo "iq_ua_12ma_5ma = $&iq_ua_12ma_5ma"
echo "rp_ratio_12ma_5ma = $&rp_ratio_12ma_5ma"
echo "tail_headroom_12ma_5ma = $&tail_headroom_12ma_5ma"
echo "mirror_headroom_12ma_5ma = $&mirror_headroom_12ma_5ma"
echo "swm_below_vin_12ma_5ma = $&swm_below_vin_12ma_5ma"
let pass_over_tracking_12ma_5ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_over_sense_12ma_5ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
let fictive_ua_12ma_5ma = @m.xldo.xmfl.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let follower_ua_12ma_5ma = @m.xldo.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "pass_over_tracking_12ma_5ma = $&pass_over_tracking_12ma_5ma"
echo "pass_over_sense_12ma_5ma = $&pass_over_sense_12ma_5ma"
echo "fictive_ua_12ma_5ma = $&fictive_ua_12ma_5ma"
echo "follower_ua_12ma_5ma = $&follower_ua_12ma_5ma"

alter @viin[dc] = 12m
alter rload = 180
op
let vout_12ma_10ma = v(vout)
let vin_12ma_10ma = v(vin)
let oto_12ma_10ma = v(xldo.oto)
let oto_ceiling_margin_12ma_10ma = v(vin) - v(xldo.oto)
let oto_floor_margin_12ma_10ma = v(xldo.oto) - v(xldo.tail)
let pg_12ma_10ma = v(xldo.pg)
let pg_ceiling_margin_12ma_10ma = v(vin) - v(xldo.pg)
let iq_ua_12ma_10ma = i(vssm)*1e6
let rp_ratio_12ma_10ma = i(vrp)/(@m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/100)
let tail_headroom_12ma_10ma = v(xldo.tail) - @m.xldo.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_headroom_12ma_10ma = v(vin) - v(xldo.oto) - abs(@m.xldo.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let swm_below_vin_12ma_10ma = v(vin) - v(xldo.swm)
echo "vout_12ma_10ma = $&vout_12ma_10ma"
echo "vin_12ma_10ma = $&vin_12ma_10ma"
echo "oto_12ma_10ma = $&oto_12ma_10ma"
echo "oto_ceiling_margin_12ma_10ma = $&oto_ceiling_margin_12ma_10ma"
echo "oto_floor_margin_12ma_10ma = $&oto_floor_margin_12ma_10ma"
echo "pg_12ma_10ma = $&pg_12ma_10ma"
echo "pg_ceiling_margin_12ma_10ma = $&pg_ceiling_margin_12ma_10ma"
echo "iq_ua_12ma_10ma = $&iq_ua_12ma_10ma"
echo "rp_ratio_12ma_10ma = $&rp_ratio_12ma_10ma"
echo "tail_headroom_12ma_10ma = $&tail_headroom_12ma_10ma"
echo "mirror_headroom_12ma_10ma = $&mirror_headroom_12ma_10ma"
echo "swm_below_vin_12ma_10ma = $&swm_below_vin_12ma_10ma"
let pass_over_tracking_12ma_10ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_over_sense_12ma_10ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
let fictive_ua_12ma_10ma = @m.xldo.xmfl.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let follower_ua_12ma_10ma = @m.xldo.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "pass_over_tracking_12ma_10ma = $&pass_over_tracking_12ma_10ma"
echo "pass_over_sense_12ma_10ma = $&pass_over_sense_12ma_10ma"
echo "fictive_ua_12ma_10ma = $&fictive_ua_12ma_10ma"
echo "follower_ua_12ma_10ma = $&follower_ua_12ma_10ma"

alter @viin[dc] = 4m
alter rload = 900
op
let vout_4ma_2ma = v(vout)
let vin_4ma_2ma = v(vin)
let oto_4ma_2ma = v(xldo.oto)
let oto_ceiling_margin_4ma_2ma = v(vin) - v(xldo.oto)
let oto_floor_margin_4ma_2ma = v(xldo.oto) - v(xldo.tail)
let pg_4ma_2ma = v(xldo.pg)
let pg_ceiling_margin_4ma_2ma = v(vin) - v(xldo.pg)
let iq_ua_4ma_2ma = i(vssm)*1e6
let rp_ratio_4ma_2ma = i(vrp)/(@m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/100)
let tail_headroom_4ma_2ma = v(xldo.tail) - @m.xldo.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_headroom_4ma_2ma = v(vin) - v(xldo.oto) - abs(@m.xldo.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let swm_below_vin_4ma_2ma = v(vin) - v(xldo.swm)
echo "vout_4ma_2ma = $&vout_4ma_2ma"
echo "vin_4ma_2ma = $&vin_4ma_2ma"
echo "oto_4ma_2ma = $&oto_4ma_2ma"
echo "oto_ceiling_margin_4ma_2ma = $&oto_ceiling_margin_4ma_2ma"
echo "oto_floor_margin_4ma_2ma = $&oto_floor_margin_4ma_2ma"
echo "pg_4ma_2ma = $&pg_4ma_2ma"
echo "pg_ceiling_margin_4ma_2ma = $&pg_ceiling_margin_4ma_2ma"
echo "iq_ua_4ma_2ma = $&iq_ua_4ma_2ma"
echo "rp_ratio_4ma_2ma = $&rp_ratio_4ma_2ma"
echo "tail_headroom_4ma_2ma = $&tail_headroom_4ma_2ma"
echo "mirror_headroom_4ma_2ma = $&mirror_headroom_4ma_2ma"
echo "swm_below_vin_4ma_2ma = $&swm_below_vin_4ma_2ma"
let pass_over_tracking_4ma_2ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_over_sense_4ma_2ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
let fictive_ua_4ma_2ma = @m.xldo.xmfl.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let follower_ua_4ma_2ma = @m.xldo.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "pass_over_tracking_4ma_2ma = $&pass_over_tracking_4ma_2ma"
echo "pass_over_sense_4ma_2ma = $&pass_over_sense_4ma_2ma"
echo "fictive_ua_4ma_2ma = $&fictive_ua_4ma_2ma"
echo "follower_ua_4ma_2ma = $&follower_ua_4ma_2ma"

alter @viin[dc] = 2.7m
alter rload = 900
op
let vout_2p7ma_2ma = v(vout)
let vin_2p7ma_2ma = v(vin)
let oto_2p7ma_2ma = v(xldo.oto)
let oto_ceiling_margin_2p7ma_2ma = v(vin) - v(xldo.oto)
let oto_floor_margin_2p7ma_2ma = v(xldo.oto) - v(xldo.tail)
let pg_2p7ma_2ma = v(xldo.pg)
let pg_ceiling_margin_2p7ma_2ma = v(vin) - v(xldo.pg)
let iq_ua_2p7ma_2ma = i(vssm)*1e6
let rp_ratio_2p7ma_2ma = i(vrp)/(@m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/100)
let tail_headroom_2p7ma_2ma = v(xldo.tail) - @m.xldo.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_headroom_2p7ma_2ma = v(vin) - v(xldo.oto) - abs(@m.xldo.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let swm_below_vin_2p7ma_2ma = v(vin) - v(xldo.swm)
echo "vout_2p7ma_2ma = $&vout_2p7ma_2ma"
echo "vin_2p7ma_2ma = $&vin_2p7ma_2ma"
echo "oto_2p7ma_2ma = $&oto_2p7ma_2ma"
echo "oto_ceiling_margin_2p7ma_2ma = $&oto_ceiling_margin_2p7ma_2ma"
echo "oto_floor_margin_2p7ma_2ma = $&oto_floor_margin_2p7ma_2ma"
echo "pg_2p7ma_2ma = $&pg_2p7ma_2ma"
echo "pg_ceiling_margin_2p7ma_2ma = $&pg_ceiling_margin_2p7ma_2ma"
echo "iq_ua_2p7ma_2ma = $&iq_ua_2p7ma_2ma"
echo "rp_ratio_2p7ma_2ma = $&rp_ratio_2p7ma_2ma"
echo "tail_headroom_2p7ma_2ma = $&tail_headroom_2p7ma_2ma"
echo "mirror_headroom_2p7ma_2ma = $&mirror_headroom_2p7ma_2ma"
echo "swm_below_vin_2p7ma_2ma = $&swm_below_vin_2p7ma_2ma"
let pass_over_tracking_2p7ma_2ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_over_sense_2p7ma_2ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
let fictive_ua_2p7ma_2ma = @m.xldo.xmfl.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let follower_ua_2p7ma_2ma = @m.xldo.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "pass_over_tracking_2p7ma_2ma = $&pass_over_tracking_2p7ma_2ma"
echo "pass_over_sense_2p7ma_2ma = $&pass_over_sense_2p7ma_2ma"
echo "fictive_ua_2p7ma_2ma = $&fictive_ua_2p7ma_2ma"
echo "follower_ua_2p7ma_2ma = $&follower_ua_2p7ma_2ma"

alter @viin[dc] = 16m
alter rload = 1g
op
let vout_16ma_0ma = v(vout)
let vin_16ma_0ma = v(vin)
let oto_16ma_0ma = v(xldo.oto)
let oto_ceiling_margin_16ma_0ma = v(vin) - v(xldo.oto)
let oto_floor_margin_16ma_0ma = v(xldo.oto) - v(xldo.tail)
let pg_16ma_0ma = v(xldo.pg)
let pg_ceiling_margin_16ma_0ma = v(vin) - v(xldo.pg)
let iq_ua_16ma_0ma = i(vssm)*1e6
let rp_ratio_16ma_0ma = i(vrp)/(@m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/100)
let tail_headroom_16ma_0ma = v(xldo.tail) - @m.xldo.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_headroom_16ma_0ma = v(vin) - v(xldo.oto) - abs(@m.xldo.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let swm_below_vin_16ma_0ma = v(vin) - v(xldo.swm)
echo "vout_16ma_0ma = $&vout_16ma_0ma"
echo "vin_16ma_0ma = $&vin_16ma_0ma"
echo "oto_16ma_0ma = $&oto_16ma_0ma"
echo "oto_ceiling_margin_16ma_0ma = $&oto_ceiling_margin_16ma_0ma"
echo "oto_floor_margin_16ma_0ma = $&oto_floor_margin_16ma_0ma"
echo "pg_16ma_0ma = $&pg_16ma_0ma"
echo "pg_ceiling_margin_16ma_0ma = $&pg_ceiling_margin_16ma_0ma"
echo "iq_ua_16ma_0ma = $&iq_ua_16ma_0ma"
echo "rp_ratio_16ma_0ma = $&rp_ratio_16ma_0ma"
echo "tail_headroom_16ma_0ma = $&tail_headroom_16ma_0ma"
echo "mirror_headroom_16ma_0ma = $&mirror_headroom_16ma_0ma"
echo "swm_below_vin_16ma_0ma = $&swm_below_vin_16ma_0ma"
let pass_over_tracking_16ma_0ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_over_sense_16ma_0ma = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xldo.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
let fictive_ua_16ma_0ma = @m.xldo.xmfl.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let follower_ua_16ma_0ma = @m.xldo.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "pass_over_tracking_16ma_0ma = $&pass_over_tracking_16ma_0ma"
echo "pass_over_sense_16ma_0ma = $&pass_over_sense_16ma_0ma"
echo "fictive_ua_16ma_0ma = $&fictive_ua_16ma_0ma"
echo "follower_ua_16ma_0ma = $&follower_ua_16ma_0ma"

* output resistance from 1 to 9 mA
alter @viin[dc] = 12m
alter rload = 1g
dc iload 1m 9m 8m
let rout_ohm = (v(vout)[0] - v(vout)[1])/8m
echo "rout_ohm = $&rout_ohm"

* loop gain by voltage and current injection at FB/FBT
* Each case is its own plot, so the least margin is carried in a variable.
alter cout = 2.2n
alter rload = 1g
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
set vplot_2n2_0ma = $curplot
let tv = -v(fb)/v(fbt)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let iy = -i(vinj)
let ti = -(iy - 1)/iy
let t = ({$vplot_2n2_0ma}.tv*ti - 1)/({$vplot_2n2_0ma}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_2n2_0ma when tmag=1 fall=1
meas ac phase_2n2_0ma find tph at=fc_2n2_0ma
meas ac fnext_2n2_0ma when tph=-135 cross=last
meas ac loopgain_dc_2n2_0ma find tmag at=10
let pm_deg_2n2_0ma = 180 + phase_2n2_0ma
let fc_mhz_2n2_0ma = fc_2n2_0ma/1e6
let fnext_mhz_2n2_0ma = fnext_2n2_0ma/1e6
echo "pm_deg_2n2_0ma = $&pm_deg_2n2_0ma"
echo "fc_mhz_2n2_0ma = $&fc_mhz_2n2_0ma"
echo "fnext_mhz_2n2_0ma = $&fnext_mhz_2n2_0ma"
echo "loopgain_dc_2n2_0ma = $&loopgain_dc_2n2_0ma"
* least margin wherever the loop gain is above one, below the crossover too
let above_2n2_0ma = tmag gt 1
let pm_below_2n2_0ma = vecmin(above_2n2_0ma*(180 + tph) + (1 - above_2n2_0ma)*1000)
echo "pm_below_deg_2n2_0ma = $&pm_below_2n2_0ma"
set pm_least = "$&pm_deg_2n2_0ma"

alter cout = 2.2n
alter rload = 900
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
set vplot_2n2_2ma = $curplot
let tv = -v(fb)/v(fbt)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let iy = -i(vinj)
let ti = -(iy - 1)/iy
let t = ({$vplot_2n2_2ma}.tv*ti - 1)/({$vplot_2n2_2ma}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_2n2_2ma when tmag=1 fall=1
meas ac phase_2n2_2ma find tph at=fc_2n2_2ma
meas ac fnext_2n2_2ma when tph=-135 cross=last
meas ac loopgain_dc_2n2_2ma find tmag at=10
let pm_deg_2n2_2ma = 180 + phase_2n2_2ma
let fc_mhz_2n2_2ma = fc_2n2_2ma/1e6
let fnext_mhz_2n2_2ma = fnext_2n2_2ma/1e6
echo "pm_deg_2n2_2ma = $&pm_deg_2n2_2ma"
echo "fc_mhz_2n2_2ma = $&fc_mhz_2n2_2ma"
echo "fnext_mhz_2n2_2ma = $&fnext_mhz_2n2_2ma"
echo "loopgain_dc_2n2_2ma = $&loopgain_dc_2n2_2ma"
* least margin wherever the loop gain is above one, below the crossover too
let above_2n2_2ma = tmag gt 1
let pm_below_2n2_2ma = vecmin(above_2n2_2ma*(180 + tph) + (1 - above_2n2_2ma)*1000)
echo "pm_below_deg_2n2_2ma = $&pm_below_2n2_2ma"
let pm_so_far = $pm_least
if pm_deg_2n2_2ma < pm_so_far
  set pm_least = "$&pm_deg_2n2_2ma"
end

alter cout = 2.2n
alter rload = 180
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
set vplot_2n2_10ma = $curplot
let tv = -v(fb)/v(fbt)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let iy = -i(vinj)
let ti = -(iy - 1)/iy
let t = ({$vplot_2n2_10ma}.tv*ti - 1)/({$vplot_2n2_10ma}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_2n2_10ma when tmag=1 fall=1
meas ac phase_2n2_10ma find tph at=fc_2n2_10ma
meas ac fnext_2n2_10ma when tph=-135 cross=last
meas ac loopgain_dc_2n2_10ma find tmag at=10
let pm_deg_2n2_10ma = 180 + phase_2n2_10ma
let fc_mhz_2n2_10ma = fc_2n2_10ma/1e6
let fnext_mhz_2n2_10ma = fnext_2n2_10ma/1e6
echo "pm_deg_2n2_10ma = $&pm_deg_2n2_10ma"
echo "fc_mhz_2n2_10ma = $&fc_mhz_2n2_10ma"
echo "fnext_mhz_2n2_10ma = $&fnext_mhz_2n2_10ma"
echo "loopgain_dc_2n2_10ma = $&loopgain_dc_2n2_10ma"
* least margin wherever the loop gain is above one, below the crossover too
let above_2n2_10ma = tmag gt 1
let pm_below_2n2_10ma = vecmin(above_2n2_10ma*(180 + tph) + (1 - above_2n2_10ma)*1000)
echo "pm_below_deg_2n2_10ma = $&pm_below_2n2_10ma"
let pm_so_far = $pm_least
if pm_deg_2n2_10ma < pm_so_far
  set pm_least = "$&pm_deg_2n2_10ma"
end

alter cout = 4.7n
alter rload = 1g
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
set vplot_4n7_0ma = $curplot
let tv = -v(fb)/v(fbt)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let iy = -i(vinj)
let ti = -(iy - 1)/iy
let t = ({$vplot_4n7_0ma}.tv*ti - 1)/({$vplot_4n7_0ma}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_4n7_0ma when tmag=1 fall=1
meas ac phase_4n7_0ma find tph at=fc_4n7_0ma
meas ac fnext_4n7_0ma when tph=-135 cross=last
meas ac loopgain_dc_4n7_0ma find tmag at=10
let pm_deg_4n7_0ma = 180 + phase_4n7_0ma
let fc_mhz_4n7_0ma = fc_4n7_0ma/1e6
let fnext_mhz_4n7_0ma = fnext_4n7_0ma/1e6
echo "pm_deg_4n7_0ma = $&pm_deg_4n7_0ma"
echo "fc_mhz_4n7_0ma = $&fc_mhz_4n7_0ma"
echo "fnext_mhz_4n7_0ma = $&fnext_mhz_4n7_0ma"
echo "loopgain_dc_4n7_0ma = $&loopgain_dc_4n7_0ma"
* least margin wherever the loop gain is above one, below the crossover too
let above_4n7_0ma = tmag gt 1
let pm_below_4n7_0ma = vecmin(above_4n7_0ma*(180 + tph) + (1 - above_4n7_0ma)*1000)
echo "pm_below_deg_4n7_0ma = $&pm_below_4n7_0ma"
let pm_so_far = $pm_least
if pm_deg_4n7_0ma < pm_so_far
  set pm_least = "$&pm_deg_4n7_0ma"
end

alter cout = 4.7n
alter rload = 900
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
set vplot_4n7_2ma = $curplot
let tv = -v(fb)/v(fbt)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let iy = -i(vinj)
let ti = -(iy - 1)/iy
let t = ({$vplot_4n7_2ma}.tv*ti - 1)/({$vplot_4n7_2ma}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_4n7_2ma when tmag=1 fall=1
meas ac phase_4n7_2ma find tph at=fc_4n7_2ma
meas ac fnext_4n7_2ma when tph=-135 cross=last
meas ac loopgain_dc_4n7_2ma find tmag at=10
let pm_deg_4n7_2ma = 180 + phase_4n7_2ma
let fc_mhz_4n7_2ma = fc_4n7_2ma/1e6
let fnext_mhz_4n7_2ma = fnext_4n7_2ma/1e6
echo "pm_deg_4n7_2ma = $&pm_deg_4n7_2ma"
echo "fc_mhz_4n7_2ma = $&fc_mhz_4n7_2ma"
echo "fnext_mhz_4n7_2ma = $&fnext_mhz_4n7_2ma"
echo "loopgain_dc_4n7_2ma = $&loopgain_dc_4n7_2ma"
* least margin wherever the loop gain is above one, below the crossover too
let above_4n7_2ma = tmag gt 1
let pm_below_4n7_2ma = vecmin(above_4n7_2ma*(180 + tph) + (1 - above_4n7_2ma)*1000)
echo "pm_below_deg_4n7_2ma = $&pm_below_4n7_2ma"
let pm_so_far = $pm_least
if pm_deg_4n7_2ma < pm_so_far
  set pm_least = "$&pm_deg_4n7_2ma"
end

alter cout = 4.7n
alter rload = 180
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
set vplot_4n7_10ma = $curplot
let tv = -v(fb)/v(fbt)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let iy = -i(vinj)
let ti = -(iy - 1)/iy
let t = ({$vplot_4n7_10ma}.tv*ti - 1)/({$vplot_4n7_10ma}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_4n7_10ma when tmag=1 fall=1
meas ac phase_4n7_10ma find tph at=fc_4n7_10ma
meas ac fnext_4n7_10ma when tph=-135 cross=last
meas ac loopgain_dc_4n7_10ma find tmag at=10
let pm_deg_4n7_10ma = 180 + phase_4n7_10ma
let fc_mhz_4n7_10ma = fc_4n7_10ma/1e6
let fnext_mhz_4n7_10ma = fnext_4n7_10ma/1e6
echo "pm_deg_4n7_10ma = $&pm_deg_4n7_10ma"
echo "fc_mhz_4n7_10ma = $&fc_mhz_4n7_10ma"
echo "fnext_mhz_4n7_10ma = $&fnext_mhz_4n7_10ma"
echo "loopgain_dc_4n7_10ma = $&loopgain_dc_4n7_10ma"
* least margin wherever the loop gain is above one, below the crossover too
let above_4n7_10ma = tmag gt 1
let pm_below_4n7_10ma = vecmin(above_4n7_10ma*(180 + tph) + (1 - above_4n7_10ma)*1000)
echo "pm_below_deg_4n7_10ma = $&pm_below_4n7_10ma"
let pm_so_far = $pm_least
if pm_deg_4n7_10ma < pm_so_far
  set pm_least = "$&pm_deg_4n7_10ma"
end

* least phase margin
echo "pm_deg = $pm_least"

* input admittance with the loop closed, 2.2 nF out
* The shunt loop sees this in parallel with its 100 pF. Its real part must stay small
* against 2*pi*f*100 pF (3 to 9 mS) from 5 to 15 MHz, or the two loops trade margin.
alter cout = 2.2n
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
alter @iyin[acmag] = 1

alter rload = 900
ac dec 20 1meg 30meg
let yin_re_2ma = real(i(vinm)/v(vin))*1e3
meas ac yin_g_ms_2ma_5mhz find yin_re_2ma at=5meg
meas ac yin_g_ms_2ma_10mhz find yin_re_2ma at=10meg
meas ac yin_g_ms_2ma_15mhz find yin_re_2ma at=15meg
echo "yin_g_ms_2ma_5mhz = $&yin_g_ms_2ma_5mhz"
echo "yin_g_ms_2ma_10mhz = $&yin_g_ms_2ma_10mhz"
echo "yin_g_ms_2ma_15mhz = $&yin_g_ms_2ma_15mhz"

alter rload = 180
ac dec 20 1meg 30meg
let yin_re_10ma = real(i(vinm)/v(vin))*1e3
meas ac yin_g_ms_10ma_5mhz find yin_re_10ma at=5meg
meas ac yin_g_ms_10ma_10mhz find yin_re_10ma at=10meg
meas ac yin_g_ms_10ma_15mhz find yin_re_10ma at=15meg
echo "yin_g_ms_10ma_5mhz = $&yin_g_ms_10ma_5mhz"
echo "yin_g_ms_10ma_10mhz = $&yin_g_ms_10ma_10mhz"
echo "yin_g_ms_10ma_15mhz = $&yin_g_ms_10ma_15mhz"
alter @iyin[acmag] = 0

* transients
save v(vout) v(vin) v(pass_en) @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]

* load step 1 to 9 to 1 mA at 12 mA in, 2.2 nF out
alter @viin[dc] = 12m
alter cout = 2.2n
alter rload = 1g
alter @vstepon[dc] = 1
tran 10n 50u
meas tran step_v0 find v(vout) at=4.9u
meas tran step_hi max v(vout) from=5u to=50u
meas tran step_lo min v(vout) from=5u to=50u
meas tran step_vin_min min v(vin) from=5u to=50u
let dev_mv = (step_v0 - step_lo)*1000
if (step_hi - step_v0)*1000 > dev_mv
  let dev_mv = (step_hi - step_v0)*1000
end
echo "dev_mv = $&dev_mv"
echo "step_vin_min = $&step_vin_min"
alter @vstepon[dc] = 0

* turn-off under 10 mA
alter rload = 180
alter @vsteady[dc] = 0
alter @vfalling[dc] = 1
tran 5n 10u
let ipass = @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran off_start when v(pass_en)=0.75 fall=1
meas tran off_90 when ipass=9m fall=1
meas tran off_10 when ipass=1m fall=1
meas tran vin_peak_off max v(vin) from=2u to=10u
let toff_us = (off_10 - off_start)*1e6
let tfall_us = (off_10 - off_90)*1e6
echo "toff_us = $&toff_us"
echo "tfall_us = $&tfall_us"
echo "vin_peak_off = $&vin_peak_off"
alter @vfalling[dc] = 0

* soft start into 4.7 nF from 0 V, 100 pF on VIN
alter cout = 4.7n
alter @vrising[dc] = 1
alter @viin[dc] = 4m
alter rload = 900
tran 20n 42u
meas tran ss_vin_min_4ma_2ma min v(vin) from=2u to=42u
meas tran ss_final_4ma_2ma find v(vout) at=41.9u
meas tran ss_peak_4ma_2ma max v(vout) from=2u to=42u
let band_lo = 0.98*ss_final_4ma_2ma
let band_hi = 1.02*ss_final_4ma_2ma
meas tran ss_low_4ma_2ma when v(vout)=$&band_lo cross=last
let settle_us_4ma_2ma = (ss_low_4ma_2ma - 2u)*1e6
if ss_peak_4ma_2ma > band_hi
  meas tran ss_high_4ma_2ma when v(vout)=$&band_hi cross=last
  if ss_high_4ma_2ma > ss_low_4ma_2ma
    let settle_us_4ma_2ma = (ss_high_4ma_2ma - 2u)*1e6
  end
end
echo "ss_vin_min_4ma_2ma = $&ss_vin_min_4ma_2ma"
echo "settle_us_4ma_2ma = $&settle_us_4ma_2ma"
echo "ss_vout_peak_4ma_2ma = $&ss_peak_4ma_2ma"

alter @viin[dc] = 12m
alter rload = 180
tran 20n 42u
meas tran ss_vin_min_12ma_10ma min v(vin) from=2u to=42u
meas tran ss_final_12ma_10ma find v(vout) at=41.9u
meas tran ss_peak_12ma_10ma max v(vout) from=2u to=42u
let band_lo = 0.98*ss_final_12ma_10ma
let band_hi = 1.02*ss_final_12ma_10ma
meas tran ss_low_12ma_10ma when v(vout)=$&band_lo cross=last
let settle_us_12ma_10ma = (ss_low_12ma_10ma - 2u)*1e6
if ss_peak_12ma_10ma > band_hi
  meas tran ss_high_12ma_10ma when v(vout)=$&band_hi cross=last
  if ss_high_12ma_10ma > ss_low_12ma_10ma
    let settle_us_12ma_10ma = (ss_high_12ma_10ma - 2u)*1e6
  end
end
echo "ss_vin_min_12ma_10ma = $&ss_vin_min_12ma_10ma"
echo "settle_us_12ma_10ma = $&settle_us_12ma_10ma"
echo "ss_vout_peak_12ma_10ma = $&ss_peak_12ma_10ma"

alter @viin[dc] = 12m
alter rload = 1g
tran 20n 42u
meas tran ss_vin_min_12ma_0ma min v(vin) from=2u to=42u
meas tran ss_final_12ma_0ma find v(vout) at=41.9u
meas tran ss_peak_12ma_0ma max v(vout) from=2u to=42u
let band_lo = 0.98*ss_final_12ma_0ma
let band_hi = 1.02*ss_final_12ma_0ma
meas tran ss_low_12ma_0ma when v(vout)=$&band_lo cross=last
let settle_us_12ma_0ma = (ss_low_12ma_0ma - 2u)*1e6
if ss_peak_12ma_0ma > band_hi
  meas tran ss_high_12ma_0ma when v(vout)=$&band_hi cross=last
  if ss_high_12ma_0ma > ss_low_12ma_0ma
    let settle_us_12ma_0ma = (ss_high_12ma_0ma - 2u)*1e6
  end
end
echo "ss_vin_min_12ma_0ma = $&ss_vin_min_12ma_0ma"
echo "settle_us_12ma_0ma = $&settle_us_12ma_0ma"
echo "ss_vout_peak_12ma_0ma = $&ss_peak_12ma_0ma"

.endc
.end
