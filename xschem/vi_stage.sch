v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower, Vov under 0.15 V} 375 -45 0 0 0.2 0.2 {}
T {isolated p-well, body on src} 470 130 0 0 0.2 0.2 {}
T {384 um2, low Vov for the cascode} 130 -345 0 0 0.2 0.2 {}
T {384 um2, low Vov for the cascode} 625 -345 0 0 0.2 0.2 {}
T {weak inversion, flat Vsg} 120 -245 0 0 0.2 0.2 {}
T {weak inversion, flat Vsg} 625 -260 0 0 0.2 0.2 {}
N 300 -350 300 -400 {}
N 560 -350 560 -400 {}
N 300 -320 250 -320 {}
N 250 -320 250 -400 {}
N 560 -320 610 -320 {}
N 610 -320 610 -400 {}
N 340 -320 430 -320 {}
N 430 -320 520 -320 {}
N 300 -290 300 -270 {}
N 300 -270 300 -250 {}
N 560 -290 560 -270 {}
N 560 -270 560 -250 {}
N 300 -220 350 -220 {}
N 560 -220 510 -220 {}
N 600 -220 640 -220 {}
N 300 -190 300 -130 {}
N 300 -130 300 -50 {}
N 300 -130 350 -130 {}
N 350 -130 430 -130 {}
N 430 -130 430 -320 {}
N 300 10 300 40 {}
N 300 40 300 120 {}
N 300 -20 360 -20 {}
N 360 -20 360 40 {}
N 360 40 300 40 {}
N 440 40 360 40 {}
N 440 100 400 100 {}
N 440 160 440 200 {}
N 100 -400 250 -400 {}
N 250 -400 300 -400 {}
N 300 -400 560 -400 {}
N 560 -400 610 -400 {}
N 100 200 440 200 {}
N 100 -20 260 -20 {}
N 100 120 300 120 {}
N 560 -190 560 -100 {}
N 560 -100 760 -100 {}
N 100 -220 260 -220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -20 0 0 {name=MF l=1u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 440 100 0 0 {name=DW model=isolbox l=20u w=12u spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -320 0 1 {name=MA l=2u w=192u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -220 0 0 {name=MAC l=1u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -320 0 0 {name=MB l=2u w=192u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -220 0 1 {name=MBC l=1u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 -220 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 510 -220 0 0 {name=l2 lab=avdd}
C {lab_pin.sym} 640 -220 0 1 {name=l3 lab=vcasp}
C {lab_wire.sym} 350 -130 0 0 {name=l4 lab=fd}
C {lab_pin.sym} 400 100 0 0 {name=l5 lab=avdd}
C {lab_wire.sym} 300 -270 0 0 {name=l6 lab=ma}
C {lab_wire.sym} 560 -270 0 1 {name=l7 lab=mb}
C {ipin.sym} 100 -20 0 0 {name=p1 lab=gate}
C {iopin.sym} 100 120 0 1 {name=p2 lab=src}
C {opin.sym} 760 -100 0 0 {name=p3 lab=iout}
C {iopin.sym} 100 -400 0 1 {name=p4 lab=avdd}
C {iopin.sym} 100 200 0 1 {name=p5 lab=vss}
C {ipin.sym} 100 -220 0 0 {name=p6 lab=vcasp}
