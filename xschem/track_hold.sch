v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate, in two mirrored halves} 160 -120 0 0 0.3 0.3 {}
T {3u in all: tau under 5 ns at slow, 85 C, 3.0 V} 170 -90 0 0 0.2 0.2 {}
T {one 1.5u finger a half} 285 -60 0 1 0.2 0.2 {}
T {2u in all, one 1u finger a half: more width barely lowers tau at 1.25 V,} 150 370 0 0 0.2 0.2 {}
T {and its overlap charge, kicked in before the NMOS opens,} 150 390 0 0 0.2 0.2 {}
T {drains into a 1k source where the dummy can't take it back} 150 410 0 0 0.2 0.2 {}
T {half-size dummies} 560 -120 0 0 0.3 0.3 {}
T {one 1.5u finger, half of MN1 + MN2, on in hold} 615 -60 0 0 0.2 0.2 {}
T {one 1u finger, half of MP1 + MP2} 615 370 0 0 0.2 0.2 {}
T {1 pF, kT/C 64 uV} 790 200 0 0 0.2 0.2 {}
T {1 pF, as CH: the channel charge} 20 250 0 0 0.2 0.2 {}
T {splits evenly whatever the source} 20 270 0 0 0.2 0.2 {}
T {impedance, and the dummies take back half} 20 290 0 0 0.2 0.2 {}
T {dummy gate drivers} 560 -380 0 0 0.3 0.3 {}
T {minimum length, each drives one dummy gate; NMOS as wide as PMOS,} 560 -360 0 0 0.2 0.2 {}
T {so that each drain's Metal3 clears both gate pads} 560 -340 0 0 0.2 0.2 {}
T {Both dummies turn on after sample falls, so after both switches are off,} 560 -320 0 0 0.2 0.2 {}
T {since the shifter's sampleb rises first. A dummy that turns on while either} 560 -300 0 0 0.2 0.2 {}
T {switch still conducts draws part of its charge from the source.} 560 -280 0 0 0.2 0.2 {}
N 0 150 150 150 {}
N 150 150 270 150 {}
N 150 210 150 240 {}
N 270 20 270 150 {}
N 270 150 270 300 {}
N 330 20 330 150 {}
N 330 150 330 300 {}
N 300 20 300 100 {}
N 300 300 300 210 {}
N 570 20 570 150 {}
N 570 150 570 300 {}
N 630 20 630 150 {}
N 630 150 630 300 {}
N 600 20 600 100 {}
N 600 300 600 210 {}
N 330 150 570 150 {}
N 570 150 630 150 {}
N 630 150 760 150 {}
N 760 150 870 150 {}
N 760 60 760 150 {}
N 760 210 760 240 {}
N 870 20 870 150 {}
N 870 150 870 300 {}
N 930 20 930 150 {}
N 930 150 930 300 {}
N 900 20 900 100 {}
N 900 300 900 210 {}
N 900 -20 900 -80 {}
N 900 340 900 400 {}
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
N 300 585 300 340 {}
N 440 585 520 585 {}
N 520 585 600 585 {}
N 600 585 600 340 {}
N 0 -400 440 -400 {}
N 440 -400 490 -400 {}
N 0 720 440 720 {}
N 440 720 490 720 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 3 1 {name=MN1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 1 0 {name=MN2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 320 3 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 320 1 1 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 3 1 {name=MND l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 3 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 180 0 0 {name=CH model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 150 180 0 0 {name=CI model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -330 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -200 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 650 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {lab_pin.sym} 400 585 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 900 100 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 900 210 1 0 {name=l13 lab=avdd}
C {lab_pin.sym} 900 -80 1 0 {name=l14 lab=sample}
C {lab_pin.sym} 900 400 3 0 {name=l15 lab=sampleb}
C {lab_pin.sym} 930 150 0 1 {name=l16 lab=vin}
C {lab_pin.sym} 760 240 3 0 {name=l17 lab=vss}
C {lab_pin.sym} 150 240 3 0 {name=l18 lab=vss}
C {ipin.sym} 0 150 0 0 {name=p1 lab=vin}
C {opin.sym} 760 60 0 0 {name=p2 lab=vhold}
C {ipin.sym} 0 -265 0 0 {name=p3 lab=sample}
C {ipin.sym} 0 585 0 0 {name=p4 lab=sampleb}
C {iopin.sym} 0 -400 0 1 {name=p5 lab=avdd}
C {iopin.sym} 0 720 0 1 {name=p6 lab=vss}
