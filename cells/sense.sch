v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=X}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=RP}
T {Sense: R3 and the pass-replica fold} -200 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3A W=1.41 L=9.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=R3A}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {R3, 4 x 2.5 kohm, wide for matching} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R3B W=1.41 L=9.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -30 0 0 {name=l4 lab=R3A}
C {lab_pin.sym} 460 30 0 0 {name=l5 lab=R3B}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3C W=1.41 L=9.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=R3B}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=R3C}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R3D W=1.41 L=9.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -30 0 0 {name=l10 lab=R3C}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=X}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RB W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l13 lab=RP}
C {lab_pin.sym} 200 330 0 0 {name=l14 lab=RG}
C {lab_pin.sym} 180 300 0 0 {name=l15 lab=VSS}
T {1.5 kohm, lifts the cascode gates by Vdsat at 100 uA} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 300 0 0 {name=MCI1 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l16 lab=RG}
C {lab_pin.sym} 440 300 0 0 {name=l17 lab=RP}
C {lab_pin.sym} 480 330 0 1 {name=l18 lab=SI}
C {lab_pin.sym} 480 300 0 1 {name=l19 lab=VSS}
T {input cascode, wide for a low gate} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 300 0 0 {name=MCI2 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l20 lab=RG}
C {lab_pin.sym} 700 300 0 0 {name=l21 lab=RP}
C {lab_pin.sym} 740 330 0 1 {name=l22 lab=SI}
C {lab_pin.sym} 740 300 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 300 0 0 {name=MCO1 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l24 lab=X}
C {lab_pin.sym} 960 300 0 0 {name=l25 lab=RP}
C {lab_pin.sym} 1000 330 0 1 {name=l26 lab=SO}
C {lab_pin.sym} 1000 300 0 1 {name=l27 lab=VSS}
T {output cascode, copy of the input one} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 300 0 0 {name=MCO2 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l28 lab=X}
C {lab_pin.sym} 1220 300 0 0 {name=l29 lab=RP}
C {lab_pin.sym} 1260 330 0 1 {name=l30 lab=SO}
C {lab_pin.sym} 1260 300 0 1 {name=l31 lab=VSS}
T {Bottom units, all alike, interleaved ABBA ABBA in layout} 200 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 560 0 0 {name=MDI1 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l32 lab=SI}
C {lab_pin.sym} 180 560 0 0 {name=l33 lab=RG}
C {lab_pin.sym} 220 590 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l35 lab=VSS}
T {input unit, L=4 for 0.7% at 40 uA} 240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 560 0 0 {name=MDI2 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 530 0 1 {name=l36 lab=SI}
C {lab_pin.sym} 440 560 0 0 {name=l37 lab=RG}
C {lab_pin.sym} 480 590 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 480 560 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 560 0 0 {name=MDI3 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 530 0 1 {name=l40 lab=SI}
C {lab_pin.sym} 700 560 0 0 {name=l41 lab=RG}
C {lab_pin.sym} 740 590 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 740 560 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 560 0 0 {name=MDI4 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 530 0 1 {name=l44 lab=SI}
C {lab_pin.sym} 960 560 0 0 {name=l45 lab=RG}
C {lab_pin.sym} 1000 590 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1000 560 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 760 0 0 {name=MDO1 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l48 lab=SO}
C {lab_pin.sym} 180 760 0 0 {name=l49 lab=RG}
C {lab_pin.sym} 220 790 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l51 lab=VSS}
T {output unit, 1:1 into X} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 760 0 0 {name=MDO2 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 730 0 1 {name=l52 lab=SO}
C {lab_pin.sym} 440 760 0 0 {name=l53 lab=RG}
C {lab_pin.sym} 480 790 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 480 760 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 760 0 0 {name=MDO3 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l56 lab=SO}
C {lab_pin.sym} 700 760 0 0 {name=l57 lab=RG}
C {lab_pin.sym} 740 790 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 740 760 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 760 0 0 {name=MDO4 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 730 0 1 {name=l60 lab=SO}
C {lab_pin.sym} 960 760 0 0 {name=l61 lab=RG}
C {lab_pin.sym} 1000 790 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1000 760 0 1 {name=l63 lab=VSS}
