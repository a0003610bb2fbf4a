v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSSP}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=VOFS}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=SG}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=RS}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=USR}
T {shunt device} 140 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MC1 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=DM}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VOFS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSSP}
T {cascode, 5 x 1000 um, gate at VOFS holds DM near 1.2 V} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 0 0 0 {name=MC2 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=DM}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=VOFS}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VSSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=MC3 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=DM}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=VOFS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 0 0 0 {name=MC4 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=DM}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=VOFS}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=VSSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 0 0 0 {name=MC5 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 1260 30 0 1 {name=l18 lab=DM}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=VOFS}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=VSSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MS1 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=DM}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=SM}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=SG}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSSP}
T {shunt device, 5 x 1000 um, 16 mA at 0.2 V overdrive} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MS2 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=DM}
C {lab_pin.sym} 220 230 0 1 {name=l26 lab=SM}
C {lab_pin.sym} 180 200 0 0 {name=l27 lab=SG}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=VSSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 200 0 0 {name=MS3 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l29 lab=DM}
C {lab_pin.sym} 480 230 0 1 {name=l30 lab=SM}
C {lab_pin.sym} 440 200 0 0 {name=l31 lab=SG}
C {lab_pin.sym} 480 200 0 1 {name=l32 lab=VSSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 200 0 0 {name=MS4 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l33 lab=DM}
C {lab_pin.sym} 740 230 0 1 {name=l34 lab=SM}
C {lab_pin.sym} 700 200 0 0 {name=l35 lab=SG}
C {lab_pin.sym} 740 200 0 1 {name=l36 lab=VSSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 200 0 0 {name=MS5 W=1000 L=0.5 nf=200 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l37 lab=DM}
C {lab_pin.sym} 1000 230 0 1 {name=l38 lab=SM}
C {lab_pin.sym} 960 200 0 0 {name=l39 lab=SG}
C {lab_pin.sym} 1000 200 0 1 {name=l40 lab=VSSP}
T {Rd, 40 units in parallel, 12 ohm} 140 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RD1 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l41 lab=SM}
C {lab_pin.sym} 200 430 0 0 {name=l42 lab=RDB}
C {lab_pin.sym} 180 400 0 0 {name=l43 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=RD2 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 0 {name=l44 lab=SM}
C {lab_pin.sym} 460 430 0 0 {name=l45 lab=RDB}
C {lab_pin.sym} 440 400 0 0 {name=l46 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=RD3 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l47 lab=SM}
C {lab_pin.sym} 720 430 0 0 {name=l48 lab=RDB}
C {lab_pin.sym} 700 400 0 0 {name=l49 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=RD4 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 0 0 {name=l50 lab=SM}
C {lab_pin.sym} 980 430 0 0 {name=l51 lab=RDB}
C {lab_pin.sym} 960 400 0 0 {name=l52 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1240 400 0 0 {name=RD5 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 370 0 0 {name=l53 lab=SM}
C {lab_pin.sym} 1240 430 0 0 {name=l54 lab=RDB}
C {lab_pin.sym} 1220 400 0 0 {name=l55 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=RD6 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l56 lab=SM}
C {lab_pin.sym} 1500 430 0 0 {name=l57 lab=RDB}
C {lab_pin.sym} 1480 400 0 0 {name=l58 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RD7 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l59 lab=SM}
C {lab_pin.sym} 200 630 0 0 {name=l60 lab=RDB}
C {lab_pin.sym} 180 600 0 0 {name=l61 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=RD8 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 570 0 0 {name=l62 lab=SM}
C {lab_pin.sym} 460 630 0 0 {name=l63 lab=RDB}
C {lab_pin.sym} 440 600 0 0 {name=l64 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RD9 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l65 lab=SM}
C {lab_pin.sym} 720 630 0 0 {name=l66 lab=RDB}
C {lab_pin.sym} 700 600 0 0 {name=l67 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 980 600 0 0 {name=RD10 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 570 0 0 {name=l68 lab=SM}
C {lab_pin.sym} 980 630 0 0 {name=l69 lab=RDB}
C {lab_pin.sym} 960 600 0 0 {name=l70 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1240 600 0 0 {name=RD11 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 570 0 0 {name=l71 lab=SM}
C {lab_pin.sym} 1240 630 0 0 {name=l72 lab=RDB}
C {lab_pin.sym} 1220 600 0 0 {name=l73 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RD12 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l74 lab=SM}
C {lab_pin.sym} 1500 630 0 0 {name=l75 lab=RDB}
C {lab_pin.sym} 1480 600 0 0 {name=l76 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=RD13 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l77 lab=SM}
C {lab_pin.sym} 200 830 0 0 {name=l78 lab=RDB}
C {lab_pin.sym} 180 800 0 0 {name=l79 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 460 800 0 0 {name=RD14 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 770 0 0 {name=l80 lab=SM}
C {lab_pin.sym} 460 830 0 0 {name=l81 lab=RDB}
C {lab_pin.sym} 440 800 0 0 {name=l82 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 720 800 0 0 {name=RD15 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 770 0 0 {name=l83 lab=SM}
C {lab_pin.sym} 720 830 0 0 {name=l84 lab=RDB}
C {lab_pin.sym} 700 800 0 0 {name=l85 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 980 800 0 0 {name=RD16 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 770 0 0 {name=l86 lab=SM}
C {lab_pin.sym} 980 830 0 0 {name=l87 lab=RDB}
C {lab_pin.sym} 960 800 0 0 {name=l88 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1240 800 0 0 {name=RD17 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 770 0 0 {name=l89 lab=SM}
C {lab_pin.sym} 1240 830 0 0 {name=l90 lab=RDB}
C {lab_pin.sym} 1220 800 0 0 {name=l91 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=RD18 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 0 {name=l92 lab=SM}
C {lab_pin.sym} 1500 830 0 0 {name=l93 lab=RDB}
C {lab_pin.sym} 1480 800 0 0 {name=l94 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=RD19 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 0 0 {name=l95 lab=SM}
C {lab_pin.sym} 200 1030 0 0 {name=l96 lab=RDB}
C {lab_pin.sym} 180 1000 0 0 {name=l97 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 460 1000 0 0 {name=RD20 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 970 0 0 {name=l98 lab=SM}
C {lab_pin.sym} 460 1030 0 0 {name=l99 lab=RDB}
C {lab_pin.sym} 440 1000 0 0 {name=l100 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 720 1000 0 0 {name=RD21 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 970 0 0 {name=l101 lab=SM}
C {lab_pin.sym} 720 1030 0 0 {name=l102 lab=RDB}
C {lab_pin.sym} 700 1000 0 0 {name=l103 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 980 1000 0 0 {name=RD22 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 970 0 0 {name=l104 lab=SM}
C {lab_pin.sym} 980 1030 0 0 {name=l105 lab=RDB}
C {lab_pin.sym} 960 1000 0 0 {name=l106 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1240 1000 0 0 {name=RD23 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 970 0 0 {name=l107 lab=SM}
C {lab_pin.sym} 1240 1030 0 0 {name=l108 lab=RDB}
C {lab_pin.sym} 1220 1000 0 0 {name=l109 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=RD24 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 0 0 {name=l110 lab=SM}
C {lab_pin.sym} 1500 1030 0 0 {name=l111 lab=RDB}
C {lab_pin.sym} 1480 1000 0 0 {name=l112 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RD25 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l113 lab=SM}
C {lab_pin.sym} 200 1230 0 0 {name=l114 lab=RDB}
C {lab_pin.sym} 180 1200 0 0 {name=l115 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 460 1200 0 0 {name=RD26 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 1170 0 0 {name=l116 lab=SM}
C {lab_pin.sym} 460 1230 0 0 {name=l117 lab=RDB}
C {lab_pin.sym} 440 1200 0 0 {name=l118 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 720 1200 0 0 {name=RD27 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1170 0 0 {name=l119 lab=SM}
C {lab_pin.sym} 720 1230 0 0 {name=l120 lab=RDB}
C {lab_pin.sym} 700 1200 0 0 {name=l121 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 980 1200 0 0 {name=RD28 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1170 0 0 {name=l122 lab=SM}
C {lab_pin.sym} 980 1230 0 0 {name=l123 lab=RDB}
C {lab_pin.sym} 960 1200 0 0 {name=l124 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1240 1200 0 0 {name=RD29 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1170 0 0 {name=l125 lab=SM}
C {lab_pin.sym} 1240 1230 0 0 {name=l126 lab=RDB}
C {lab_pin.sym} 1220 1200 0 0 {name=l127 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=RD30 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l128 lab=SM}
C {lab_pin.sym} 1500 1230 0 0 {name=l129 lab=RDB}
C {lab_pin.sym} 1480 1200 0 0 {name=l130 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RD31 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l131 lab=SM}
C {lab_pin.sym} 200 1430 0 0 {name=l132 lab=RDB}
C {lab_pin.sym} 180 1400 0 0 {name=l133 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 460 1400 0 0 {name=RD32 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 1370 0 0 {name=l134 lab=SM}
C {lab_pin.sym} 460 1430 0 0 {name=l135 lab=RDB}
C {lab_pin.sym} 440 1400 0 0 {name=l136 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 720 1400 0 0 {name=RD33 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1370 0 0 {name=l137 lab=SM}
C {lab_pin.sym} 720 1430 0 0 {name=l138 lab=RDB}
C {lab_pin.sym} 700 1400 0 0 {name=l139 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 980 1400 0 0 {name=RD34 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1370 0 0 {name=l140 lab=SM}
C {lab_pin.sym} 980 1430 0 0 {name=l141 lab=RDB}
C {lab_pin.sym} 960 1400 0 0 {name=l142 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1240 1400 0 0 {name=RD35 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1370 0 0 {name=l143 lab=SM}
C {lab_pin.sym} 1240 1430 0 0 {name=l144 lab=RDB}
C {lab_pin.sym} 1220 1400 0 0 {name=l145 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 1500 1400 0 0 {name=RD36 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l146 lab=SM}
C {lab_pin.sym} 1500 1430 0 0 {name=l147 lab=RDB}
C {lab_pin.sym} 1480 1400 0 0 {name=l148 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=RD37 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 0 {name=l149 lab=SM}
C {lab_pin.sym} 200 1630 0 0 {name=l150 lab=RDB}
C {lab_pin.sym} 180 1600 0 0 {name=l151 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 460 1600 0 0 {name=RD38 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 1570 0 0 {name=l152 lab=SM}
C {lab_pin.sym} 460 1630 0 0 {name=l153 lab=RDB}
C {lab_pin.sym} 440 1600 0 0 {name=l154 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 720 1600 0 0 {name=RD39 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1570 0 0 {name=l155 lab=SM}
C {lab_pin.sym} 720 1630 0 0 {name=l156 lab=RDB}
C {lab_pin.sym} 700 1600 0 0 {name=l157 lab=VSSP}
C {sky130_fd_pr/res_high_po.sym} 980 1600 0 0 {name=RD40 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1570 0 0 {name=l158 lab=SM}
C {lab_pin.sym} 980 1630 0 0 {name=l159 lab=RDB}
C {lab_pin.sym} 960 1600 0 0 {name=l160 lab=VSSP}
C {sky130_fd_pr/res_generic_m1.sym} 1240 1600 0 0 {name=RW W=10 L=24 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1240 1570 0 0 {name=l161 lab=RDB}
C {lab_pin.sym} 1240 1630 0 0 {name=l162 lab=VSSP}
T {VSSP strap, 0.3 ohm} 1280 1540 0 0 0.2 0.2 {}
T {sense replica} 140 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=MCS W=50 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l163 lab=RS}
C {lab_pin.sym} 220 1830 0 1 {name=l164 lab=DS}
C {lab_pin.sym} 180 1800 0 0 {name=l165 lab=VOFS}
C {lab_pin.sym} 220 1800 0 1 {name=l166 lab=VSS}
T {sense replica 1:100, drain to X, same cascode density} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1800 0 0 {name=MS W=50 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 1 {name=l167 lab=DS}
C {lab_pin.sym} 480 1830 0 1 {name=l168 lab=SS}
C {lab_pin.sym} 440 1800 0 0 {name=l169 lab=SG}
C {lab_pin.sym} 480 1800 0 1 {name=l170 lab=VSS}
T {1/100 of MS, same fingers} 500 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1800 0 0 {name=RDS00 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1770 0 0 {name=l171 lab=SS}
C {lab_pin.sym} 720 1830 0 0 {name=l172 lab=SS_01}
C {lab_pin.sym} 700 1800 0 0 {name=l173 lab=VSS}
T {2 strings of 5 units, 100 x Rd} 760 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 1800 0 0 {name=RDS01 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1770 0 0 {name=l174 lab=SS_01}
C {lab_pin.sym} 980 1830 0 0 {name=l175 lab=SS_02}
C {lab_pin.sym} 960 1800 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 1800 0 0 {name=RDS02 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1770 0 0 {name=l177 lab=SS_02}
C {lab_pin.sym} 1240 1830 0 0 {name=l178 lab=SS_03}
C {lab_pin.sym} 1220 1800 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1800 0 0 {name=RDS03 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l180 lab=SS_03}
C {lab_pin.sym} 1500 1830 0 0 {name=l181 lab=SS_04}
C {lab_pin.sym} 1480 1800 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 2000 0 0 {name=RDS04 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1970 0 0 {name=l183 lab=SS_04}
C {lab_pin.sym} 200 2030 0 0 {name=l184 lab=SSB}
C {lab_pin.sym} 180 2000 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 2000 0 0 {name=RDS10 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 1970 0 0 {name=l186 lab=SS}
C {lab_pin.sym} 460 2030 0 0 {name=l187 lab=SS_11}
C {lab_pin.sym} 440 2000 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 2000 0 0 {name=RDS11 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1970 0 0 {name=l189 lab=SS_11}
C {lab_pin.sym} 720 2030 0 0 {name=l190 lab=SS_12}
C {lab_pin.sym} 700 2000 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 2000 0 0 {name=RDS12 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1970 0 0 {name=l192 lab=SS_12}
C {lab_pin.sym} 980 2030 0 0 {name=l193 lab=SS_13}
C {lab_pin.sym} 960 2000 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 2000 0 0 {name=RDS13 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1970 0 0 {name=l195 lab=SS_13}
C {lab_pin.sym} 1240 2030 0 0 {name=l196 lab=SS_14}
C {lab_pin.sym} 1220 2000 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2000 0 0 {name=RDS14 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1970 0 0 {name=l198 lab=SS_14}
C {lab_pin.sym} 1500 2030 0 0 {name=l199 lab=SSB}
C {lab_pin.sym} 1480 2000 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 200 2200 0 0 {name=RWS W=1 L=231.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} 200 2170 0 0 {name=l201 lab=SSB}
C {lab_pin.sym} 200 2230 0 0 {name=l202 lab=VSS}
T {100 x the VSSP strap} 240 2140 0 0 0.2 0.2 {}
T {under-shunt replica} 140 2300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2400 0 0 {name=MCU W=50 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l203 lab=USR}
C {lab_pin.sym} 220 2430 0 1 {name=l204 lab=DU}
C {lab_pin.sym} 180 2400 0 0 {name=l205 lab=VOFS}
C {lab_pin.sym} 220 2400 0 1 {name=l206 lab=VSS}
T {under-shunt replica 1:100, same cascode density} 240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 2400 0 0 {name=MU W=50 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 2370 0 1 {name=l207 lab=DU}
C {lab_pin.sym} 480 2430 0 1 {name=l208 lab=SU}
C {lab_pin.sym} 440 2400 0 0 {name=l209 lab=SG}
C {lab_pin.sym} 480 2400 0 1 {name=l210 lab=VSS}
T {1/100 of MS, same fingers} 500 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 2400 0 0 {name=RDU00 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2370 0 0 {name=l211 lab=SU}
C {lab_pin.sym} 720 2430 0 0 {name=l212 lab=SU_01}
C {lab_pin.sym} 700 2400 0 0 {name=l213 lab=VSS}
T {2 strings of 5 units, 100 x Rd} 760 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 2400 0 0 {name=RDU01 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 2370 0 0 {name=l214 lab=SU_01}
C {lab_pin.sym} 980 2430 0 0 {name=l215 lab=SU_02}
C {lab_pin.sym} 960 2400 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 2400 0 0 {name=RDU02 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 2370 0 0 {name=l217 lab=SU_02}
C {lab_pin.sym} 1240 2430 0 0 {name=l218 lab=SU_03}
C {lab_pin.sym} 1220 2400 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=RDU03 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 0 {name=l220 lab=SU_03}
C {lab_pin.sym} 1500 2430 0 0 {name=l221 lab=SU_04}
C {lab_pin.sym} 1480 2400 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 2600 0 0 {name=RDU04 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2570 0 0 {name=l223 lab=SU_04}
C {lab_pin.sym} 200 2630 0 0 {name=l224 lab=SUB}
C {lab_pin.sym} 180 2600 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 2600 0 0 {name=RDU10 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 2570 0 0 {name=l226 lab=SU}
C {lab_pin.sym} 460 2630 0 0 {name=l227 lab=SU_11}
C {lab_pin.sym} 440 2600 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 2600 0 0 {name=RDU11 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2570 0 0 {name=l229 lab=SU_11}
C {lab_pin.sym} 720 2630 0 0 {name=l230 lab=SU_12}
C {lab_pin.sym} 700 2600 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 2600 0 0 {name=RDU12 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 2570 0 0 {name=l232 lab=SU_12}
C {lab_pin.sym} 980 2630 0 0 {name=l233 lab=SU_13}
C {lab_pin.sym} 960 2600 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 2600 0 0 {name=RDU13 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 2570 0 0 {name=l235 lab=SU_13}
C {lab_pin.sym} 1240 2630 0 0 {name=l236 lab=SU_14}
C {lab_pin.sym} 1220 2600 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2600 0 0 {name=RDU14 W=2.85 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2570 0 0 {name=l238 lab=SU_14}
C {lab_pin.sym} 1500 2630 0 0 {name=l239 lab=SUB}
C {lab_pin.sym} 1480 2600 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 200 2800 0 0 {name=RWU W=1 L=231.5 model=res_generic_m1 mult=1}
C {lab_pin.sym} 200 2770 0 0 {name=l241 lab=SUB}
C {lab_pin.sym} 200 2830 0 0 {name=l242 lab=VSS}
T {100 x the VSSP strap} 240 2740 0 0 0.2 0.2 {}
C {capa.sym} 460 2800 0 0 {name=Cw_sg value=100f m=1 }
C {lab_pin.sym} 460 2770 0 0 {name=l243 lab=SG}
C {lab_pin.sym} 460 2830 0 0 {name=l244 lab=VSSP}
T {wire load estimate} 500 2740 0 0 0.2 0.2 {}
