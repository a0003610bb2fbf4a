bias block testbench
.include ../../build/models/tt.spice
.include ../../build/xschem/bias.spice
.temp 27

.param tr=1u ipk=12m cin=100p rdis=1e12 rdrv=1e12

* current-fed input
Bin 0 vin I = ipk*min(time/tr, 1)
Cin vin 0 {cin}

* voltage drive for the line sweep, open in the ramp runs
Bdrv drv 0 V = 5*min(time/1m, max(2 - time/1m, 0))
Rdrv drv vin {rdrv}

Vofs ofs 0 2.2
Rofs ofs vofs 1k

Xbias vinb vssb vofs sg nb pb vddl rdy bias
Vvin vin vinb 0
Vss vssb 0 0

* shunt device stand-in and its gate array
Xms vin sg ms 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=40 ad=58 as=59.45 pd=423.2 ps=434.8
Rms ms 0 10
Csg sg 0 15p
Rsg sg 0 10meg

* bias loads of the other blocks, 20 units each
Xnload vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=95 nf=19 ad=13.78 as=14.5 pd=110 ps=115.8
Xpload 0 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=190 nf=19 ad=27.55 as=29 pd=220 ps=231.6
Xnunit un nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vun un 0 2
Xpunit upm pb vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vup upm up 0
Eup vinc 0 vin 0 1
Vupofs vinc up 2

* logic on VDDL and the RDY input it presents
Rlogic vddl 0 75k
Clogic vddl 0 2p
Crdy rdy 0 10f

* bench override that holds the bias off, so the clamp stays on
Rdis pb vin {rdis}

* shunt loop stand-in once RDY is high: the amplifier pulls SG down and the
* loop sinks what lifts VIN above its line
Bamp sg 0 I = v(sg)/10k*0.5*(1 + tanh(20*(v(rdy) - 0.6)))
Bloop vin 0 I = 0.1*max(v(vin) - 2.2 - 100*ipk*min(time/tr, 1), 0)*0.5*(1 + tanh(20*(v(rdy) - 0.6)))

.control
set num_threads=1
save v(vin) v(rdy) v(vddl) v(sg) i(vun) i(vup) i(vss) i(vvin) i(vofs)

* line sweep, VIN driven 0 to 5 V and back in 2 ms
alterparam ipk=0
alterparam rdrv=10
reset
tran 1u 2m 0 2u
let iun = -i(vun)*1e6
let iup = i(vup)*1e6
let iqv = i(vss)*1e6
let rdyx = v(rdy) - 0.6
let rdyh = (rdyx + abs(rdyx))/(2*abs(rdyx) + 1e-9)
let npts = length(rdyh)
* RDY is undefined below VIN = 1.2 V, where every 5 V device on VDDL is off,
* so edges are only counted above it
let vinx = v(vin) - 1.2
let vinh = (vinx + abs(vinx))/(2*abs(vinx) + 1e-9)
let rdyd = (rdyh[1,npts-1] - rdyh[0,npts-2])*vinh[1,npts-1]
let rises = mean(abs(rdyd) + rdyd)*(npts - 1)/2
let falls = mean(abs(rdyd) - rdyd)*(npts - 1)/2
meas tran m_trise when rdyx=0 rise=1
meas tran m_tfall when rdyx=0 fall=1 td=1m
meas tran m_vrise find v(vin) at=m_trise
meas tran m_vfall find v(vin) at=m_tfall
meas tran m_inb24 find iun at=0.48m
meas tran m_inb34 find iun at=0.68m
meas tran m_inb50 find iun at=1m
meas tran m_ipb24 find iup at=0.48m
meas tran m_ipb34 find iup at=0.68m
meas tran m_ipb50 find iup at=1m
meas tran m_vddl24 find v(vddl) at=0.48m
meas tran m_vddl34 find v(vddl) at=0.68m
meas tran m_vddl50 find v(vddl) at=1m
meas tran m_iq34 find iqv at=0.68m
meas tran m_sg50 find v(sg) at=1m
echo "vin_rdy_rise = $&m_vrise"
echo "vin_rdy_fall = $&m_vfall"
echo "rdy_rises_sweep = $&rises"
echo "rdy_falls_sweep = $&falls"
echo "unit_nb_ua_2v4 = $&m_inb24"
echo "unit_nb_ua_3v4 = $&m_inb34"
echo "unit_nb_ua_5v0 = $&m_inb50"
echo "unit_pb_ua_2v4 = $&m_ipb24"
echo "unit_pb_ua_3v4 = $&m_ipb34"
echo "unit_pb_ua_5v0 = $&m_ipb50"
echo "vddl_2v4 = $&m_vddl24"
echo "vddl_3v4 = $&m_vddl34"
echo "vddl_5v0 = $&m_vddl50"
echo "iq_ua_3v4 = $&m_iq34"
echo "sg_clamp_off_5v0 = $&m_sg50"

