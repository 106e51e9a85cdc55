v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing-node load} 0 -260 0 0 0.3 0.3 {}
T {W 5u, divider sigma under 0.5 mV} 40 -150 0 0 0.2 0.2 {}
T {twin of Ra} 40 -60 0 0 0.2 0.2 {}
T {reference divider twin} 300 -260 0 0 0.3 0.3 {}
T {same body as Ra and Rb} 340 -150 0 0 0.2 0.2 {}
T {0.3 pF in all, an estimate of the mirror and DAC} 540 -150 0 0 0.2 0.2 {}
T {drains on sum, half to each rail} 540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=Ra w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 0 -120 0 1 {name=l2 lab=sum}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=Rb w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 1 {name=l3 lab=sum}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=Rc w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 300 -120 0 1 {name=l6 lab=ref_div}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=Rd w=5e-6 l=771e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 1 {name=l7 lab=ref_div}
C {lab_pin.sym} 300 -30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 500 -120 0 1 {name=l10 lab=ref_div}
C {sg13g2_pr/cap_cmim.sym} 500 -60 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l11 lab=ref_div}
C {lab_pin.sym} 500 -30 0 1 {name=l12 lab=vss}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=sum}
C {iopin.sym} -300 -110 0 0 {name=p2 lab=ref_div}
C {iopin.sym} -300 -70 0 0 {name=p3 lab=avdd}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
