v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VOFS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=X}
C {opin.sym} -400 -240 0 0 {name=p5 lab=SGA}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=PB}
T {Shunt amplifier with cascode compensation} -400 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=T1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=T}
T {input pair, one p-well at T} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=D2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VOFS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=T2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=T}
T {degenerated to gm1 about 20 uS} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=2 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=T}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {tail, two units, 20 uA} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=7 W=84 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=D1}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VIN}
T {fold source 24 uA, W/L set by PB, long for offset} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=7 W=84 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=D2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VIN}
T {fold source 24 uA, W/L set by PB, long for offset} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VPF}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=NG1}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VIN}
T {fold cascode, 14 uA} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M7 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=D2}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=VPF}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=NG2}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VIN}
T {fold cascode, 14 uA} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M8 L=1 W=28 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=NG1}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=VNC}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=S1}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=VSS}
T {low-voltage cascode load} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=M9 L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=S1}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=NG1}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=VSS}
T {mirror unit, 12 uA, low gm/I for offset, poles near 40 MHz} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=M10 L=1 W=28 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=NG2}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=VNC}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=S2}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=VSS}
T {low-voltage cascode load} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M11 L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=S2}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=NG2}
C {lab_pin.sym} 1220 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=VSS}
T {mirror unit} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=M12 L=1 W=28 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=PG2}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=VNC}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=S3}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=VSS}
T {copy of side 2} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M13 L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=S3}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=NG2}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {mirror unit} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M14 L=3 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=PG2}
C {lab_pin.sym} 320 430 0 1 {name=l55 lab=P3}
C {lab_pin.sym} 320 400 0 1 {name=l56 lab=VIN}
T {mirror unit, 12 uA, low gm/I for offset, PG2 pole near 20 MHz} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M15 L=1 W=56 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=P3}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=VPC}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=PG2}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=VIN}
T {same density as M17} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=M16A L=3 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=PG2}
C {lab_pin.sym} 920 430 0 1 {name=l63 lab=NP}
C {lab_pin.sym} 920 400 0 1 {name=l64 lab=VIN}
T {six units of M14, 70 uA} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M16B L=3 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=PG2}
C {lab_pin.sym} 1220 430 0 1 {name=l67 lab=NP}
C {lab_pin.sym} 1220 400 0 1 {name=l68 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=M16C L=3 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=PG2}
C {lab_pin.sym} 1520 430 0 1 {name=l71 lab=NP}
C {lab_pin.sym} 1520 400 0 1 {name=l72 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M16D L=3 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=PG2}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=NP}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=M16E L=3 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=PG2}
C {lab_pin.sym} 320 630 0 1 {name=l79 lab=NP}
C {lab_pin.sym} 320 600 0 1 {name=l80 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M16F L=3 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=PG2}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=NP}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=M17 L=1 W=336 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=NP}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=VPC}
C {lab_pin.sym} 920 630 0 1 {name=l87 lab=SGA}
C {lab_pin.sym} 920 600 0 1 {name=l88 lab=VIN}
T {cascode, wide for gm} 960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M18 L=1 W=168 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=SGA}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=VNC}
C {lab_pin.sym} 1220 630 0 1 {name=l91 lab=NN}
C {lab_pin.sym} 1220 600 0 1 {name=l92 lab=VSS}
T {cascode, wide for gm} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=M19A L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=NN}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=NG1}
C {lab_pin.sym} 1520 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l96 lab=VSS}
T {six units of M9, 70 uA} 1560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M19B L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=NN}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=NG1}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=M19C L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l101 lab=NN}
C {lab_pin.sym} 280 800 0 0 {name=l102 lab=NG1}
C {lab_pin.sym} 320 830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M19D L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l105 lab=NN}
C {lab_pin.sym} 580 800 0 0 {name=l106 lab=NG1}
C {lab_pin.sym} 620 830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=M19E L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l109 lab=NN}
C {lab_pin.sym} 880 800 0 0 {name=l110 lab=NG1}
C {lab_pin.sym} 920 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M19F L=3 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l113 lab=NN}
C {lab_pin.sym} 1180 800 0 0 {name=l114 lab=NG1}
C {lab_pin.sym} 1220 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 800 0 0 {name=M20 L=4 W=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l117 lab=VIN}
C {lab_pin.sym} 1480 800 0 0 {name=l118 lab=VPF}
C {lab_pin.sym} 1520 830 0 1 {name=l119 lab=VPF}
C {lab_pin.sym} 1520 800 0 1 {name=l120 lab=VIN}
T {VPF about VIN-1.7 V} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=M21 L=2 W=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=VPF}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=NB}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VSS}
T {half unit, 5 uA} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=M22 L=6 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l125 lab=VIN}
C {lab_pin.sym} 280 1000 0 0 {name=l126 lab=VPC}
C {lab_pin.sym} 320 1030 0 1 {name=l127 lab=VPC}
C {lab_pin.sym} 320 1000 0 1 {name=l128 lab=VIN}
T {VPC about VIN-1.8 V, leaves M14 and M16 headroom at slow_cold} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=M23 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=VPC}
C {lab_pin.sym} 580 1000 0 0 {name=l130 lab=NB}
C {lab_pin.sym} 620 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l132 lab=VSS}
T {2 uA, VPC pole near 0.5 MHz} 660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1000 0 0 {name=M24 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l133 lab=VNC}
C {lab_pin.sym} 880 1000 0 0 {name=l134 lab=VNC}
C {lab_pin.sym} 920 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l136 lab=VSS}
T {VNC about 1.5 V, keeps the low-gm/I units saturated} 960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M25 L=2 W=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l137 lab=VIN}
C {lab_pin.sym} 1180 1000 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 1220 1030 0 1 {name=l139 lab=VNC}
C {lab_pin.sym} 1220 1000 0 1 {name=l140 lab=VIN}
T {half unit, 5 uA} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l141 lab=NP}
C {lab_pin.sym} 0 1330 0 0 {name=l142 lab=VIN}
T {Cc/2 = 3.2 pF into PMOS cascode source, above the LDO band at 4.7 nF out} 20 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=C2 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l143 lab=NP}
C {lab_pin.sym} 300 1330 0 0 {name=l144 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C3 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l145 lab=NN}
C {lab_pin.sym} 600 1330 0 0 {name=l146 lab=VIN}
T {Cc/2 = 3.2 pF into NMOS cascode source} 620 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=C4 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l147 lab=NN}
C {lab_pin.sym} 900 1330 0 0 {name=l148 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l149 lab=SGA}
C {lab_pin.sym} 1200 1330 0 0 {name=l150 lab=VSS}
T {adds about 9 pF to SG, sets CA} 1220 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l151 lab=SGA}
C {lab_pin.sym} 1500 1330 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1300 0 0 {name=C9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l153 lab=SGA}
C {lab_pin.sym} 1800 1330 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1300 0 0 {name=C10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l155 lab=SGA}
C {lab_pin.sym} 2100 1330 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1300 0 0 {name=C11 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 0 {name=l157 lab=SGA}
C {lab_pin.sym} 2400 1330 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1300 0 0 {name=C5 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2700 1270 0 0 {name=l159 lab=VPC}
C {lab_pin.sym} 2700 1330 0 0 {name=l160 lab=VSS}
T {VPC must not follow VIN in the loop band, or C1 and C2 carry no current} 2720 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1300 0 0 {name=C6 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 1270 0 0 {name=l161 lab=VPC}
C {lab_pin.sym} 3000 1330 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R1 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l163 lab=T1}
C {lab_pin.sym} 0 1530 0 0 {name=l164 lab=T}
C {lab_pin.sym} -20 1500 0 0 {name=l165 lab=VSS}
T {source degeneration, 25 kohm} 20 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=R2 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1470 0 0 {name=l166 lab=T2}
C {lab_pin.sym} 300 1530 0 0 {name=l167 lab=T}
C {lab_pin.sym} 280 1500 0 0 {name=l168 lab=VSS}
