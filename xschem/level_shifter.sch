v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER ON DVDD} -40 -340 0 0 0.3 0.3 {}
T {minimum L, drives one gate} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vss}
T {CROSS-COUPLED CORE} 300 -340 0 0 0.3 0.3 {}
T {long L, weak against pull-down} 380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -250 0 0 {name=MPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -280 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 320 -250 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 360 -220 0 1 {name=l11 lab=na}
C {lab_pin.sym} 360 -250 0 1 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 580 -250 0 0 {name=l14 lab=na}
C {lab_pin.sym} 620 -220 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 620 -250 0 1 {name=l16 lab=avdd}
T {wide, gate sees only dvdd} 380 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -120 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -150 0 1 {name=l17 lab=na}
C {lab_pin.sym} 320 -120 0 0 {name=l18 lab=in}
C {lab_pin.sym} 360 -90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 360 -120 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 580 -120 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 620 -90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l24 lab=vss}
T {OUTPUT INVERTERS} 860 -340 0 0 0.3 0.3 {}
T {sized for 0.2 pF} 940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MPO l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 880 -250 0 0 {name=l26 lab=na}
C {lab_pin.sym} 920 -220 0 1 {name=l27 lab=out}
C {lab_pin.sym} 920 -250 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=MNO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l29 lab=out}
C {lab_pin.sym} 880 -120 0 0 {name=l30 lab=na}
C {lab_pin.sym} 920 -90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 -120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -250 0 0 {name=MPOB l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 1140 -250 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 1180 -220 0 1 {name=l35 lab=outb}
C {lab_pin.sym} 1180 -250 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -120 0 0 {name=MNOB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 1140 -120 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1180 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1180 -120 0 1 {name=l40 lab=vss}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=in}
C {opin.sym} -300 -210 0 0 {name=p2 lab=out}
C {opin.sym} -300 -170 0 0 {name=p3 lab=outb}
C {iopin.sym} -300 -130 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -300 -90 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