* current ramps, first with the bias running, then held off
* Every tran starts a new plot, so a measure that fails leaves its name undefined.
alterparam rdrv=1e12
set first = 1
foreach mode 0 1
  if $mode = 1
    alterparam rdis=100
    set modename = clamp
  else
    set modename = run
  end
  foreach ramp 1us 1ms
    foreach peak 12m 16m
      foreach cap 100p 4.7n
        alterparam tr=$ramp
        alterparam ipk=$peak
        alterparam cin=$cap
        reset
        if $ramp = 1us
          tran 1n 20u 0 5n
        else
          tran 100n 1.1m 0 200n
        end
        let iun = -i(vun)
        let iup = i(vup)
        let tend = 0.999*time[length(time) - 1]
        let rdyx = v(rdy) - 0.6
        set label = "{$modename}_{$ramp}_{$peak}_{$cap}"
        if $mode = 0
          let rdyh = (rdyx + abs(rdyx))/(2*abs(rdyx) + 1e-9)
          let npts = length(rdyh)
          let rdyd = rdyh[1,npts-1] - rdyh[0,npts-2]
          let rises = mean(abs(rdyd) + rdyd)*(npts - 1)/2
          meas tran m_t24 when v(vin)=2.4 rise=1
          meas tran m_ifin find iun at=$&tend
          let err = abs(iun - m_ifin) - 0.1*abs(m_ifin)
          meas tran m_tset when err=0 cross=last
          meas tran m_trdy when rdyx=0 rise=1
          meas tran m_vpk max v(vin) from=0 to=$&m_trdy
          let start = (m_tset - m_t24)*1e6
          let trdy_us = m_trdy*1e6
          let lag = (m_trdy - m_t24)*1e6
          echo "start_us_$label = $&start"
          echo "rdy_us_$label = $&trdy_us"
          echo "rdy_after_2v4_us_$label = $&lag"
          echo "rdy_rises_$label = $&rises"
          echo "vin_peak_$label = $&m_vpk"
        else
          meas tran m_vmax max v(vin)
          meas tran m_vlast find v(vin) at=$&tend
          meas tran m_rdymax max v(rdy)
          echo "vin_peak_$label = $&m_vmax"
          echo "vin_end_$label = $&m_vlast"
          echo "rdy_max_$label = $&m_rdymax"
        end
        if $first = 1
          set first = 0
          meas tran m_vddl find v(vddl) at=$&tend
          meas tran m_inb find iun at=$&tend
          meas tran m_ipb find iup at=$&tend
          meas tran m_iq find i(vss) at=$&tend
          meas tran m_vin find v(vin) at=$&tend
          meas tran m_ivin find i(vvin) at=$&tend
          meas tran m_ivofs find i(vofs) at=$&tend
          let inb_ua = m_inb*1e6
          let ipb_ua = m_ipb*1e6
          let iq_ua = m_iq*1e6
          let ivin_ua = m_ivin*1e6
          let iload_ua = m_vddl/75e3*1e6
          let ivofs_ua = abs(m_ivofs)*1e6
          echo "vin = $&m_vin"
          echo "vddl = $&m_vddl"
          echo "unit_nb_ua = $&inb_ua"
          echo "unit_pb_ua = $&ipb_ua"
          echo "iq_ua = $&iq_ua"
          echo "ivin_ua = $&ivin_ua"
          echo "vddl_load_ua = $&iload_ua"
          echo "ivofs_ua = $&ivofs_ua"
        end
      end
    end
  end
end
.endc
.end
