v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/gen_vi_schematics.py from its device lists} 300 -200 0 0 0.3 0.3 {}
T {tail, 2 Ib} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MT l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=avdd}
T {96 um2 for offset} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M1 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=o1}
C {lab_pin.sym} 640 -30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 600 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=tail}
T {96 um2 for offset} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=M2 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l9 lab=o2}
C {lab_pin.sym} 960 -30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=tail}
T {wide load, 0.2 V input} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M3 l=5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=o2}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=o2}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {wide load, 0.2 V input} 1620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 0 0 0 {name=M4 l=5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=o1}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l19 lab=o2}
C {lab_pin.sym} 1600 0 0 1 {name=l20 lab=vss}
T {load density, no offset} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=M5 l=5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l21 lab=out}
C {lab_pin.sym} 320 270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 280 240 0 0 {name=l23 lab=o1}
C {lab_pin.sym} 320 240 0 1 {name=l24 lab=vss}
T {second stage, Ib} 660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 240 0 0 {name=M6 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l25 lab=out}
C {lab_pin.sym} 640 210 0 1 {name=l26 lab=avdd}
C {lab_pin.sym} 600 240 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 640 240 0 1 {name=l28 lab=avdd}
T {zero nulling, 12k} 980 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 240 0 0 {name=RZ w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 210 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 940 270 0 1 {name=l30 lab=cz}
T {Miller cap, 3 pF} 1300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 240 0 0 {name=CC model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l31 lab=cz}
C {lab_pin.sym} 1260 270 0 1 {name=l32 lab=out}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=avdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vbp}
