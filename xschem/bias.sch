v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up, L 120u} 180 -290 0 0 0.2 0.2 {}
T {weak pull-up, L 120u} 180 -190 0 0 0.2 0.2 {}
T {holds st low when running} 180 20 0 0 0.2 0.2 {}
T {start-up kick} 330 -100 0 0 0.2 0.2 {}
T {reference PMOS copy} 320 -290 0 0 0.2 0.2 {}
T {vbp reference diode} 760 -300 0 0 0.2 0.2 {}
T {vbn reference diode} 300 -60 0 0 0.2 0.2 {}
T {K = 4, same 2u fingers} 770 -100 0 0 0.2 0.2 {}
T {sets Ib, 8 uA at ss_cold} 720 60 0 0 0.2 0.2 {}
T {vcasp, centres the cascode window} 1045 -290 0 0 0.2 0.2 {}
T {Ib copy} 1045 -100 0 0 0.2 0.2 {}
N 120 -280 120 -320 {}
N 120 -250 170 -250 {}
N 170 -250 170 -320 {}
N 80 -250 80 -200 {}
N 80 -200 100 -200 {}
N 100 -200 120 -200 {}
N 120 -220 120 -200 {}
N 120 -200 120 -180 {}
N 120 -150 170 -150 {}
N 80 -150 80 -100 {}
N 80 -100 120 -100 {}
N 120 -120 120 -100 {}
N 120 -100 120 30 {}
N 120 90 120 160 {}
N 120 60 170 60 {}
N 170 60 170 160 {}
N 80 60 40 60 {}
N 120 -100 180 -100 {}
N 180 -100 240 -100 {}
N 240 -100 240 -150 {}
N 240 -150 280 -150 {}
N 320 -150 370 -150 {}
N 320 -180 320 -200 {}
N 320 -200 600 -200 {}
N 320 -120 480 -120 {}
N 480 -280 480 -320 {}
N 700 -280 700 -320 {}
N 480 -250 430 -250 {}
N 430 -250 430 -320 {}
N 700 -250 750 -250 {}
N 750 -250 750 -320 {}
N 520 -250 600 -250 {}
N 600 -250 660 -250 {}
N 600 -250 600 -200 {}
N 600 -200 700 -200 {}
N 700 -220 700 -200 {}
N 700 -200 700 -160 {}
N 700 -160 700 -80 {}
N 480 -220 480 -120 {}
N 480 -120 480 -80 {}
N 480 -120 600 -120 {}
N 600 -120 600 -50 {}
N 520 -50 600 -50 {}
N 600 -50 660 -50 {}
N 480 -20 480 160 {}
N 480 -50 430 -50 {}
N 430 -50 430 160 {}
N 700 -20 700 40 {}
N 700 40 700 100 {}
N 700 -50 750 -50 {}
N 980 -280 980 -320 {}
N 980 -250 1030 -250 {}
N 1030 -250 1030 -320 {}
N 940 -250 940 -190 {}
N 940 -190 980 -190 {}
N 980 -220 980 -190 {}
N 980 -190 980 -80 {}
N 980 -20 980 160 {}
N 980 -50 1030 -50 {}
N 1030 -50 1030 160 {}
N 920 -120 920 -50 {}
N 920 -50 940 -50 {}
N 0 -320 120 -320 {}
N 120 -320 170 -320 {}
N 170 -320 430 -320 {}
N 430 -320 480 -320 {}
N 480 -320 700 -320 {}
N 700 -320 750 -320 {}
N 750 -320 980 -320 {}
N 980 -320 1030 -320 {}
N 0 160 120 160 {}
N 120 160 170 160 {}
N 170 160 430 160 {}
N 430 160 480 160 {}
N 480 160 700 160 {}
N 700 160 980 160 {}
N 980 160 1030 160 {}
N 700 -160 1160 -160 {}
N 600 -120 920 -120 {}
N 920 -120 1160 -120 {}
N 980 -190 1160 -190 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 1 {name=MP1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -250 0 0 {name=MP2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -50 0 1 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -50 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 130 0 0 {name=RS w=1e-6 l=66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -250 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -50 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=MS2 l=120u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MS3 l=120u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MS4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -150 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 370 -150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 750 -50 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 100 -200 0 1 {name=l5 lab=su}
C {lab_wire.sym} 180 -100 0 1 {name=l6 lab=st}
C {lab_wire.sym} 700 40 0 1 {name=l7 lab=deg}
C {iopin.sym} 0 -320 0 1 {name=p1 lab=avdd}
C {iopin.sym} 0 160 0 1 {name=p2 lab=vss}
C {opin.sym} 1160 -160 0 0 {name=p3 lab=vbp}
C {opin.sym} 1160 -120 0 0 {name=p4 lab=vbn}
C {opin.sym} 1160 -190 0 0 {name=p5 lab=vcasp}
