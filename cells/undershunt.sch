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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPL1 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=SU}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VIN}
T {limiter, 2 units, 20 uA} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 0 0 0 {name=MPL2 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=SU}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=MPU W=80 L=8 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=SU}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=USR}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=USR}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=SU}
T {replica diode, L=8 against CLM} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 0 0 0 {name=MPO W=80 L=8 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=SU}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=USR}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=RUS}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=SU}
T {1:1 copy into RUS} 1020 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=RUS1 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l17 lab=RUS}
C {lab_pin.sym} 1240 30 0 0 {name=l18 lab=RUS1}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=VSS}
T {8 x 31.5 kohm, trip near 4.8 uA at VREF} 1280 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RUS2 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l20 lab=RUS1}
C {lab_pin.sym} 1500 30 0 0 {name=l21 lab=RUS2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RUS3 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=RUS2}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=RUS3}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=RUS4 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 0 {name=l26 lab=RUS3}
C {lab_pin.sym} 460 230 0 0 {name=l27 lab=RUS4}
C {lab_pin.sym} 440 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RUS5 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=RUS4}
C {lab_pin.sym} 720 230 0 0 {name=l30 lab=RUS5}
C {lab_pin.sym} 700 200 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=RUS6 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 170 0 0 {name=l32 lab=RUS5}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=RUS6}
C {lab_pin.sym} 960 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 200 0 0 {name=RUS7 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 170 0 0 {name=l35 lab=RUS6}
C {lab_pin.sym} 1240 230 0 0 {name=l36 lab=RUS7}
C {lab_pin.sym} 1220 200 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RUS8 W=0.35 L=30.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l38 lab=RUS7}
C {lab_pin.sym} 1500 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MHS W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l41 lab=RUS}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=CO}
C {lab_pin.sym} 220 430 0 1 {name=l43 lab=HS}
C {lab_pin.sym} 220 400 0 1 {name=l44 lab=VSS}
T {hysteresis switch} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 400 0 0 {name=MH W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l45 lab=HS}
C {lab_pin.sym} 440 400 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 480 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l48 lab=VSS}
T {1 uA, release 0.6 mA} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 400 0 0 {name=MT W=2.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 740 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l52 lab=VSS}
T {tail 5 uA} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 400 0 0 {name=M1 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l53 lab=A}
C {lab_pin.sym} 960 400 0 0 {name=l54 lab=RUS}
C {lab_pin.sym} 1000 430 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 1000 400 0 1 {name=l56 lab=TAIL}
T {input pair, own p-well} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 400 0 0 {name=M2 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l57 lab=O1}
C {lab_pin.sym} 1220 400 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} 1260 430 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 1260 400 0 1 {name=l60 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=M3 W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=A}
C {lab_pin.sym} 1520 430 0 1 {name=l63 lab=A}
C {lab_pin.sym} 1520 400 0 1 {name=l64 lab=VIN}
T {mirror load} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=M4 W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=A}
C {lab_pin.sym} 220 630 0 1 {name=l67 lab=O1}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 600 0 0 {name=M5 W=5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 440 600 0 0 {name=l70 lab=O1}
C {lab_pin.sym} 480 630 0 1 {name=l71 lab=CO}
C {lab_pin.sym} 480 600 0 1 {name=l72 lab=VIN}
T {second stage} 500 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 600 0 0 {name=M6 W=2.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l73 lab=CO}
C {lab_pin.sym} 700 600 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 740 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l76 lab=VSS}
T {5 uA sink} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 600 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l77 lab=USB}
C {lab_pin.sym} 960 600 0 0 {name=l78 lab=CO}
C {lab_pin.sym} 1000 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1000 600 0 1 {name=l80 lab=VSS}
T {level shift down to VDDL} 1020 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 600 0 0 {name=MPP W=1 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l81 lab=VDDL}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1260 630 0 1 {name=l83 lab=USB}
C {lab_pin.sym} 1260 600 0 1 {name=l84 lab=VDDL}
T {weak pull-up} 1280 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l85 lab=VDDL}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=USB}
C {lab_pin.sym} 1520 630 0 1 {name=l87 lab=US}
C {lab_pin.sym} 1520 600 0 1 {name=l88 lab=VDDL}
T {output inverter on VDDL} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l89 lab=US}
C {lab_pin.sym} 180 800 0 0 {name=l90 lab=USB}
C {lab_pin.sym} 220 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l92 lab=VSS}
C {capa.sym} 460 800 0 0 {name=Cw_rus value=50f m=1 }
C {lab_pin.sym} 460 770 0 0 {name=l93 lab=RUS}
C {lab_pin.sym} 460 830 0 0 {name=l94 lab=VSS}
T {wire load estimate} 500 740 0 0 0.2 0.2 {}
