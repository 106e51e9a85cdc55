v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, 2 Ib} 465 -375 0 0 0.2 0.2 {}
T {96 um2 for offset} 130 -205 0 0 0.2 0.2 {}
T {96 um2 for offset} 560 -205 0 0 0.2 0.2 {}
T {wide load, 0.2 V input} 110 -45 0 0 0.2 0.2 {}
T {wide load, 0.2 V input} 565 -50 0 0 0.2 0.2 {}
T {load density, no offset} 865 -50 0 0 0.2 0.2 {}
T {second stage, Ib} 865 -375 0 0 0.2 0.2 {}
T {zero nulling, 12k} 915 -300 0 0 0.2 0.2 {}
T {Miller cap, 3 pF} 1000 -150 0 0 0.2 0.2 {}
N 400 -370 400 -420 {}
N 400 -340 450 -340 {}
N 450 -340 450 -420 {}
N 400 -310 400 -280 {}
N 300 -250 300 -280 {}
N 300 -280 330 -280 {}
N 330 -280 350 -280 {}
N 350 -280 400 -280 {}
N 400 -280 450 -280 {}
N 450 -280 500 -280 {}
N 500 -280 500 -250 {}
N 300 -220 350 -220 {}
N 350 -220 350 -280 {}
N 500 -220 450 -220 {}
N 450 -220 450 -280 {}
N 300 -190 300 -120 {}
N 300 -120 300 -50 {}
N 500 -190 500 -120 {}
N 500 -120 500 -50 {}
N 300 -120 360 -120 {}
N 360 -120 400 -120 {}
N 400 -120 400 -20 {}
N 340 -20 400 -20 {}
N 400 -20 460 -20 {}
N 300 10 300 80 {}
N 500 10 500 80 {}
N 300 -20 250 -20 {}
N 250 -20 250 80 {}
N 500 -20 550 -20 {}
N 550 -20 550 80 {}
N 800 -370 800 -420 {}
N 800 -340 850 -340 {}
N 850 -340 850 -420 {}
N 800 -310 800 -80 {}
N 800 -80 800 -50 {}
N 800 10 800 80 {}
N 800 -20 850 -20 {}
N 850 -20 850 80 {}
N 500 -120 600 -120 {}
N 600 -120 700 -120 {}
N 700 -120 700 -20 {}
N 700 -20 760 -20 {}
N 760 -340 720 -340 {}
N 700 -120 700 -270 {}
N 700 -270 900 -270 {}
N 900 -270 900 -250 {}
N 900 -190 900 -180 {}
N 900 -180 900 -160 {}
N 900 -100 900 -80 {}
N 800 -80 900 -80 {}
N 900 -80 1000 -80 {}
N 100 -420 400 -420 {}
N 400 -420 450 -420 {}
N 450 -420 800 -420 {}
N 800 -420 850 -420 {}
N 100 80 250 80 {}
N 250 80 300 80 {}
N 300 80 500 80 {}
N 500 80 550 80 {}
N 550 80 800 80 {}
N 800 80 850 80 {}
N 100 -220 260 -220 {}
N 540 -220 600 -220 {}
N 100 -340 360 -340 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -340 0 0 {name=MT l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -220 0 1 {name=M1 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -220 0 0 {name=M2 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -20 0 1 {name=M3 l=5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -20 0 0 {name=M4 l=5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -20 0 0 {name=M5 l=5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -340 0 0 {name=M6 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -220 0 0 {name=RZ w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 900 -130 0 0 {name=CC model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 330 -280 0 0 {name=l1 lab=tail}
C {lab_wire.sym} 360 -120 0 0 {name=l2 lab=o2}
C {lab_wire.sym} 600 -120 0 0 {name=l3 lab=o1}
C {lab_pin.sym} 720 -340 0 0 {name=l4 lab=vbp}
C {lab_wire.sym} 900 -180 0 0 {name=l5 lab=cz}
C {ipin.sym} 600 -220 0 1 {name=p1 lab=inp}
C {ipin.sym} 100 -220 0 0 {name=p2 lab=inn}
C {opin.sym} 1000 -80 0 0 {name=p3 lab=out}
C {iopin.sym} 100 -420 0 1 {name=p4 lab=avdd}
C {iopin.sym} 100 80 0 1 {name=p5 lab=vss}
C {ipin.sym} 100 -340 0 0 {name=p6 lab=vbp}
