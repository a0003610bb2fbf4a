* power_good: VOUT ramped slowly through both thresholds, PG read by a logic input on VDDL
.include ../build/xschem/bias.spice
.include ../build/xschem/power_good.spice
.param vin=2.45 ten=15u
* step limit divider, 10 for the step-convergence runs of make stepcheck
.param stepdiv=1

* input, references, and the bias block that gives NB, PB and VDDL
vsup sup 0 pwl(0 0 2u {vin})
rsup sup vin 10
cin vin 0 1n
vss vss 0 0
vref ref 0 1.2
rref ref vref 1k
vofs ofs 0 2.2
rofs ofs vofs 1k
rsg sg vss 100k
xbias vin vss vofs sg nb pb vddl rdy bias

* VOUT through the LDO's output capacitor and a series resistance. It sits at 1.8 V while
* PASS_EN is low, falls under both thresholds, then rises at 1 mV/us to 1.77 V and falls back.
vsrc src 0 pwl(0 0 2u 1.8 20u 1.8 30u 1.65 35u 1.65 155u 1.77 160u 1.77 280u 1.65)
rsrc src vout 10
cout vout 0 2.2n

* PASS_EN from a logic gate on VDDL, as the shutdown logic drives it
bpass pass_src 0 v=v(vddl) * min(1, max(0, (time - ten) / 10n))
xdrive pass_src vss vss vddl vddl pass_en sky130_fd_sc_hd__buf_2

* the cell's own ground, for its quiescent current
vss_pg vss_pg 0 0
xdut vin vss_pg vout vref vddl nb pb pass_en pg power_good
xload pg vss vss vddl vddl pg_buf sky130_fd_sc_hd__buf_1

.save v(vout) v(pg) v(vddl) v(pass_en) i(vss_pg)
.tran {20n/stepdiv} 280u uic

* PG while PASS_EN is low and VOUT is in band, then once PASS_EN is high
.meas tran pg_off_max max v(pg) from=5u to={ten}
.meas tran pg_on find par('v(pg) / v(vddl)') at=19u

* thresholds, each crossing looked for in its own ramp only
.meas tran vth_rise find v(vout) when par('v(pg) - 0.5 * v(vddl)')=0 rise=1 from=35u to=160u
.meas tran vth_fall find v(vout) when par('v(pg) - 0.5 * v(vddl)')=0 fall=1 from=160u to=280u
.meas tran hysteresis_mv param='(vth_rise - vth_fall) * 1e3'

.meas tran vddl_level avg v(vddl) from=10u to=15u
.meas tran iq_pg_low_ua avg par('i(vss_pg) * 1e6') from=10u to=15u
.meas tran iq_pg_high_ua avg par('i(vss_pg) * 1e6') from=155u to=160u
.end
