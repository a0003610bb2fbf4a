* known slice start: each domain enabled 8 us after the last one's power good, 20 us to its band
.param en0=12u en1=40u en2=68u en3=96u pg_delay=20u
.param settle0=20u settle1=20u settle2=20u settle3=20u
.param vfinal3=1.8 dip=0 done_at=124u fault_level=0 tripped_level=0 vin_peak=4.2

* enables and logic rails inside the slice
.subckt fake_slice
ven0 domain_en0 0 pwl(0 0 {en0} 0 {en0+5n} 1.5)
ven1 domain_en1 0 pwl(0 0 {en1} 0 {en1+5n} 1.5)
ven2 domain_en2 0 pwl(0 0 {en2} 0 {en2+5n} 1.5)
ven3 domain_en3 0 pwl(0 0 {en3} 0 {en3+5n} 1.5)
vddl0 vddl0 0 1.5
vddl1 vddl1 0 1.5
vddl2 vddl2 0 1.5
vddl3 vddl3 0 1.5
.ends
xslice fake_slice

* Each output ramps to 1.7 V, steps to its final value 10 ns later, and enters the band there.
vout0 vout0 0 pwl(0 0 {en0} 0 {en0+settle0} 1.7 {en0+settle0+10n} 1.8
+ {en3+4u} 1.8 {en3+5u} {1.8-dip} {en3+6u} {1.8-dip} {en3+7u} 1.8)
vout1 vout1 0 pwl(0 0 {en1} 0 {en1+settle1} 1.7 {en1+settle1+10n} 1.8)
vout2 vout2 0 pwl(0 0 {en2} 0 {en2+settle2} 1.7 {en2+settle2+10n} 1.8)
vout3 vout3 0 pwl(0 0 {en3} 0 {en3+settle3} 1.7 {en3+settle3+10n} {vfinal3})
vpg0 pg0 0 pwl(0 0 {en0+pg_delay} 0 {en0+pg_delay+5n} 1.5)
vpg1 pg1 0 pwl(0 0 {en1+pg_delay} 0 {en1+pg_delay+5n} 1.5)
vpg2 pg2 0 pwl(0 0 {en2+pg_delay} 0 {en2+pg_delay+5n} 1.5)
vpg3 pg3 0 pwl(0 0 {en3+pg_delay} 0 {en3+pg_delay+5n} 1.5)
vdone done 0 pwl(0 0 {done_at} 0 {done_at+5n} 1.5)
vfault fault 0 pwl(0 0 {done_at} 0 {done_at+5n} {fault_level})
vtripped0 tripped0 0 0
vtripped1 tripped1 0 0
vtripped2 tripped2 0 {tripped_level}
vtripped3 tripped3 0 0
vin vin 0 pwl(0 0 10u {vin_peak} 12u 3.1)

.tran 10n {done_at+10u}

.control
run
source benches/slice_start.ngs
quit
.endc
.end
