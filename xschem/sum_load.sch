v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing-node load} 60 -260 0 0 0.3 0.3 {}
T {each body drawn as eight segments, interleaved with its twin} 60 -230 0 0 0.2 0.2 {}
T {W 5u, divider sigma under 0.5 mV} 170 -105 0 1 0.2 0.2 {}
T {twin of Ra} 170 15 0 1 0.2 0.2 {}
T {reference divider twin} 900 -260 0 0 0.3 0.3 {}
T {same body as Ra and Rb} 1300 -120 0 0 0.2 0.2 {}
T {0.34 pF in all, sum less ref_div in the top (node_caps)} 900 90 0 0 0.2 0.2 {}
T {drains on sum, half to each rail} 900 110 0 0 0.2 0.2 {}
N 200 -130 200 -180 {}
N 200 -70 200 -30 {}
N 200 -30 200 -10 {}
N 50 -30 200 -30 {}
N 1200 -130 1200 -180 {}
N 1000 -130 1000 -180 {}
N 1200 -70 1200 -30 {}
N 1200 -30 1200 -10 {}
N 1000 -70 1000 -30 {}
N 1000 -30 1000 -10 {}
N 1000 -30 1200 -30 {}
N 1200 -30 1350 -30 {}
N 50 -180 200 -180 {}
N 200 -180 1000 -180 {}
N 1000 -180 1200 -180 {}
N 50 50 200 50 {}
N 200 50 1000 50 {}
N 1000 50 1200 50 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=Ra w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 20 0 0 {name=Rb w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=Rc w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 20 0 0 {name=Rd w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C1 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 20 0 0 {name=C2 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {iopin.sym} 50 -30 0 1 {name=p1 lab=sum}
C {iopin.sym} 1350 -30 0 0 {name=p2 lab=ref_div}
C {iopin.sym} 50 -180 0 1 {name=p3 lab=avdd}
C {iopin.sym} 50 50 0 1 {name=p4 lab=vss}
