v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/gen_vi_schematics.py from its device lists} 300 -200 0 0 0.3 0.3 {}
T {reference PMOS copy} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=avdd}
T {vbp reference diode} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MP2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 640 -30 0 1 {name=l6 lab=avdd}
C {lab_pin.sym} 600 0 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=avdd}
T {vbn reference diode} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vss}
T {K = 4, same 2u fingers} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=deg}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {sets Ib, 8 uA at ss_cold} 1620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 0 0 0 {name=RS w=1e-6 l=66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l17 lab=deg}
C {lab_pin.sym} 1580 30 0 1 {name=l18 lab=vss}
T {vcasp, Vsg with margin} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 240 0 0 {name=MC1 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l19 lab=vcasp}
C {lab_pin.sym} 320 210 0 1 {name=l20 lab=avdd}
C {lab_pin.sym} 280 240 0 0 {name=l21 lab=vcasp}
C {lab_pin.sym} 320 240 0 1 {name=l22 lab=avdd}
T {Ib copy} 660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 240 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l23 lab=vcasp}
C {lab_pin.sym} 640 270 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 600 240 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 640 240 0 1 {name=l26 lab=vss}
T {start-up kick} 980 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 240 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 960 270 0 1 {name=l28 lab=vbn}
C {lab_pin.sym} 920 240 0 0 {name=l29 lab=st}
C {lab_pin.sym} 960 240 0 1 {name=l30 lab=vss}
T {weak pull-up, L 120u} 1300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 240 0 0 {name=MS2 l=120u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l31 lab=su}
C {lab_pin.sym} 1280 210 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 1240 240 0 0 {name=l33 lab=su}
C {lab_pin.sym} 1280 240 0 1 {name=l34 lab=avdd}
T {weak pull-up, L 120u} 1620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 240 0 0 {name=MS3 l=120u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l35 lab=st}
C {lab_pin.sym} 1600 210 0 1 {name=l36 lab=su}
C {lab_pin.sym} 1560 240 0 0 {name=l37 lab=st}
C {lab_pin.sym} 1600 240 0 1 {name=l38 lab=avdd}
T {holds st low when running} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=MS4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l39 lab=st}
C {lab_pin.sym} 320 510 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 320 480 0 1 {name=l42 lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {opin.sym} -200 80 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 160 0 0 {name=p5 lab=vcasp}
