* power_good: the power-good cell with the bias, VOUT ramped through both thresholds
.include header.spice
.include cells.spice
.param vin=3.4

vin vin 0 {vin}
vss vss 0 0

vref ref 0 1.2
rref ref vref 1k
vofs ofs 0 2.2
rofs ofs vofs 1k
rsg sg vss 100k

* PASS_EN high from VDDL, as the logic drives it once released
rpass vddl pass_en 1k

* VOUT from 1.65 V up to 1.77 V and back, at 1 mV/us as in the cell's own bench
vout vout 0 pwl(0 1.65 5u 1.65 125u 1.77 130u 1.77 250u 1.65)

xbias vin vss vofs sg nb pb vddl rdy bias
xpg vin vss vout vref vddl nb pb pass_en pg power_good

.nodeset v(rdy)=1.5 v(vddl)=1.5

.control
set noaskquit
tran 20n 250u
wrdata pg.txt v(vout) v(pg) v(vddl)
echo "result done 1"
.endc
.end
