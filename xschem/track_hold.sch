v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate} 160 -120 0 0 0.3 0.3 {}
T {0.75u fingers, small for pedestal} 285 -60 0 1 0.2 0.2 {}
T {1.5u fingers} 285 370 0 1 0.2 0.2 {}
T {half-size dummies} 620 -120 0 0 0.3 0.3 {}
T {one 0.75u finger, on in hold} 615 -60 0 0 0.2 0.2 {}
T {one 1.5u finger} 615 370 0 0 0.2 0.2 {}
T {1 pF, kT/C 64 uV} 820 200 0 0 0.2 0.2 {}
T {dummy gate drivers} 560 -380 0 0 0.3 0.3 {}
T {minimum size, each drives one dummy gate} 560 -340 0 0 0.2 0.2 {}
T {each dummy turns on only after its own main switch is off,} 560 -320 0 0 0.2 0.2 {}
T {whatever the skew between sample and sampleb} 560 -300 0 0 0.2 0.2 {}
N 300 20 300 100 {}
N 300 300 300 210 {}
N 270 20 270 150 {}
N 270 150 270 300 {}
N 330 20 330 150 {}
N 330 150 330 300 {}
N 0 150 270 150 {}
N 600 20 600 100 {}
N 600 300 600 210 {}
N 570 20 570 150 {}
N 570 150 570 300 {}
N 630 20 630 150 {}
N 630 150 630 300 {}
N 330 150 570 150 {}
N 570 150 630 150 {}
N 630 150 760 150 {}
N 760 150 900 150 {}
N 760 210 760 720 {}
N 440 -360 440 -400 {}
N 440 -330 490 -330 {}
N 490 -330 490 -400 {}
N 400 -330 400 -265 {}
N 400 -265 400 -200 {}
N 440 -300 440 -265 {}
N 440 -265 440 -230 {}
N 440 -170 440 -150 {}
N 440 -200 490 -200 {}
N 0 -265 300 -265 {}
N 300 -265 400 -265 {}
N 300 -265 300 -20 {}
N 440 -265 520 -265 {}
N 520 -265 600 -265 {}
N 600 -265 600 -20 {}
N 440 490 440 470 {}
N 440 520 490 520 {}
N 400 520 400 585 {}
N 400 585 400 650 {}
N 440 550 440 585 {}
N 440 585 440 620 {}
N 440 680 440 720 {}
N 440 650 490 650 {}
N 490 650 490 720 {}
N 0 585 300 585 {}
N 300 585 400 585 {}
N 300 585 300 340 {}
N 440 585 520 585 {}
N 520 585 600 585 {}
N 600 585 600 340 {}
N 0 -400 440 -400 {}
N 440 -400 490 -400 {}
N 0 720 440 720 {}
N 440 720 490 720 {}
N 490 720 760 720 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 3 1 {name=MN l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 320 3 0 {name=MP l=0.45u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 3 1 {name=MND l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 3 0 {name=MPD l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 180 0 0 {name=CH model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -330 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -200 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 650 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 100 3 0 {name=l1 lab=vss}
C {lab_pin.sym} 300 210 1 0 {name=l2 lab=avdd}
C {lab_pin.sym} 600 100 3 0 {name=l3 lab=vss}
C {lab_pin.sym} 600 210 1 0 {name=l4 lab=avdd}
C {lab_pin.sym} 440 -150 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 490 -200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 440 470 1 0 {name=l7 lab=avdd}
C {lab_pin.sym} 490 520 0 1 {name=l8 lab=avdd}
C {lab_wire.sym} 520 -265 0 0 {name=l9 lab=dn}
C {lab_wire.sym} 520 585 0 0 {name=l10 lab=dp}
C {ipin.sym} 0 150 0 0 {name=p1 lab=vin}
C {opin.sym} 900 150 0 0 {name=p2 lab=vhold}
C {ipin.sym} 0 -265 0 0 {name=p3 lab=sample}
C {ipin.sym} 0 585 0 0 {name=p4 lab=sampleb}
C {iopin.sym} 0 -400 0 1 {name=p5 lab=avdd}
C {iopin.sym} 0 720 0 1 {name=p6 lab=vss}
