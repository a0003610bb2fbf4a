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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 0 0 0 {name=MND W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l13 lab=RP}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=RP}
C {lab_pin.sym} 1260 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l16 lab=VSS}
T {pass replica diode, Ipass/1000} 1280 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MNM1 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=X}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=RP}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=VSS}
T {10 units, (Ipass)/100 from X} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MNM2 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=X}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=RP}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 200 0 0 {name=MNM3 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l25 lab=X}
C {lab_pin.sym} 440 200 0 0 {name=l26 lab=RP}
C {lab_pin.sym} 480 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 480 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 200 0 0 {name=MNM4 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l29 lab=X}
C {lab_pin.sym} 700 200 0 0 {name=l30 lab=RP}
C {lab_pin.sym} 740 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 200 0 0 {name=MNM5 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l33 lab=X}
C {lab_pin.sym} 960 200 0 0 {name=l34 lab=RP}
C {lab_pin.sym} 1000 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 200 0 0 {name=MNM6 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l37 lab=X}
C {lab_pin.sym} 1220 200 0 0 {name=l38 lab=RP}
C {lab_pin.sym} 1260 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=MNM7 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l41 lab=X}
C {lab_pin.sym} 1480 200 0 0 {name=l42 lab=RP}
C {lab_pin.sym} 1520 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MNM8 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l45 lab=X}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=RP}
C {lab_pin.sym} 220 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 400 0 0 {name=MNM9 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l49 lab=X}
C {lab_pin.sym} 440 400 0 0 {name=l50 lab=RP}
C {lab_pin.sym} 480 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 400 0 0 {name=MNM10 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l53 lab=X}
C {lab_pin.sym} 700 400 0 0 {name=l54 lab=RP}
C {lab_pin.sym} 740 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l56 lab=VSS}
