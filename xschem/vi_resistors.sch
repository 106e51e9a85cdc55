v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R1 segment, 5k} 170 -5 0 1 0.2 0.2 {}
T {R1 segment} 170 75 0 1 0.2 0.2 {}
T {R1 segment} 170 155 0 1 0.2 0.2 {}
T {R1 segment} 170 235 0 1 0.2 0.2 {}
T {R2 segment, 0.5% shorter} 970 -5 0 1 0.2 0.2 {}
T {R2 segment} 970 75 0 1 0.2 0.2 {}
T {R2 segment} 970 155 0 1 0.2 0.2 {}
T {R2 segment} 970 235 0 1 0.2 0.2 {}
N 100 -60 200 -60 {}
N 200 -60 200 -30 {}
N 200 30 200 40 {}
N 200 40 200 50 {}
N 200 110 200 120 {}
N 200 120 200 130 {}
N 200 190 200 200 {}
N 200 200 200 210 {}
N 100 -100 1000 -100 {}
N 1000 -100 1000 -30 {}
N 1000 30 1000 40 {}
N 1000 40 1000 50 {}
N 1000 110 1000 120 {}
N 1000 120 1000 130 {}
N 1000 190 1000 200 {}
N 1000 200 1000 210 {}
N 100 270 200 270 {}
N 200 270 1000 270 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1a w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 80 0 0 {name=R1b w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=R1c w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R1d w=2e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2a w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 80 0 0 {name=R2b w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=R2c w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 240 0 0 {name=R2d w=2e-6 l=38.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 200 40 0 1 {name=l1 lab=r1a}
C {lab_wire.sym} 200 120 0 1 {name=l2 lab=r1b}
C {lab_wire.sym} 200 200 0 1 {name=l3 lab=r1c}
C {lab_wire.sym} 1000 40 0 1 {name=l4 lab=r2a}
C {lab_wire.sym} 1000 120 0 1 {name=l5 lab=r2b}
C {lab_wire.sym} 1000 200 0 1 {name=l6 lab=r2c}
C {iopin.sym} 100 -60 0 1 {name=p1 lab=sig}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=ref}
C {iopin.sym} 100 270 0 1 {name=p3 lab=vss}
