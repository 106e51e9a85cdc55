v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate} 0 -300 0 0 0.3 0.3 {}
T {0.75u fingers, small for pedestal} 60 -230 0 0 0.2 0.2 {}
T {1.5u fingers} 60 -110 0 0 0.2 0.2 {}
T {half-size dummies} 300 -300 0 0 0.3 0.3 {}
T {one 0.75u finger, on in hold} 360 -230 0 0 0.2 0.2 {}
T {one 1.5u finger} 360 -110 0 0 0.2 0.2 {}
T {1 pF, kT/C 64 uV} 660 -150 0 0 0.2 0.2 {}
T {dummy gate drivers} 0 40 0 0 0.3 0.3 {}
T {each dummy turns on only after its own main switch is off,} 0 70 0 0 0.2 0.2 {}
T {whatever the skew between sample and sampleb} 0 90 0 0 0.2 0.2 {}
T {minimum size, each drives one dummy gate} 360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vhold}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP l=0.45u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=vin}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=sampleb}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=vhold}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MND l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=vhold}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=vhold}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MPD l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l13 lab=vhold}
C {lab_pin.sym} 280 -80 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=vhold}
C {lab_pin.sym} 320 -80 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=CH model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l17 lab=vhold}
C {lab_pin.sym} 600 -120 0 1 {name=l18 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {opin.sym} -300 -160 0 0 {name=p2 lab=vhold}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=sample}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=sampleb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=lMIP1s lab=avdd}
C {lab_pin.sym} -20 160 0 0 {name=lMIP1g lab=sample}
C {lab_pin.sym} 20 190 0 1 {name=lMIP1d lab=dn}
C {lab_pin.sym} 20 160 0 1 {name=lMIP1b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=lMIN1d lab=dn}
C {lab_pin.sym} -20 260 0 0 {name=lMIN1g lab=sample}
C {lab_pin.sym} 20 290 0 1 {name=lMIN1s lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=lMIN1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 160 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=lMIP2s lab=avdd}
C {lab_pin.sym} 280 160 0 0 {name=lMIP2g lab=sampleb}
C {lab_pin.sym} 320 190 0 1 {name=lMIP2d lab=dp}
C {lab_pin.sym} 320 160 0 1 {name=lMIP2b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=lMIN2d lab=dp}
C {lab_pin.sym} 280 260 0 0 {name=lMIN2g lab=sampleb}
C {lab_pin.sym} 320 290 0 1 {name=lMIN2s lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=lMIN2b lab=vss}
