* share: two modules in parallel on 20 mA, shared VOFS, 4 mA load each
.include ../spice/weave_shunt.spice
.include common.spice
.include clock_burst.spice

iline 0 vin pwl(0 0 5u 20m)
cin vin 0 1n

* each module's input current in its own ammeter
vina vin vina 0
vinb vin vinb 0
couta vouta 0 2.2n
coutb voutb 0 2.2n
rloada vouta 0 450
rloadb voutb 0 450

xa vina vouta vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 usa trippeda pga rdya vddla weave_shunt
xb vinb voutb vss vssp vref vofs clk en p5 p4 p3 p2 p1 p0 usb trippedb pgb rdyb vddlb weave_shunt

.save v(vin) i(vina) i(vinb) v(vouta) v(voutb) v(usa) v(usb) v(vddla) v(vddlb)
* Two regulators starting together have settled one module's logic into a wrong state within
* one solver step at 50 ns, so this bench limits its step to 20 ns.
.tran {20n/stepdiv} 40u uic

.meas tran iin_a avg i(vina) from=36u to=40u
.meas tran iin_b avg i(vinb) from=36u to=40u
.meas tran vouta_end avg v(vouta) from=36u to=40u
.meas tran voutb_end avg v(voutb) from=36u to=40u
.meas tran share_pct param='max(abs(iin_a - 10m), abs(iin_b - 10m)) / 10m * 100'
.meas tran usa_excess max par('v(usa) - 0.5 * v(vddla)') from=36u to=40u
.meas tran usb_excess max par('v(usb) - 0.5 * v(vddlb)') from=36u to=40u
* Two modules that are both off still split the line evenly, so the share counts only with both
* outputs in band and both under-shunt flags low.
.meas tran in_band param='abs(vouta_end - 1.8) < 0.036 && abs(voutb_end - 1.8) < 0.036'
.meas tran flags_low param='usa_excess < 0 && usb_excess < 0'
.meas tran err_pct param='in_band && flags_low ? share_pct : 1e3'
.end
