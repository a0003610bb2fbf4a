v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VDDL}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=NB}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=PB}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=USR}
C {opin.sym} -200 -260 0 0 {name=p8 lab=US}
T {replica mirror} 140 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MLA W=15 L=2 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=SA}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VIN}
T {limits the replica near 15 uA, 3x trip} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 0 0 0 {name=MLB W=7.5 L=2 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=SB}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VIN}
T {copy limit 7.5 uA, same drop as MLA} 500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=MPU W=80 L=8 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=SA}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=USR}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=USR}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VIN}
T {replica diode, L=8 against CLM} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 0 0 0 {name=MPO W=40 L=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=SB}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=RUS}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=USR}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=VIN}
T {1:2 copy into RUS} 1020 -60 0 0 0.2 0.2 {}
T {RUS, 16 x 31.5 kohm, trip near 2.4 uA at VREF} 140 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RUS1 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l17 lab=RUS}
C {lab_pin.sym} 200 230 0 0 {name=l18 lab=RUS1}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=RUS2 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 0 {name=l20 lab=RUS1}
C {lab_pin.sym} 460 230 0 0 {name=l21 lab=RUS2}
C {lab_pin.sym} 440 200 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RUS3 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 0 {name=l23 lab=RUS2}
C {lab_pin.sym} 720 230 0 0 {name=l24 lab=RUS3}
C {lab_pin.sym} 700 200 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=RUS4 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 170 0 0 {name=l26 lab=RUS3}
C {lab_pin.sym} 980 230 0 0 {name=l27 lab=RUS4}
C {lab_pin.sym} 960 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 200 0 0 {name=RUS5 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 170 0 0 {name=l29 lab=RUS4}
C {lab_pin.sym} 1240 230 0 0 {name=l30 lab=RUS5}
C {lab_pin.sym} 1220 200 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RUS6 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l32 lab=RUS5}
C {lab_pin.sym} 1500 230 0 0 {name=l33 lab=RUS6}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RUS7 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l35 lab=RUS6}
C {lab_pin.sym} 200 430 0 0 {name=l36 lab=RUS7}
C {lab_pin.sym} 180 400 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=RUS8 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 0 {name=l38 lab=RUS7}
C {lab_pin.sym} 460 430 0 0 {name=l39 lab=RUS8}
C {lab_pin.sym} 440 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=RUS9 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l41 lab=RUS8}
C {lab_pin.sym} 720 430 0 0 {name=l42 lab=RUS9}
C {lab_pin.sym} 700 400 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=RUS10 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 0 0 {name=l44 lab=RUS9}
C {lab_pin.sym} 980 430 0 0 {name=l45 lab=RUS10}
C {lab_pin.sym} 960 400 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 400 0 0 {name=RUS11 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 370 0 0 {name=l47 lab=RUS10}
C {lab_pin.sym} 1240 430 0 0 {name=l48 lab=RUS11}
C {lab_pin.sym} 1220 400 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=RUS12 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l50 lab=RUS11}
C {lab_pin.sym} 1500 430 0 0 {name=l51 lab=RUS12}
C {lab_pin.sym} 1480 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RUS13 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l53 lab=RUS12}
C {lab_pin.sym} 200 630 0 0 {name=l54 lab=RUS13}
C {lab_pin.sym} 180 600 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=RUS14 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 570 0 0 {name=l56 lab=RUS13}
C {lab_pin.sym} 460 630 0 0 {name=l57 lab=RUS14}
C {lab_pin.sym} 440 600 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RUS15 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l59 lab=RUS14}
C {lab_pin.sym} 720 630 0 0 {name=l60 lab=RUS15}
C {lab_pin.sym} 700 600 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 600 0 0 {name=RUS16 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 570 0 0 {name=l62 lab=RUS15}
C {lab_pin.sym} 980 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 960 600 0 0 {name=l64 lab=VSS}
T {RUS clamp} 140 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MFC W=100 L=1 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 220 830 0 1 {name=l66 lab=CG}
C {lab_pin.sym} 180 800 0 0 {name=l67 lab=VREF}
C {lab_pin.sym} 220 800 0 1 {name=l68 lab=VSS}
T {VREF less one NMOS Vgs, weak inversion} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 800 0 0 {name=MFS W=1 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l69 lab=CG}
C {lab_pin.sym} 480 830 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 480 800 0 1 {name=l72 lab=VSS}
T {0.25 uA} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 800 0 0 {name=MCL W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l73 lab=RUS}
C {lab_pin.sym} 740 830 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 700 800 0 0 {name=l75 lab=CG}
C {lab_pin.sym} 740 800 0 1 {name=l76 lab=RUS}
T {under 0.1 uA at 1.45 V, 4 uA near 1.8 V} 760 740 0 0 0.2 0.2 {}
T {comparator} 140 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=MHS W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l77 lab=RUS}
C {lab_pin.sym} 220 1030 0 1 {name=l78 lab=HS}
C {lab_pin.sym} 180 1000 0 0 {name=l79 lab=CO}
C {lab_pin.sym} 220 1000 0 1 {name=l80 lab=VSS}
T {hysteresis switch} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1000 0 0 {name=MH W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l81 lab=HS}
C {lab_pin.sym} 480 1030 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l83 lab=NB}
C {lab_pin.sym} 480 1000 0 1 {name=l84 lab=VSS}
T {0.5 uA, release near 0.6 mA} 500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1000 0 0 {name=MT W=2.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l85 lab=TAIL}
C {lab_pin.sym} 740 1030 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 700 1000 0 0 {name=l87 lab=NB}
C {lab_pin.sym} 740 1000 0 1 {name=l88 lab=VSS}
T {tail 5 uA} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1000 0 0 {name=M1 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l89 lab=A}
C {lab_pin.sym} 1000 1030 0 1 {name=l90 lab=TAIL}
C {lab_pin.sym} 960 1000 0 0 {name=l91 lab=RUS}
C {lab_pin.sym} 1000 1000 0 1 {name=l92 lab=TAIL}
T {input pair, own p-well} 1020 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1000 0 0 {name=M2 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l93 lab=O1}
C {lab_pin.sym} 1260 1030 0 1 {name=l94 lab=TAIL}
C {lab_pin.sym} 1220 1000 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 1260 1000 0 1 {name=l96 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1000 0 0 {name=M3 W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 1520 1030 0 1 {name=l98 lab=A}
C {lab_pin.sym} 1480 1000 0 0 {name=l99 lab=A}
C {lab_pin.sym} 1520 1000 0 1 {name=l100 lab=VIN}
T {mirror load} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1200 0 0 {name=M4 W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} 220 1230 0 1 {name=l102 lab=O1}
C {lab_pin.sym} 180 1200 0 0 {name=l103 lab=A}
C {lab_pin.sym} 220 1200 0 1 {name=l104 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1200 0 0 {name=M5 W=5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 480 1230 0 1 {name=l106 lab=CO}
C {lab_pin.sym} 440 1200 0 0 {name=l107 lab=O1}
C {lab_pin.sym} 480 1200 0 1 {name=l108 lab=VIN}
T {second stage} 500 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1200 0 0 {name=M6 W=2.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l109 lab=CO}
C {lab_pin.sym} 740 1230 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 700 1200 0 0 {name=l111 lab=NB}
C {lab_pin.sym} 740 1200 0 1 {name=l112 lab=VSS}
T {5 uA sink} 760 1140 0 0 0.2 0.2 {}
T {output on VDDL} 140 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1400 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l113 lab=USB}
C {lab_pin.sym} 220 1430 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l115 lab=CO}
C {lab_pin.sym} 220 1400 0 1 {name=l116 lab=VSS}
T {level shift down to VDDL} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1400 0 0 {name=MPP W=1 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l117 lab=VDDL}
C {lab_pin.sym} 480 1430 0 1 {name=l118 lab=USB}
C {lab_pin.sym} 440 1400 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 480 1400 0 1 {name=l120 lab=VDDL}
T {weak pull-up} 500 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l121 lab=VDDL}
C {lab_pin.sym} 740 1430 0 1 {name=l122 lab=US}
C {lab_pin.sym} 700 1400 0 0 {name=l123 lab=USB}
C {lab_pin.sym} 740 1400 0 1 {name=l124 lab=VDDL}
T {output inverter on VDDL} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l125 lab=US}
C {lab_pin.sym} 1000 1430 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 960 1400 0 0 {name=l127 lab=USB}
C {lab_pin.sym} 1000 1400 0 1 {name=l128 lab=VSS}
C {capa.sym} 1240 1400 0 0 {name=Cw_rus value=50f m=1 }
C {lab_pin.sym} 1240 1370 0 0 {name=l129 lab=RUS}
C {lab_pin.sym} 1240 1430 0 0 {name=l130 lab=VSS}
T {wire load estimate} 1280 1340 0 0 0.2 0.2 {}
