v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -520 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 -440 0 0 {name=p5 lab=FB}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=FBT}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=PASS_EN}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VDDL}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=NB}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=PB}
C {opin.sym} -400 -200 0 0 {name=p11 lab=RP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=2 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MIR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FBT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=TAIL}
T {input pair, L=2, dense enough at 70 uA that its drain adds little to OTO} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=2 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=OTO}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=TAIL}
T {input pair, matched to M1} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 L=1.2 W=200 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=MIR}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=MIR}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VIN}
T {mirror load, L=1.2 for a Vdsat near 0.14 V at the ceiling, small gate area for the mirror pole} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 L=1.2 W=200 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=MIR}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=OTO}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VIN}
T {mirror load, matched to M3} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 L=2 W=280 nf=56 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=TB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {tail, 140 uA at 28 times MTD, wide for headroom at slow_cold} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RZ W=0.35 L=8.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l21 lab=OTO}
C {lab_pin.sym} 2000 30 0 1 {name=l22 lab=LAG}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=VSS}
T {lag resistor, 9.1k sets the mid-band gain and the OTO pole that MF loads} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CZ1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l24 lab=LAG}
C {lab_pin.sym} 2400 30 0 1 {name=l25 lab=VIN}
T {lag capacitor, 52 units, 94 pF in all} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CZ2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l26 lab=LAG}
C {lab_pin.sym} 2800 30 0 1 {name=l27 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CZ3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l28 lab=LAG}
C {lab_pin.sym} 0 330 0 1 {name=l29 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CZ4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l30 lab=LAG}
C {lab_pin.sym} 400 330 0 1 {name=l31 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CZ5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l32 lab=LAG}
C {lab_pin.sym} 800 330 0 1 {name=l33 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CZ6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l34 lab=LAG}
C {lab_pin.sym} 1200 330 0 1 {name=l35 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CZ7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l36 lab=LAG}
C {lab_pin.sym} 1600 330 0 1 {name=l37 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CZ8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l38 lab=LAG}
C {lab_pin.sym} 2000 330 0 1 {name=l39 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CZ9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l40 lab=LAG}
C {lab_pin.sym} 2400 330 0 1 {name=l41 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CZ10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l42 lab=LAG}
C {lab_pin.sym} 2800 330 0 1 {name=l43 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CZ11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l44 lab=LAG}
C {lab_pin.sym} 0 630 0 1 {name=l45 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CZ12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l46 lab=LAG}
C {lab_pin.sym} 400 630 0 1 {name=l47 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CZ13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l48 lab=LAG}
C {lab_pin.sym} 800 630 0 1 {name=l49 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CZ14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l50 lab=LAG}
C {lab_pin.sym} 1200 630 0 1 {name=l51 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CZ15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l52 lab=LAG}
C {lab_pin.sym} 1600 630 0 1 {name=l53 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CZ16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l54 lab=LAG}
C {lab_pin.sym} 2000 630 0 1 {name=l55 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CZ17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l56 lab=LAG}
C {lab_pin.sym} 2400 630 0 1 {name=l57 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=CZ18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l58 lab=LAG}
C {lab_pin.sym} 2800 630 0 1 {name=l59 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CZ19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l60 lab=LAG}
C {lab_pin.sym} 0 930 0 1 {name=l61 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CZ20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l62 lab=LAG}
C {lab_pin.sym} 400 930 0 1 {name=l63 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CZ21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l64 lab=LAG}
C {lab_pin.sym} 800 930 0 1 {name=l65 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CZ22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l66 lab=LAG}
C {lab_pin.sym} 1200 930 0 1 {name=l67 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CZ23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l68 lab=LAG}
C {lab_pin.sym} 1600 930 0 1 {name=l69 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CZ24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l70 lab=LAG}
C {lab_pin.sym} 2000 930 0 1 {name=l71 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CZ25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l72 lab=LAG}
C {lab_pin.sym} 2400 930 0 1 {name=l73 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CZ26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l74 lab=LAG}
C {lab_pin.sym} 2800 930 0 1 {name=l75 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CZ27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l76 lab=LAG}
C {lab_pin.sym} 0 1230 0 1 {name=l77 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CZ28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l78 lab=LAG}
C {lab_pin.sym} 400 1230 0 1 {name=l79 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CZ29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l80 lab=LAG}
C {lab_pin.sym} 800 1230 0 1 {name=l81 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CZ30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l82 lab=LAG}
C {lab_pin.sym} 1200 1230 0 1 {name=l83 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CZ31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l84 lab=LAG}
C {lab_pin.sym} 1600 1230 0 1 {name=l85 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CZ32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l86 lab=LAG}
C {lab_pin.sym} 2000 1230 0 1 {name=l87 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=CZ33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 1 {name=l88 lab=LAG}
C {lab_pin.sym} 2400 1230 0 1 {name=l89 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1200 0 0 {name=CZ34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 1 {name=l90 lab=LAG}
C {lab_pin.sym} 2800 1230 0 1 {name=l91 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CZ35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l92 lab=LAG}
C {lab_pin.sym} 0 1530 0 1 {name=l93 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CZ36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l94 lab=LAG}
C {lab_pin.sym} 400 1530 0 1 {name=l95 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CZ37 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l96 lab=LAG}
C {lab_pin.sym} 800 1530 0 1 {name=l97 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CZ38 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l98 lab=LAG}
C {lab_pin.sym} 1200 1530 0 1 {name=l99 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=CZ39 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l100 lab=LAG}
C {lab_pin.sym} 1600 1530 0 1 {name=l101 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CZ40 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l102 lab=LAG}
C {lab_pin.sym} 2000 1530 0 1 {name=l103 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5000 0 0 {name=CZ41 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 1 {name=l1100 lab=LAG}
C {lab_pin.sym} 0 5030 0 1 {name=l1101 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 5000 0 0 {name=CZ42 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 4970 0 1 {name=l1102 lab=LAG}
C {lab_pin.sym} 400 5030 0 1 {name=l1103 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 5000 0 0 {name=CZ43 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 4970 0 1 {name=l1104 lab=LAG}
C {lab_pin.sym} 800 5030 0 1 {name=l1105 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5000 0 0 {name=CZ44 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 4970 0 1 {name=l1106 lab=LAG}
C {lab_pin.sym} 1200 5030 0 1 {name=l1107 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 5000 0 0 {name=CZ45 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 4970 0 1 {name=l1108 lab=LAG}
C {lab_pin.sym} 1600 5030 0 1 {name=l1109 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 5000 0 0 {name=CZ46 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 4970 0 1 {name=l1110 lab=LAG}
C {lab_pin.sym} 2000 5030 0 1 {name=l1111 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 5000 0 0 {name=CZ47 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 4970 0 1 {name=l1112 lab=LAG}
C {lab_pin.sym} 2400 5030 0 1 {name=l1113 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 5000 0 0 {name=CZ48 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 4970 0 1 {name=l1114 lab=LAG}
C {lab_pin.sym} 2800 5030 0 1 {name=l1115 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5300 0 0 {name=CZ49 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 5270 0 1 {name=l1116 lab=LAG}
C {lab_pin.sym} 0 5330 0 1 {name=l1117 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 5300 0 0 {name=CZ50 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 5270 0 1 {name=l1118 lab=LAG}
C {lab_pin.sym} 400 5330 0 1 {name=l1119 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 5300 0 0 {name=CZ51 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 5270 0 1 {name=l1120 lab=LAG}
C {lab_pin.sym} 800 5330 0 1 {name=l1121 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5300 0 0 {name=CZ52 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 5270 0 1 {name=l1122 lab=LAG}
C {lab_pin.sym} 1200 5330 0 1 {name=l1123 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1500 0 0 {name=MF L=0.5 W=500 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l104 lab=VIN}
C {lab_pin.sym} 2380 1500 0 0 {name=l105 lab=OTO}
C {lab_pin.sym} 2420 1530 0 1 {name=l106 lab=PG}
C {lab_pin.sym} 2420 1500 0 1 {name=l107 lab=PG}
T {gate follower, 500 um for a low VGS at the ceiling at fs, isolated p-well} 2440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1500 0 0 {name=MSB L=4 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l108 lab=SKB}
C {lab_pin.sym} 2780 1500 0 0 {name=l109 lab=NB}
C {lab_pin.sym} 2820 1530 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2820 1500 0 1 {name=l111 lab=VSS}
T {base sink, about 0.5 uA} 2840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MSE L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l112 lab=PG}
C {lab_pin.sym} -20 1800 0 0 {name=l113 lab=RUN}
C {lab_pin.sym} 20 1830 0 1 {name=l114 lab=SKB}
C {lab_pin.sym} 20 1800 0 1 {name=l115 lab=VSS}
T {base sink enable} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=MR2 L=0.5 W=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l116 lab=VIN}
C {lab_pin.sym} 380 1800 0 0 {name=l117 lab=PG}
C {lab_pin.sym} 420 1830 0 1 {name=l118 lab=RD2}
C {lab_pin.sym} 420 1800 0 1 {name=l119 lab=VIN}
T {tracking replica, four 1 um fingers spread through the pass array, 1:250} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MRD L=2 W=16 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l120 lab=SNK}
C {lab_pin.sym} 780 1800 0 0 {name=l121 lab=SNK}
C {lab_pin.sym} 820 1830 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l123 lab=VSS}
T {sink replica diode, L=2 so the sinks keep their ratio at high VIN} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MSP L=2 W=20 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l124 lab=TRK}
C {lab_pin.sym} 1180 1800 0 0 {name=l125 lab=SNK}
C {lab_pin.sym} 1220 1830 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l127 lab=VSS}
T {tracking sink, 2.5x MRD, first of two units} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MRS L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l128 lab=SNK}
C {lab_pin.sym} 1580 1800 0 0 {name=l129 lab=STOP}
C {lab_pin.sym} 1620 1830 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l131 lab=VSS}
T {sink cut in shutdown} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=CSK1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l132 lab=SNK}
C {lab_pin.sym} 2000 1830 0 1 {name=l133 lab=VSS}
T {tracking filter, eight units, keeps it out of the loop band} 2040 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1800 0 0 {name=CSK2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 1 {name=l134 lab=SNK}
C {lab_pin.sym} 2400 1830 0 1 {name=l135 lab=VSS}
T {second filter unit} 2440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1800 0 0 {name=MP L=0.5 W=1000 nf=1000 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l136 lab=VIN}
C {lab_pin.sym} 2780 1800 0 0 {name=l137 lab=PG}
C {lab_pin.sym} 2820 1830 0 1 {name=l138 lab=VOUT}
C {lab_pin.sym} 2820 1800 0 1 {name=l139 lab=VIN}
T {pass, 10 mA at 0.65 V drop slow cold, 1 um fingers} 2840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=MRP L=0.5 W=10 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l140 lab=VIN}
C {lab_pin.sym} -20 2100 0 0 {name=l141 lab=PG}
C {lab_pin.sym} 20 2130 0 1 {name=l142 lab=RD}
C {lab_pin.sym} 20 2100 0 1 {name=l143 lab=VIN}
T {sense replica, ten 1 um fingers spread through the pass array, 1:100} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2100 0 0 {name=MCS L=0.5 W=100 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l144 lab=RD}
C {lab_pin.sym} 380 2100 0 0 {name=l145 lab=VCG}
C {lab_pin.sym} 420 2130 0 1 {name=l146 lab=RP}
C {lab_pin.sym} 420 2100 0 1 {name=l147 lab=RD}
T {replica cascode, ten times MCD at ten times its current, holds RD at VOUT} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2100 0 0 {name=MCD L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l148 lab=VOUT}
C {lab_pin.sym} 780 2100 0 0 {name=l149 lab=VCG}
C {lab_pin.sym} 820 2130 0 1 {name=l150 lab=VCG}
C {lab_pin.sym} 820 2100 0 1 {name=l151 lab=VOUT}
T {cascode bias diode, matched to MCS} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=MCB L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l152 lab=VCG}
C {lab_pin.sym} 1180 2100 0 0 {name=l153 lab=SNK}
C {lab_pin.sym} 1220 2130 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l155 lab=VSS}
T {a quarter of MRD, the current of one replica finger per MCD} 1240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2100 0 0 {name=ML L=2 W=35 nf=7 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l156 lab=VOUT}
C {lab_pin.sym} 1580 2100 0 0 {name=l157 lab=NB}
C {lab_pin.sym} 1620 2130 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1620 2100 0 1 {name=l159 lab=VSS}
T {minimum load, seven NB units, 70 uA} 1640 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2100 0 0 {name=RT1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2070 0 1 {name=l160 lab=VOUT}
C {lab_pin.sym} 2000 2130 0 1 {name=l161 lab=DT1}
C {lab_pin.sym} 1980 2100 0 0 {name=l162 lab=VSS}
T {divider top, two 60k units} 2040 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2100 0 0 {name=RT2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2070 0 1 {name=l163 lab=DT1}
C {lab_pin.sym} 2400 2130 0 1 {name=l164 lab=FB}
C {lab_pin.sym} 2380 2100 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 2100 0 0 {name=RB1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2070 0 1 {name=l166 lab=FB}
C {lab_pin.sym} 2800 2130 0 1 {name=l167 lab=DB1}
C {lab_pin.sym} 2780 2100 0 0 {name=l168 lab=VSS}
T {divider bottom, four 60k units} 2840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RB2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=l169 lab=DB1}
C {lab_pin.sym} 0 2430 0 1 {name=l170 lab=DB2}
C {lab_pin.sym} -20 2400 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=RB3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 1 {name=l172 lab=DB2}
C {lab_pin.sym} 400 2430 0 1 {name=l173 lab=DB3}
C {lab_pin.sym} 380 2400 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 2400 0 0 {name=RB4 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2370 0 1 {name=l175 lab=DB3}
C {lab_pin.sym} 800 2430 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 780 2400 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CFF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l178 lab=VOUT}
C {lab_pin.sym} 1200 2430 0 1 {name=l179 lab=FB}
T {divider feed-forward, three units, 5.4 pF} 1240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=RMI W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2370 0 1 {name=l180 lab=VIN}
C {lab_pin.sym} 1600 2430 0 1 {name=l181 lab=MIS}
C {lab_pin.sym} 1580 2400 0 0 {name=l182 lab=VSS}
T {degeneration, makes the ramp close to linear} 1640 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MI L=2 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l183 lab=MIS}
C {lab_pin.sym} 1980 2400 0 0 {name=l184 lab=SSG}
C {lab_pin.sym} 2020 2430 0 1 {name=l185 lab=FB}
C {lab_pin.sym} 2020 2400 0 1 {name=l186 lab=VIN}
T {start current, 20 uA holds FB near 1.6 V} 2040 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2400 0 0 {name=RMD1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2370 0 1 {name=l187 lab=VIN}
C {lab_pin.sym} 2400 2430 0 1 {name=l188 lab=MDS1}
C {lab_pin.sym} 2380 2400 0 0 {name=l189 lab=VSS}
T {degeneration, twice RMI} 2440 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2400 0 0 {name=RMD2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2370 0 1 {name=l190 lab=MDS1}
C {lab_pin.sym} 2800 2430 0 1 {name=l191 lab=MDS}
C {lab_pin.sym} 2780 2400 0 0 {name=l192 lab=VSS}
T {second RMD unit} 2840 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2700 0 0 {name=MD L=2 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l193 lab=MDS}
C {lab_pin.sym} -20 2700 0 0 {name=l194 lab=SSD}
C {lab_pin.sym} 20 2730 0 1 {name=l195 lab=SSD}
C {lab_pin.sym} 20 2700 0 1 {name=l196 lab=VIN}
T {sets the start current, 1:2 with MI} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2700 0 0 {name=MDN1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l197 lab=SSD}
C {lab_pin.sym} 380 2700 0 0 {name=l198 lab=STOP}
C {lab_pin.sym} 420 2730 0 1 {name=l199 lab=DNM}
C {lab_pin.sym} 420 2700 0 1 {name=l200 lab=VSS}
T {diode feed on in shutdown} 440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2700 0 0 {name=MSG L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l201 lab=SSD}
C {lab_pin.sym} 780 2700 0 0 {name=l202 lab=STOP}
C {lab_pin.sym} 820 2730 0 1 {name=l203 lab=SSG}
C {lab_pin.sym} 820 2700 0 1 {name=l204 lab=VSS}
T {ties the ramp to the diode in shutdown} 840 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2700 0 0 {name=MDN2 L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l205 lab=DNM}
C {lab_pin.sym} 1180 2700 0 0 {name=l206 lab=NB}
C {lab_pin.sym} 1220 2730 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1220 2700 0 1 {name=l208 lab=VSS}
T {diode feed, one NB unit} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2700 0 0 {name=MUP1 L=4 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l209 lab=VIN}
C {lab_pin.sym} 1580 2700 0 0 {name=l210 lab=PB}
C {lab_pin.sym} 1620 2730 0 1 {name=l211 lab=UPM}
C {lab_pin.sym} 1620 2700 0 1 {name=l212 lab=VIN}
T {ramp current, about 0.5 uA} 1640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2700 0 0 {name=MUP2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l213 lab=UPM}
C {lab_pin.sym} 1980 2700 0 0 {name=l214 lab=STOP}
C {lab_pin.sym} 2020 2730 0 1 {name=l215 lab=SSG}
C {lab_pin.sym} 2020 2700 0 1 {name=l216 lab=VIN}
T {ramp enable} 2040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2700 0 0 {name=CR1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2670 0 1 {name=l217 lab=SSG}
C {lab_pin.sym} 2400 2730 0 1 {name=l218 lab=VIN}
T {ramp capacitor, about 9 pF} 2440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2700 0 0 {name=CR2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 2670 0 1 {name=l219 lab=SSG}
C {lab_pin.sym} 2800 2730 0 1 {name=l220 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CR3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l221 lab=SSG}
C {lab_pin.sym} 0 3030 0 1 {name=l222 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3000 0 0 {name=CR4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2970 0 1 {name=l223 lab=SSG}
C {lab_pin.sym} 400 3030 0 1 {name=l224 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3000 0 0 {name=CR5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l225 lab=SSG}
C {lab_pin.sym} 800 3030 0 1 {name=l226 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3000 0 0 {name=MLP L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l227 lab=VIN}
C {lab_pin.sym} 1180 3000 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 1220 3030 0 1 {name=l229 lab=STOP}
C {lab_pin.sym} 1220 3000 0 1 {name=l230 lab=VIN}
T {bias-free pull-up, a few uA} 1240 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3000 0 0 {name=MLN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l231 lab=STOP}
C {lab_pin.sym} 1580 3000 0 0 {name=l232 lab=PASS_EN}
C {lab_pin.sym} 1620 3030 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1620 3000 0 1 {name=l234 lab=VSS}
T {level shifter pull-down} 1640 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 3000 0 0 {name=MIP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l235 lab=VIN}
C {lab_pin.sym} 1980 3000 0 0 {name=l236 lab=STOP}
C {lab_pin.sym} 2020 3030 0 1 {name=l237 lab=RUN}
C {lab_pin.sym} 2020 3000 0 1 {name=l238 lab=VIN}
T {inverter} 2040 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 3000 0 0 {name=MIN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 1 {name=l239 lab=RUN}
C {lab_pin.sym} 2380 3000 0 0 {name=l240 lab=STOP}
C {lab_pin.sym} 2420 3030 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 2420 3000 0 1 {name=l242 lab=VSS}
T {inverter} 2440 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 3000 0 0 {name=MSW1 L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 2970 0 1 {name=l243 lab=VIN}
C {lab_pin.sym} 2780 3000 0 0 {name=l244 lab=RUN}
C {lab_pin.sym} 2820 3030 0 1 {name=l245 lab=SWM}
C {lab_pin.sym} 2820 3000 0 1 {name=l246 lab=VIN}
T {gate pull-up, about 1 uA for a 1 us turn-off} 2840 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3300 0 0 {name=MSW2 L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l247 lab=SWM}
C {lab_pin.sym} -20 3300 0 0 {name=l248 lab=RUN}
C {lab_pin.sym} 20 3330 0 1 {name=l249 lab=PG}
C {lab_pin.sym} 20 3300 0 1 {name=l250 lab=VIN}
T {second half of the pull-up} 40 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3300 0 0 {name=MSWC L=4 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l900 lab=VIN}
C {lab_pin.sym} 780 3300 0 0 {name=l901 lab=SWM}
C {lab_pin.sym} 820 3330 0 1 {name=l902 lab=SWM}
C {lab_pin.sym} 820 3300 0 1 {name=l903 lab=VIN}
T {holds SWM within a threshold of VIN while both halves are off} 840 3340 0 0 0.2 0.2 {}
C {capa.sym} 400 3300 0 0 {name=Cw_OTO m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 3270 0 1 {name=l251 lab=OTO}
C {lab_pin.sym} 400 3330 0 1 {name=l252 lab=VSS}
T {wire load estimate} 440 3340 0 0 0.2 0.2 {}
C {capa.sym} 800 3300 0 0 {name=Cw_PG m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 3270 0 1 {name=l253 lab=PG}
C {lab_pin.sym} 800 3330 0 1 {name=l254 lab=VSS}
T {wire load estimate} 840 3340 0 0 0.2 0.2 {}
C {capa.sym} 1200 3300 0 0 {name=Cw_FB m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 3270 0 1 {name=l255 lab=FB}
C {lab_pin.sym} 1200 3330 0 1 {name=l256 lab=VSS}
T {wire load estimate} 1240 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3300 0 0 {name=MSP2 L=2 W=20 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l257 lab=TRK}
C {lab_pin.sym} 1580 3300 0 0 {name=l258 lab=SNK}
C {lab_pin.sym} 1620 3330 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1620 3300 0 1 {name=l260 lab=VSS}
T {second tracking sink unit, 1:100 of the pass in all for a fast gate} 1640 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3300 0 0 {name=CFF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 1 {name=l261 lab=VOUT}
C {lab_pin.sym} 2000 3330 0 1 {name=l262 lab=FB}
T {feed-forward, keeps FB stiff against input feedthrough} 2040 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3300 0 0 {name=CFF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3270 0 1 {name=l263 lab=VOUT}
C {lab_pin.sym} 2400 3330 0 1 {name=l264 lab=FB}
T {third feed-forward unit} 2440 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3500 0 0 {name=MTD L=2 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 3470 0 1 {name=l904 lab=TB}
C {lab_pin.sym} 1580 3500 0 0 {name=l905 lab=TB}
C {lab_pin.sym} 1620 3530 0 1 {name=l906 lab=VSS}
C {lab_pin.sym} 1620 3500 0 1 {name=l907 lab=VSS}
T {tail diode, low current density sets the tail's low Vdsat} 1640 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 3500 0 0 {name=MTB L=2 W=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 3470 0 1 {name=l908 lab=VIN}
C {lab_pin.sym} 1980 3500 0 0 {name=l909 lab=PB}
C {lab_pin.sym} 2020 3530 0 1 {name=l910 lab=TB}
C {lab_pin.sym} 2020 3500 0 1 {name=l911 lab=VIN}
T {half PB unit, 5 uA} 2040 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3800 0 0 {name=CSK3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3770 0 1 {name=l1000 lab=SNK}
C {lab_pin.sym} 0 3830 0 1 {name=l1001 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3800 0 0 {name=CSK4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3770 0 1 {name=l1002 lab=SNK}
C {lab_pin.sym} 400 3830 0 1 {name=l1003 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3800 0 0 {name=CSK5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3770 0 1 {name=l1004 lab=SNK}
C {lab_pin.sym} 800 3830 0 1 {name=l1005 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3800 0 0 {name=CSK6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3770 0 1 {name=l1006 lab=SNK}
C {lab_pin.sym} 1200 3830 0 1 {name=l1007 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3800 0 0 {name=CSK7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 3770 0 1 {name=l1008 lab=SNK}
C {lab_pin.sym} 1600 3830 0 1 {name=l1009 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3800 0 0 {name=CSK8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3770 0 1 {name=l1010 lab=SNK}
C {lab_pin.sym} 2000 3830 0 1 {name=l1011 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 3800 0 0 {name=MCT L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 3770 0 1 {name=l1012 lab=RD2}
C {lab_pin.sym} 2380 3800 0 0 {name=l1013 lab=VCG}
C {lab_pin.sym} 2420 3830 0 1 {name=l1014 lab=SNK}
C {lab_pin.sym} 2420 3800 0 1 {name=l1015 lab=RD2}
T {tracking replica cascode, four times MCD at four times its current, holds RD2 at VOUT} 2440 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 3800 0 0 {name=MSPE L=0.5 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 3770 0 1 {name=l1016 lab=PG}
C {lab_pin.sym} 2780 3800 0 0 {name=l1017 lab=TEN}
C {lab_pin.sym} 2820 3830 0 1 {name=l1018 lab=TRK}
C {lab_pin.sym} 2820 3800 0 1 {name=l1019 lab=VSS}
T {tracking sink enable, open while the start current flows} 2840 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4100 0 0 {name=MFB L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4070 0 1 {name=l1020 lab=VIN}
C {lab_pin.sym} -20 4100 0 0 {name=l1021 lab=PB}
C {lab_pin.sym} 20 4130 0 1 {name=l1022 lab=FLG}
C {lab_pin.sym} 20 4100 0 1 {name=l1023 lab=VIN}
T {fictive load reference, 2 uA} 40 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4100 0 0 {name=MFD L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 4070 0 1 {name=l1024 lab=FLG}
C {lab_pin.sym} 380 4100 0 0 {name=l1025 lab=FLG}
C {lab_pin.sym} 420 4130 0 1 {name=l1026 lab=VSS}
C {lab_pin.sym} 420 4100 0 1 {name=l1027 lab=VSS}
T {fictive load diode} 440 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 4100 0 0 {name=MFS L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 4070 0 1 {name=l1028 lab=FLG}
C {lab_pin.sym} 780 4100 0 0 {name=l1029 lab=SNK}
C {lab_pin.sym} 820 4130 0 1 {name=l1030 lab=VSS}
C {lab_pin.sym} 820 4100 0 1 {name=l1031 lab=VSS}
T {takes 1:1000 of the pass current from the reference} 840 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 4100 0 0 {name=MFL L=2 W=100 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 4070 0 1 {name=l1032 lab=VOUT}
C {lab_pin.sym} 1180 4100 0 0 {name=l1033 lab=FLG}
C {lab_pin.sym} 1220 4130 0 1 {name=l1034 lab=VSS}
C {lab_pin.sym} 1220 4100 0 1 {name=l1035 lab=VSS}
T {fictive load, 100 times MFD, off above about 2 mA} 1240 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 4100 0 0 {name=RSS1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 4070 0 1 {name=l1036 lab=VIN}
C {lab_pin.sym} 1600 4130 0 1 {name=l1037 lab=SSR1}
C {lab_pin.sym} 1580 4100 0 0 {name=l1038 lab=VSS}
T {start sink degeneration, four RMI units} 1640 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4100 0 0 {name=RSS2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 4070 0 1 {name=l1039 lab=SSR1}
C {lab_pin.sym} 2000 4130 0 1 {name=l1040 lab=SSR2}
C {lab_pin.sym} 1980 4100 0 0 {name=l1041 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 4100 0 0 {name=RSS3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 4070 0 1 {name=l1042 lab=SSR2}
C {lab_pin.sym} 2400 4130 0 1 {name=l1043 lab=SSR3}
C {lab_pin.sym} 2380 4100 0 0 {name=l1044 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 4100 0 0 {name=RSS4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 4070 0 1 {name=l1045 lab=SSR3}
C {lab_pin.sym} 2800 4130 0 1 {name=l1046 lab=SSS}
C {lab_pin.sym} 2780 4100 0 0 {name=l1047 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4400 0 0 {name=MSS L=2 W=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l1048 lab=SSS}
C {lab_pin.sym} -20 4400 0 0 {name=l1049 lab=SSG}
C {lab_pin.sym} 20 4430 0 1 {name=l1050 lab=STD}
C {lab_pin.sym} 20 4400 0 1 {name=l1051 lab=VIN}
T {start current, a quarter of MI} 40 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4400 0 0 {name=MSTD L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 4370 0 1 {name=l1052 lab=STD}
C {lab_pin.sym} 380 4400 0 0 {name=l1053 lab=STD}
C {lab_pin.sym} 420 4430 0 1 {name=l1054 lab=VSS}
C {lab_pin.sym} 420 4400 0 1 {name=l1055 lab=VSS}
T {start current diode} 440 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 4400 0 0 {name=MSK L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 4370 0 1 {name=l1056 lab=SKS}
C {lab_pin.sym} 780 4400 0 0 {name=l1057 lab=STD}
C {lab_pin.sym} 820 4430 0 1 {name=l1058 lab=VSS}
C {lab_pin.sym} 820 4400 0 1 {name=l1059 lab=VSS}
T {start sink on the pass gate} 840 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 4400 0 0 {name=MSKE L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 4370 0 1 {name=l1060 lab=PG}
C {lab_pin.sym} 1180 4400 0 0 {name=l1061 lab=RUN}
C {lab_pin.sym} 1220 4430 0 1 {name=l1062 lab=SKS}
C {lab_pin.sym} 1220 4400 0 1 {name=l1063 lab=VSS}
T {start sink cut with RUN} 1240 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 4400 0 0 {name=MTU L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 4370 0 1 {name=l1064 lab=VIN}
C {lab_pin.sym} 1580 4400 0 0 {name=l1065 lab=PB}
C {lab_pin.sym} 1620 4430 0 1 {name=l1066 lab=TEN}
C {lab_pin.sym} 1620 4400 0 1 {name=l1067 lab=VIN}
T {tracking enable pull-up, 0.5 uA} 1640 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 4400 0 0 {name=MTH L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 4370 0 1 {name=l1068 lab=TEN}
C {lab_pin.sym} 1980 4400 0 0 {name=l1069 lab=STD}
C {lab_pin.sym} 2020 4430 0 1 {name=l1070 lab=VSS}
C {lab_pin.sym} 2020 4400 0 1 {name=l1071 lab=VSS}
T {holds the tracking sink off while the start current exceeds MTU} 2040 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 4400 0 0 {name=MTS L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 4370 0 1 {name=l1072 lab=TEN}
C {lab_pin.sym} 2380 4400 0 0 {name=l1073 lab=STOP}
C {lab_pin.sym} 2420 4430 0 1 {name=l1074 lab=VSS}
C {lab_pin.sym} 2420 4400 0 1 {name=l1075 lab=VSS}
T {tracking enable low in shutdown} 2440 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4700 0 0 {name=MTO L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 4670 0 1 {name=l1084 lab=TB}
C {lab_pin.sym} 380 4700 0 0 {name=l1085 lab=STOP}
C {lab_pin.sym} 420 4730 0 1 {name=l1086 lab=VSS}
C {lab_pin.sym} 420 4700 0 1 {name=l1087 lab=VSS}
T {holds the OTA tail off until the pass is enabled} 440 4740 0 0 0.2 0.2 {}
