* transistors: every analog block at 12 mA on the line, 5 mA load, pass enabled
.include header.spice
.include cells.spice
.include analog.spice
.param iin=0.012 rload=360

iline 0 vin {iin}
cin vin 0 1n
vss vss 0 0
vssp vssp 0 0

vref ref 0 1.2
rref ref vref 1k
vofs ofs 0 2.2
rofs ofs vofs 1k

* PASS_EN high from VDDL, as the logic drives it once released
rpass vddl pass_en 1k

cout vout 0 2.2n
rload vout 0 {rload}

xanalog vin vout vss vssp vref vofs pass_en us rdy vddl sg sg fb fb pg weave_shunt_analog

.nodeset v(vin)=3.3 v(rdy)=1.5 v(vddl)=1.5 v(vout)=1.8 v(xanalog.x)=2.2

.control
set noaskquit
op
echo "result vin $&v(vin)"
echo "result vout $&v(vout)"
echo "result rdy $&v(rdy)"
echo "result vddl $&v(vddl)"
echo "result i_shunt $&i(vssp)"
echo "result done 1"
.endc
.end
