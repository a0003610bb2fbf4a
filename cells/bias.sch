v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=VOFS}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=SG}
C {opin.sym} -200 -240 0 0 {name=p5 lab=NB}
C {opin.sym} -200 -200 0 0 {name=p6 lab=PB}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=VDDL}
C {opin.sym} -200 -120 0 0 {name=p8 lab=RDY}
T {beta multiplier} 140 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=MP1 L=2 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=VIN}
T {PB diode, unit, 10 uA} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -400 0 0 {name=MNC L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 500 -400 0 0 {name=l6 lab=VOFS}
C {lab_pin.sym} 540 -370 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=VSS}
T {cascode, holds MN1 Vds near MN2} 580 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -260 0 0 {name=MN1 L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l9 lab=N1}
C {lab_pin.sym} 180 -260 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 220 -230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -260 0 1 {name=l12 lab=VSS}
T {unit mirror of the NB diode} 260 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -260 0 0 {name=RB W=0.35 L=21 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 520 -230 0 1 {name=l14 lab=PR}
C {lab_pin.sym} 500 -260 0 0 {name=l15 lab=VSS}
T {21 kohm, sets 10 uA} 580 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -120 0 0 {name=MP2 L=4 W=160 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=PR}
C {lab_pin.sym} 180 -120 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 220 -90 0 1 {name=l18 lab=NB}
C {lab_pin.sym} 220 -120 0 1 {name=l19 lab=PR}
T {8 units at L=4, low Vds sensitivity} 260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -120 0 0 {name=MN2 L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -150 0 1 {name=l20 lab=NB}
C {lab_pin.sym} 500 -120 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 540 -90 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 540 -120 0 1 {name=l23 lab=VSS}
T {NB diode, unit, 10 uA} 580 -90 0 0 0.2 0.2 {}
T {start-up} 1040 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MPU L=10 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l24 lab=VDDL}
C {lab_pin.sym} 1080 -400 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1120 -370 0 1 {name=l26 lab=SU}
C {lab_pin.sym} 1120 -400 0 1 {name=l27 lab=VDDL}
T {weak pull-up, under 2 uA} 1160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 -400 0 0 {name=MND L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 -430 0 1 {name=l28 lab=SU}
C {lab_pin.sym} 1400 -400 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 1440 -370 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1440 -400 0 1 {name=l31 lab=VSS}
T {unit, clears SU once NB is up} 1480 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -260 0 0 {name=MSU L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l32 lab=PB}
C {lab_pin.sym} 1080 -260 0 0 {name=l33 lab=SU}
C {lab_pin.sym} 1120 -230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1120 -260 0 1 {name=l35 lab=VSS}
T {pulls PB down while SU is high} 1160 -230 0 0 0.2 0.2 {}
T {ready detector} 1940 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -400 0 0 {name=MPD L=2 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l36 lab=VIN}
C {lab_pin.sym} 1980 -400 0 0 {name=l37 lab=PB}
C {lab_pin.sym} 2020 -370 0 1 {name=l38 lab=DH}
C {lab_pin.sym} 2020 -400 0 1 {name=l39 lab=VIN}
T {unit copy of the bias current} 2060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 -400 0 0 {name=MDD L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 -430 0 1 {name=l40 lab=DH}
C {lab_pin.sym} 2300 -400 0 0 {name=l41 lab=DH}
C {lab_pin.sym} 2340 -370 0 1 {name=l42 lab=DET}
C {lab_pin.sym} 2340 -400 0 1 {name=l43 lab=DET}
T {diode drop, RDY needs VIN near 2 V} 2380 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -260 0 0 {name=RD1 W=0.35 L=120 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 -290 0 1 {name=l44 lab=DET}
C {lab_pin.sym} 2000 -230 0 1 {name=l45 lab=DM}
C {lab_pin.sym} 1980 -260 0 0 {name=l46 lab=VSS}
T {120 kohm, trip near 60 % of 10 uA} 2060 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 -260 0 0 {name=RD2 W=0.35 L=120 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 1 {name=l47 lab=DM}
C {lab_pin.sym} 2320 -230 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2300 -260 0 0 {name=l49 lab=VSS}
T {hysteresis, shorted while RDY is low} 2380 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -120 0 0 {name=MHY L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l50 lab=DM}
C {lab_pin.sym} 1980 -120 0 0 {name=l51 lab=RDYB}
C {lab_pin.sym} 2020 -90 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2020 -120 0 1 {name=l53 lab=VSS}
T {hysteresis switch} 2060 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 -120 0 0 {name=MI1P L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 -150 0 1 {name=l54 lab=VDDL}
C {lab_pin.sym} 2300 -120 0 0 {name=l55 lab=DET}
C {lab_pin.sym} 2340 -90 0 1 {name=l56 lab=DETB}
C {lab_pin.sym} 2340 -120 0 1 {name=l57 lab=VDDL}
T {inverter} 2380 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 20 0 0 {name=MI1N L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 1 {name=l58 lab=DETB}
C {lab_pin.sym} 1980 20 0 0 {name=l59 lab=DET}
C {lab_pin.sym} 2020 50 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 2020 20 0 1 {name=l61 lab=VSS}
T {inverter} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 20 0 0 {name=MNOA L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 -10 0 1 {name=l62 lab=VDDL}
C {lab_pin.sym} 2300 20 0 0 {name=l63 lab=DETB}
C {lab_pin.sym} 2340 50 0 1 {name=l64 lab=NO1}
C {lab_pin.sym} 2340 20 0 1 {name=l65 lab=VDDL}
T {NOR of DETB and SU} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 160 0 0 {name=MNOB L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l66 lab=NO1}
C {lab_pin.sym} 1980 160 0 0 {name=l67 lab=SU}
C {lab_pin.sym} 2020 190 0 1 {name=l68 lab=RPRE}
C {lab_pin.sym} 2020 160 0 1 {name=l69 lab=VDDL}
T {NOR of DETB and SU} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 160 0 0 {name=MNOC L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 130 0 1 {name=l70 lab=RPRE}
C {lab_pin.sym} 2300 160 0 0 {name=l71 lab=DETB}
C {lab_pin.sym} 2340 190 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 2340 160 0 1 {name=l73 lab=VSS}
T {NOR of DETB and SU} 2380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MNOD L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l74 lab=RPRE}
C {lab_pin.sym} 1980 300 0 0 {name=l75 lab=SU}
C {lab_pin.sym} 2020 330 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l77 lab=VSS}
T {NOR of DETB and SU} 2060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 300 0 0 {name=MI3P L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 270 0 1 {name=l78 lab=VDDL}
C {lab_pin.sym} 2300 300 0 0 {name=l79 lab=RPRE}
C {lab_pin.sym} 2340 330 0 1 {name=l80 lab=RPREB}
C {lab_pin.sym} 2340 300 0 1 {name=l81 lab=VDDL}
T {inverter} 2380 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 440 0 0 {name=MI3N L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 410 0 1 {name=l82 lab=RPREB}
C {lab_pin.sym} 1980 440 0 0 {name=l83 lab=RPRE}
C {lab_pin.sym} 2020 470 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2020 440 0 1 {name=l85 lab=VSS}
T {inverter} 2060 470 0 0 0.2 0.2 {}
T {ready delay} 2840 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -400 0 0 {name=MPT L=10 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 1 {name=l86 lab=VIN}
C {lab_pin.sym} 2880 -400 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 2920 -370 0 1 {name=l88 lab=T}
C {lab_pin.sym} 2920 -400 0 1 {name=l89 lab=VIN}
T {weak copy, about 0.2 uA} 2960 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3220 -400 0 0 {name=MNT L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3240 -430 0 1 {name=l90 lab=T}
C {lab_pin.sym} 3200 -400 0 0 {name=l91 lab=RPREB}
C {lab_pin.sym} 3240 -370 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 3240 -400 0 1 {name=l93 lab=VSS}
T {fast reset} 3280 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -260 0 0 {name=CT W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2900 -290 0 1 {name=l94 lab=T}
C {lab_pin.sym} 2900 -230 0 1 {name=l95 lab=VSS}
T {0.5 pF, about 2 us to RDY} 2960 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3220 -260 0 0 {name=MI4P L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3240 -290 0 1 {name=l96 lab=VDDL}
C {lab_pin.sym} 3200 -260 0 0 {name=l97 lab=T}
C {lab_pin.sym} 3240 -230 0 1 {name=l98 lab=RDYB}
C {lab_pin.sym} 3240 -260 0 1 {name=l99 lab=VDDL}
T {inverter} 3280 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -120 0 0 {name=MI4N L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -150 0 1 {name=l100 lab=RDYB}
C {lab_pin.sym} 2880 -120 0 0 {name=l101 lab=T}
C {lab_pin.sym} 2920 -90 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 2920 -120 0 1 {name=l103 lab=VSS}
T {inverter} 2960 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3220 -120 0 0 {name=MI2P L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3240 -150 0 1 {name=l104 lab=VDDL}
C {lab_pin.sym} 3200 -120 0 0 {name=l105 lab=RDYB}
C {lab_pin.sym} 3240 -90 0 1 {name=l106 lab=RDY}
C {lab_pin.sym} 3240 -120 0 1 {name=l107 lab=VDDL}
T {output inverter} 3280 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 20 0 0 {name=MI2N L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -10 0 1 {name=l108 lab=RDY}
C {lab_pin.sym} 2880 20 0 0 {name=l109 lab=RDYB}
C {lab_pin.sym} 2920 50 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2920 20 0 1 {name=l111 lab=VSS}
T {output inverter} 2960 50 0 0 0.2 0.2 {}
T {level shifter to VIN} 3740 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 -400 0 0 {name=MLN1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 1 {name=l112 lab=LSB}
C {lab_pin.sym} 3780 -400 0 0 {name=l113 lab=RDY}
C {lab_pin.sym} 3820 -370 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 3820 -400 0 1 {name=l115 lab=VSS}
T {wide, beats the PMOS at VDDL 1.28 V} 3860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4120 -400 0 0 {name=MLN2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4140 -430 0 1 {name=l116 lab=LS}
C {lab_pin.sym} 4100 -400 0 0 {name=l117 lab=RDYB}
C {lab_pin.sym} 4140 -370 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 4140 -400 0 1 {name=l119 lab=VSS}
T {wide, beats the PMOS at VDDL 1.28 V} 4180 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -260 0 0 {name=MLP1 L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -290 0 1 {name=l120 lab=VIN}
C {lab_pin.sym} 3780 -260 0 0 {name=l121 lab=LS}
C {lab_pin.sym} 3820 -230 0 1 {name=l122 lab=LSB}
C {lab_pin.sym} 3820 -260 0 1 {name=l123 lab=VIN}
T {weak cross-coupled load} 3860 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4120 -260 0 0 {name=MLP2 L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4140 -290 0 1 {name=l124 lab=VIN}
C {lab_pin.sym} 4100 -260 0 0 {name=l125 lab=LSB}
C {lab_pin.sym} 4140 -230 0 1 {name=l126 lab=LS}
C {lab_pin.sym} 4140 -260 0 1 {name=l127 lab=VIN}
T {weak cross-coupled load} 4180 -230 0 0 0.2 0.2 {}
T {start-up clamp} 4640 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4700 -400 0 0 {name=MSW L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4720 -430 0 1 {name=l128 lab=VIN}
C {lab_pin.sym} 4680 -400 0 0 {name=l129 lab=LS}
C {lab_pin.sym} 4720 -370 0 1 {name=l130 lab=CS}
C {lab_pin.sym} 4720 -400 0 1 {name=l131 lab=VIN}
T {clamp off once RDY is high} 4760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5020 -400 0 0 {name=MCL L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5040 -430 0 1 {name=l132 lab=CS}
C {lab_pin.sym} 5000 -400 0 0 {name=l133 lab=VOFS}
C {lab_pin.sym} 5040 -370 0 1 {name=l134 lab=CD}
C {lab_pin.sym} 5040 -400 0 1 {name=l135 lab=VIN}
T {conducts above VOFS + |VTP|} 5080 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -260 0 0 {name=RCL W=2 L=2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 4700 -290 0 1 {name=l136 lab=CD}
C {lab_pin.sym} 4700 -230 0 1 {name=l137 lab=SG}
C {lab_pin.sym} 4680 -260 0 0 {name=l138 lab=VSS}
T {series resistor into SG, 0.3 kohm} 4760 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5020 -260 0 0 {name=RPD W=2 L=20 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 5020 -290 0 1 {name=l139 lab=SG}
C {lab_pin.sym} 5020 -230 0 1 {name=l140 lab=SGP}
C {lab_pin.sym} 5000 -260 0 0 {name=l141 lab=VSS}
T {SG pull-down while RDY is low, 3.3 kohm} 5080 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4700 -120 0 0 {name=MPDN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4720 -150 0 1 {name=l142 lab=SGP}
C {lab_pin.sym} 4680 -120 0 0 {name=l143 lab=RDYB}
C {lab_pin.sym} 4720 -90 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 4720 -120 0 1 {name=l145 lab=VSS}
T {pull-down switch} 4760 -90 0 0 0.2 0.2 {}
T {VDDL follower} 5540 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 -400 0 0 {name=MF L=1 W=600 nf=60 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 -430 0 1 {name=l146 lab=VIN}
C {lab_pin.sym} 5580 -400 0 0 {name=l147 lab=VOFS}
C {lab_pin.sym} 5620 -370 0 1 {name=l148 lab=VDDL}
C {lab_pin.sym} 5620 -400 0 1 {name=l149 lab=VDDL}
T {wide for low Vgs at ss cold with the bleed} 5660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5920 -400 0 0 {name=MBL L=2 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5940 -430 0 1 {name=l158 lab=VDDL}
C {lab_pin.sym} 5900 -400 0 0 {name=l159 lab=NB}
C {lab_pin.sym} 5940 -370 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 5940 -400 0 1 {name=l161 lab=VSS}
T {standing bleed, about 3 uA} 5960 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -200 0 0 {name=CDL1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5600 -230 0 1 {name=l162 lab=VDDL}
C {lab_pin.sym} 5600 -170 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 -200 0 0 {name=CDL2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5760 -230 0 1 {name=l164 lab=VDDL}
C {lab_pin.sym} 5760 -170 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5920 -200 0 0 {name=CDL3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5920 -230 0 1 {name=l166 lab=VDDL}
C {lab_pin.sym} 5920 -170 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6080 -200 0 0 {name=CDL4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6080 -230 0 1 {name=l168 lab=VDDL}
C {lab_pin.sym} 6080 -170 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6240 -200 0 0 {name=CDL5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6240 -230 0 1 {name=l170 lab=VDDL}
C {lab_pin.sym} 6240 -170 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -60 0 0 {name=CDL6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5600 -90 0 1 {name=l172 lab=VDDL}
C {lab_pin.sym} 5600 -30 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 -60 0 0 {name=CDL7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5760 -90 0 1 {name=l174 lab=VDDL}
C {lab_pin.sym} 5760 -30 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5920 -60 0 0 {name=CDL8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5920 -90 0 1 {name=l176 lab=VDDL}
C {lab_pin.sym} 5920 -30 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6080 -60 0 0 {name=CDL9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6080 -90 0 1 {name=l178 lab=VDDL}
C {lab_pin.sym} 6080 -30 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6240 -60 0 0 {name=CDL10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6240 -90 0 1 {name=l180 lab=VDDL}
C {lab_pin.sym} 6240 -30 0 1 {name=l181 lab=VSS}
T {VDDL decoupling, 10 x 1.8 pF} 5540 -290 0 0 0.2 0.2 {}
T {bias lines} 6440 -490 0 0 0.3 0.3 {}
C {capa.sym} 6500 -400 0 0 {name=Cw_NB value=50f m=1}
C {lab_pin.sym} 6500 -430 0 1 {name=l154 lab=NB}
C {lab_pin.sym} 6500 -370 0 1 {name=l155 lab=VSS}
T {wire load estimate} 6560 -370 0 0 0.2 0.2 {}
C {capa.sym} 6820 -400 0 0 {name=Cw_PB value=50f m=1}
C {lab_pin.sym} 6820 -430 0 1 {name=l156 lab=PB}
C {lab_pin.sym} 6820 -370 0 1 {name=l157 lab=VSS}
T {wire load estimate} 6880 -370 0 0 0.2 0.2 {}
