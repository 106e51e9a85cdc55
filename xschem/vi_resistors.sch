v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/gen_vi_schematics.py from its device lists} 300 -200 0 0 0.3 0.3 {}
T {R1 segment, 5k} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1a w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=sig}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=r1a}
T {R1 segment} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R1b w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 1 {name=l3 lab=r1a}
C {lab_pin.sym} 620 30 0 1 {name=l4 lab=r1b}
T {R1 segment} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 0 0 0 {name=R1c w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -30 0 1 {name=l5 lab=r1b}
C {lab_pin.sym} 940 30 0 1 {name=l6 lab=r1c}
T {R1 segment} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R1d w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=r1c}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=vss}
T {R2 segment, 0.5% shorter} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 240 0 0 {name=R2a w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 210 0 1 {name=l9 lab=ref}
C {lab_pin.sym} 300 270 0 1 {name=l10 lab=r2a}
T {R2 segment} 660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 240 0 0 {name=R2b w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 210 0 1 {name=l11 lab=r2a}
C {lab_pin.sym} 620 270 0 1 {name=l12 lab=r2b}
T {R2 segment} 980 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 240 0 0 {name=R2c w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 210 0 1 {name=l13 lab=r2b}
C {lab_pin.sym} 940 270 0 1 {name=l14 lab=r2c}
T {R2 segment} 1300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 240 0 0 {name=R2d w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 210 0 1 {name=l15 lab=r2c}
C {lab_pin.sym} 1260 270 0 1 {name=l16 lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=sig}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ref}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
