v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=VREF}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=VDDL}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=NB}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=PB}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=PASS_EN}
C {opin.sym} -200 -240 0 0 {name=p9 lab=PG}
T {own divider on VOUT, 3 + 7 units of 100 kohm and a trim, 1.71 V at VREF} 140 -100 0 0 0.3 0.3 {}
T {few long units, so the 1 Gohm node shunts of the benches move the ratio little} 140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RT1 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=T1}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=RT2 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -30 0 0 {name=l4 lab=T1}
C {lab_pin.sym} 460 30 0 0 {name=l5 lab=T2}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RT3 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=T2}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=DIV}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=RB1 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -30 0 0 {name=l10 lab=DIV}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=B1}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=RB2 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l13 lab=B1}
C {lab_pin.sym} 1240 30 0 0 {name=l14 lab=B2}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RB3 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l16 lab=B2}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=B3}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=RB4 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l19 lab=B3}
C {lab_pin.sym} 1760 30 0 0 {name=l20 lab=B4}
C {lab_pin.sym} 1740 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=RB5 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 lab=B4}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=B5}
C {lab_pin.sym} 2000 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 0 0 0 {name=RB6 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -30 0 0 {name=l25 lab=B5}
C {lab_pin.sym} 2280 30 0 0 {name=l26 lab=B6}
C {lab_pin.sym} 2260 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2540 0 0 0 {name=RB7 W=0.35 L=99.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2540 -30 0 0 {name=l28 lab=B6}
C {lab_pin.sym} 2540 30 0 0 {name=l29 lab=BX}
C {lab_pin.sym} 2520 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RX W=0.35 L=4.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l31 lab=BX}
C {lab_pin.sym} 200 230 0 0 {name=l32 lab=RS}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=VSS}
T {trim, 0.059 units to 7.059 : 3} 240 140 0 0 0.2 0.2 {}
T {hysteresis} 140 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RH W=0.35 L=27.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l34 lab=RS}
C {lab_pin.sym} 200 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l36 lab=VSS}
T {0.288 units, release near 1.69 V} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 600 0 0 {name=MHS W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l37 lab=RS}
C {lab_pin.sym} 480 630 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l39 lab=CO}
C {lab_pin.sym} 480 600 0 1 {name=l40 lab=VSS}
T {shorts RH while CO is high, under 0.5 kohm on} 500 540 0 0 0.2 0.2 {}
C {capa.sym} 720 600 0 0 {name=Cw_div value=50f m=1 }
C {lab_pin.sym} 720 570 0 0 {name=l41 lab=DIV}
C {lab_pin.sym} 720 630 0 0 {name=l42 lab=VSS}
T {wire load estimate} 760 540 0 0 0.2 0.2 {}
T {comparator on VIN} 140 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=MTB W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 220 930 0 1 {name=l44 lab=TB}
C {lab_pin.sym} 180 900 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 220 900 0 1 {name=l46 lab=VIN}
T {PB copy, about 0.7 uA} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 900 0 0 {name=MTD W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l47 lab=TB}
C {lab_pin.sym} 480 930 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 440 900 0 0 {name=l49 lab=TB}
C {lab_pin.sym} 480 900 0 1 {name=l50 lab=VSS}
T {own diode at a fifteenth of NB's density} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 900 0 0 {name=MT W=10 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 740 930 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 700 900 0 0 {name=l53 lab=TB}
C {lab_pin.sym} 740 900 0 1 {name=l54 lab=VSS}
T {tail, twice MTD, low Vdsat under inputs at 1.2 V} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 900 0 0 {name=M1 W=20 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l55 lab=A}
C {lab_pin.sym} 1000 930 0 1 {name=l56 lab=TAIL}
C {lab_pin.sym} 960 900 0 0 {name=l57 lab=DIV}
C {lab_pin.sym} 1000 900 0 1 {name=l58 lab=TAIL}
T {input pair, 80 um2 each for under 1 mV sigma} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 900 0 0 {name=M2 W=20 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=l59 lab=O1}
C {lab_pin.sym} 1260 930 0 1 {name=l60 lab=TAIL}
C {lab_pin.sym} 1220 900 0 0 {name=l61 lab=VREF}
C {lab_pin.sym} 1260 900 0 1 {name=l62 lab=TAIL}
T {matched to M1, own p-well} 1280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1100 0 0 {name=M3 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 220 1130 0 1 {name=l64 lab=A}
C {lab_pin.sym} 180 1100 0 0 {name=l65 lab=A}
C {lab_pin.sym} 220 1100 0 1 {name=l66 lab=VIN}
T {mirror load, long and strongly inverted so its offset counts little} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1100 0 0 {name=M4 W=4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 1070 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 480 1130 0 1 {name=l68 lab=O1}
C {lab_pin.sym} 440 1100 0 0 {name=l69 lab=A}
C {lab_pin.sym} 480 1100 0 1 {name=l70 lab=VIN}
T {matched to M3} 500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1100 0 0 {name=M5 W=8 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 740 1130 0 1 {name=l72 lab=CO}
C {lab_pin.sym} 700 1100 0 0 {name=l73 lab=O1}
C {lab_pin.sym} 740 1100 0 1 {name=l74 lab=VIN}
T {second stage, twice M3 for no systematic offset} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1100 0 0 {name=M6 W=10 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l75 lab=CO}
C {lab_pin.sym} 1000 1130 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 960 1100 0 0 {name=l77 lab=TB}
C {lab_pin.sym} 1000 1100 0 1 {name=l78 lab=VSS}
T {sink, as MT} 1020 1040 0 0 0.2 0.2 {}
T {output on VDDL} 140 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1350 0 0 {name=MLP W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l79 lab=VDDL}
C {lab_pin.sym} 220 1380 0 1 {name=l80 lab=GOOD}
C {lab_pin.sym} 180 1350 0 0 {name=l81 lab=CO}
C {lab_pin.sym} 220 1350 0 1 {name=l82 lab=VDDL}
T {5 V inverter on VDDL takes CO at VIN levels, wide for 1.3 V of drive at slow_cold} 240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1350 0 0 {name=MLN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 1320 0 1 {name=l83 lab=GOOD}
C {lab_pin.sym} 480 1380 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 440 1350 0 0 {name=l85 lab=CO}
C {lab_pin.sym} 480 1350 0 1 {name=l86 lab=VSS}
T {small, CO drives it from VIN} 500 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1350 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1320 0 1 {name=l87 lab=VDDL}
C {lab_pin.sym} 740 1380 0 1 {name=l88 lab=PGB}
C {lab_pin.sym} 700 1350 0 0 {name=l89 lab=GOOD}
C {lab_pin.sym} 740 1350 0 1 {name=l90 lab=VDDL}
T {gate with PASS_EN} 760 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1350 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1320 0 1 {name=l91 lab=VDDL}
C {lab_pin.sym} 1000 1380 0 1 {name=l92 lab=PGB}
C {lab_pin.sym} 960 1350 0 0 {name=l93 lab=PASS_EN}
C {lab_pin.sym} 1000 1350 0 1 {name=l94 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1350 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1320 0 1 {name=l95 lab=PGB}
C {lab_pin.sym} 1260 1380 0 1 {name=l96 lab=NA}
C {lab_pin.sym} 1220 1350 0 0 {name=l97 lab=GOOD}
C {lab_pin.sym} 1260 1350 0 1 {name=l98 lab=VSS}
T {series pair, twice the inverter's width} 1280 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1350 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1320 0 1 {name=l99 lab=NA}
C {lab_pin.sym} 1520 1380 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1480 1350 0 0 {name=l101 lab=PASS_EN}
C {lab_pin.sym} 1520 1350 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1550 0 0 {name=MPO W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1520 0 1 {name=l103 lab=VDDL}
C {lab_pin.sym} 220 1580 0 1 {name=l104 lab=PG}
C {lab_pin.sym} 180 1550 0 0 {name=l105 lab=PGB}
C {lab_pin.sym} 220 1550 0 1 {name=l106 lab=VDDL}
T {output inverter on VDDL} 240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1550 0 0 {name=MNO W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1520 0 1 {name=l107 lab=PG}
C {lab_pin.sym} 480 1580 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 440 1550 0 0 {name=l109 lab=PGB}
C {lab_pin.sym} 480 1550 0 1 {name=l110 lab=VSS}
