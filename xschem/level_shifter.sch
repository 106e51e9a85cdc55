v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER ON DVDD} 0 -520 0 0 0.3 0.3 {}
T {minimum L, drives one gate} 0 -480 0 0 0.2 0.2 {}
T {CROSS-COUPLED CORE} 330 -520 0 0 0.3 0.3 {}
T {long L, weak against pull-down} 665 -380 0 0 0.2 0.2 {}
T {wide, gate sees only dvdd} 665 -120 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 780 -520 0 0 0.3 0.3 {}
T {sized for 0.2 pF} 890 -360 0 0 0.2 0.2 {}
N 120 -330 120 -380 {}
N 120 -300 170 -300 {}
N 170 -300 170 -380 {}
N 120 -130 120 -110 {}
N 120 -160 170 -160 {}
N 80 -300 80 -230 {}
N 80 -230 80 -160 {}
N 120 -270 120 -220 {}
N 120 -220 120 -190 {}
N 0 -230 80 -230 {}
N 400 -360 400 -440 {}
N 600 -360 600 -440 {}
N 400 -330 350 -330 {}
N 350 -330 350 -440 {}
N 600 -330 650 -330 {}
N 650 -330 650 -440 {}
N 400 -300 400 -250 {}
N 400 -250 400 -190 {}
N 600 -300 600 -270 {}
N 600 -270 600 -200 {}
N 600 -200 600 -190 {}
N 440 -330 440 -270 {}
N 440 -270 600 -270 {}
N 560 -330 560 -250 {}
N 560 -250 400 -250 {}
N 400 -130 400 200 {}
N 600 -130 600 200 {}
N 400 -160 450 -160 {}
N 450 -160 450 200 {}
N 600 -160 650 -160 {}
N 650 -160 650 200 {}
N 80 -160 80 -60 {}
N 80 -60 340 -60 {}
N 340 -60 340 -160 {}
N 340 -160 360 -160 {}
N 120 -220 250 -220 {}
N 250 -220 520 -220 {}
N 520 -220 520 -160 {}
N 520 -160 560 -160 {}
N 820 -360 820 -440 {}
N 820 -330 870 -330 {}
N 870 -330 870 -440 {}
N 820 -180 820 -160 {}
N 820 -210 870 -210 {}
N 780 -330 780 -250 {}
N 780 -250 780 -210 {}
N 820 -300 820 -270 {}
N 820 -270 820 -240 {}
N 560 -250 700 -250 {}
N 700 -250 780 -250 {}
N 820 -270 1200 -270 {}
N 1020 -90 1020 -110 {}
N 1020 -60 1070 -60 {}
N 1020 100 1020 200 {}
N 1020 70 1070 70 {}
N 1070 70 1070 200 {}
N 980 -60 980 5 {}
N 980 5 980 70 {}
N 1020 -30 1020 5 {}
N 1020 5 1020 40 {}
N 600 -200 700 -200 {}
N 700 -200 700 5 {}
N 700 5 850 5 {}
N 850 5 980 5 {}
N 1020 5 1200 5 {}
N 0 -440 350 -440 {}
N 350 -440 400 -440 {}
N 400 -440 600 -440 {}
N 600 -440 650 -440 {}
N 650 -440 820 -440 {}
N 820 -440 870 -440 {}
N 0 -380 120 -380 {}
N 120 -380 170 -380 {}
N 0 200 400 200 {}
N 400 200 450 200 {}
N 450 200 600 200 {}
N 600 200 650 200 {}
N 650 200 1020 200 {}
N 1020 200 1070 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -330 0 1 {name=MPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -330 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -160 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -160 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -330 0 0 {name=MPO l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -210 0 0 {name=MNO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=MPOB l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 70 0 0 {name=MNOB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 3 0 {name=l1 lab=vss}
C {lab_pin.sym} 170 -160 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 820 -160 3 0 {name=l3 lab=vss}
C {lab_pin.sym} 870 -210 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1020 -110 1 0 {name=l5 lab=avdd}
C {lab_pin.sym} 1070 -60 0 1 {name=l6 lab=avdd}
C {lab_wire.sym} 250 -220 0 0 {name=l7 lab=inb}
C {lab_wire.sym} 700 -250 0 0 {name=l8 lab=na}
C {lab_wire.sym} 850 5 0 0 {name=l9 lab=nb}
C {ipin.sym} 0 -230 0 0 {name=p1 lab=in}
C {opin.sym} 1200 -270 0 0 {name=p2 lab=out}
C {opin.sym} 1200 5 0 0 {name=p3 lab=outb}
C {iopin.sym} 0 -380 0 1 {name=p4 lab=dvdd}
C {iopin.sym} 0 -440 0 1 {name=p5 lab=avdd}
C {iopin.sym} 0 200 0 1 {name=p6 lab=vss}
