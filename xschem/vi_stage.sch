v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/gen_vi_schematics.py from its device lists} 300 -200 0 0 0.3 0.3 {}
T {follower, Vov under 0.15 V} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MF l=1u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=fd}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=src}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=src}
T {isolated p-well, body on src} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 620 0 0 0 {name=DW model=isolbox l=20u w=12u spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l5 lab=src}
C {lab_pin.sym} 620 0 0 1 {name=l6 lab=avdd}
C {lab_pin.sym} 620 60 0 1 {name=l7 lab=vss}
T {192 um2 for dVt} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=MA l=4u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l8 lab=ma}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=fd}
C {lab_pin.sym} 960 0 0 1 {name=l11 lab=avdd}
T {wide cascode, low Vov} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MAC l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=fd}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ma}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vcasp}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=avdd}
T {192 um2 for dVt} 1620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 0 0 0 {name=MB l=4u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l16 lab=mb}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=fd}
C {lab_pin.sym} 1600 0 0 1 {name=l19 lab=avdd}
T {wide cascode, low Vov} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 240 0 0 {name=MBC l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l20 lab=iout}
C {lab_pin.sym} 320 210 0 1 {name=l21 lab=mb}
C {lab_pin.sym} 280 240 0 0 {name=l22 lab=vcasp}
C {lab_pin.sym} 320 240 0 1 {name=l23 lab=avdd}
C {ipin.sym} -200 0 0 0 {name=p1 lab=gate}
C {iopin.sym} -200 40 0 0 {name=p2 lab=src}
C {opin.sym} -200 80 0 0 {name=p3 lab=iout}
C {iopin.sym} -200 120 0 0 {name=p4 lab=avdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vcasp}
