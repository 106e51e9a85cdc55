v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing-node load} 60 -460 0 0 0.3 0.3 {}
T {reference divider twin} 1060 -460 0 0 0.3 0.3 {}
T {Ra, Rb, Rc, Rd each eight series segments: the layout interleaves} 60 -420 0 0 0.2 0.2 {}
T {them with the twin, and every segment draws its own mismatch.} 60 -400 0 0 0.2 0.2 {}
T {W 5u for divider sigma under 0.5 mV; l 96.14u keeps 40k with the} 60 -380 0 0 0.2 0.2 {}
T {seven extra pairs of end contacts (771u as one body).} 60 -360 0 0 0.2 0.2 {}
T {0.34 pF in all, sum less ref_div in the top (node_caps)} 1500 90 0 0 0.2 0.2 {}
T {drains on sum, half to each rail} 1500 110 0 0 0.2 0.2 {}
N 200 -310 160 -310 {}
N 200 -250 160 -250 {}
N 200 -230 160 -230 {}
N 200 -170 160 -170 {}
N 200 -150 160 -150 {}
N 200 -90 160 -90 {}
N 200 -70 160 -70 {}
N 200 -10 160 -10 {}
N 200 10 160 10 {}
N 200 70 160 70 {}
N 200 90 160 90 {}
N 200 150 160 150 {}
N 200 170 160 170 {}
N 200 230 160 230 {}
N 200 250 160 250 {}
N 200 310 160 310 {}
N 500 -310 460 -310 {}
N 500 -250 460 -250 {}
N 500 -230 460 -230 {}
N 500 -170 460 -170 {}
N 500 -150 460 -150 {}
N 500 -90 460 -90 {}
N 500 -70 460 -70 {}
N 500 -10 460 -10 {}
N 500 10 460 10 {}
N 500 70 460 70 {}
N 500 90 460 90 {}
N 500 150 460 150 {}
N 500 170 460 170 {}
N 500 230 460 230 {}
N 500 250 460 250 {}
N 500 310 460 310 {}
N 1100 -310 1060 -310 {}
N 1100 -250 1060 -250 {}
N 1100 -230 1060 -230 {}
N 1100 -170 1060 -170 {}
N 1100 -150 1060 -150 {}
N 1100 -90 1060 -90 {}
N 1100 -70 1060 -70 {}
N 1100 -10 1060 -10 {}
N 1100 10 1060 10 {}
N 1100 70 1060 70 {}
N 1100 90 1060 90 {}
N 1100 150 1060 150 {}
N 1100 170 1060 170 {}
N 1100 230 1060 230 {}
N 1100 250 1060 250 {}
N 1100 310 1060 310 {}
N 1400 -310 1360 -310 {}
N 1400 -250 1360 -250 {}
N 1400 -230 1360 -230 {}
N 1400 -170 1360 -170 {}
N 1400 -150 1360 -150 {}
N 1400 -90 1360 -90 {}
N 1400 -70 1360 -70 {}
N 1400 -10 1360 -10 {}
N 1400 10 1360 10 {}
N 1400 70 1360 70 {}
N 1400 90 1360 90 {}
N 1400 150 1360 150 {}
N 1400 170 1360 170 {}
N 1400 230 1360 230 {}
N 1400 250 1360 250 {}
N 1400 310 1360 310 {}
N 1600 -130 1560 -130 {}
N 1600 -70 1560 -70 {}
N 1600 -10 1560 -10 {}
N 1600 50 1560 50 {}
N 50 -560 100 -560 {}
N 50 -540 100 -540 {}
N 50 -520 100 -520 {}
N 50 -500 100 -500 {}
C {sg13g2_pr/rppd.sym} 200 -280 0 0 {name=Ra1 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -310 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 160 -250 0 0 {name=l2 sig_type=std_logic lab=ra1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=Ra2 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -230 0 0 {name=l3 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 160 -170 0 0 {name=l4 sig_type=std_logic lab=ra2}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=Ra3 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -150 0 0 {name=l5 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 160 -90 0 0 {name=l6 sig_type=std_logic lab=ra3}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=Ra4 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -70 0 0 {name=l7 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 160 -10 0 0 {name=l8 sig_type=std_logic lab=ra4}
C {sg13g2_pr/rppd.sym} 200 40 0 0 {name=Ra5 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 10 0 0 {name=l9 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 160 70 0 0 {name=l10 sig_type=std_logic lab=ra5}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=Ra6 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 90 0 0 {name=l11 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 160 150 0 0 {name=l12 sig_type=std_logic lab=ra6}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Ra7 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 170 0 0 {name=l13 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 160 230 0 0 {name=l14 sig_type=std_logic lab=ra7}
C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=Ra8 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 250 0 0 {name=l15 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 160 310 0 0 {name=l16 sig_type=std_logic lab=sum}
C {sg13g2_pr/rppd.sym} 500 -280 0 0 {name=Rb1 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -310 0 0 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 460 -250 0 0 {name=l18 sig_type=std_logic lab=rb1}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=Rb2 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -230 0 0 {name=l19 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 460 -170 0 0 {name=l20 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=Rb3 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -150 0 0 {name=l21 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 460 -90 0 0 {name=l22 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} 500 -40 0 0 {name=Rb4 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -70 0 0 {name=l23 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 460 -10 0 0 {name=l24 sig_type=std_logic lab=rb4}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=Rb5 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 10 0 0 {name=l25 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 460 70 0 0 {name=l26 sig_type=std_logic lab=rb5}
C {sg13g2_pr/rppd.sym} 500 120 0 0 {name=Rb6 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 90 0 0 {name=l27 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 460 150 0 0 {name=l28 sig_type=std_logic lab=rb6}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=Rb7 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 170 0 0 {name=l29 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 460 230 0 0 {name=l30 sig_type=std_logic lab=rb7}
C {sg13g2_pr/rppd.sym} 500 280 0 0 {name=Rb8 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 250 0 0 {name=l31 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 460 310 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -280 0 0 {name=Rc1 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -310 0 0 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 -250 0 0 {name=l34 sig_type=std_logic lab=rc1}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=Rc2 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -230 0 0 {name=l35 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 1060 -170 0 0 {name=l36 sig_type=std_logic lab=rc2}
C {sg13g2_pr/rppd.sym} 1100 -120 0 0 {name=Rc3 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -150 0 0 {name=l37 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1060 -90 0 0 {name=l38 sig_type=std_logic lab=rc3}
C {sg13g2_pr/rppd.sym} 1100 -40 0 0 {name=Rc4 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -70 0 0 {name=l39 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 1060 -10 0 0 {name=l40 sig_type=std_logic lab=rc4}
C {sg13g2_pr/rppd.sym} 1100 40 0 0 {name=Rc5 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 10 0 0 {name=l41 sig_type=std_logic lab=rc4}
C {lab_pin.sym} 1060 70 0 0 {name=l42 sig_type=std_logic lab=rc5}
C {sg13g2_pr/rppd.sym} 1100 120 0 0 {name=Rc6 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 90 0 0 {name=l43 sig_type=std_logic lab=rc5}
C {lab_pin.sym} 1060 150 0 0 {name=l44 sig_type=std_logic lab=rc6}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=Rc7 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 170 0 0 {name=l45 sig_type=std_logic lab=rc6}
C {lab_pin.sym} 1060 230 0 0 {name=l46 sig_type=std_logic lab=rc7}
C {sg13g2_pr/rppd.sym} 1100 280 0 0 {name=Rc8 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 250 0 0 {name=l47 sig_type=std_logic lab=rc7}
C {lab_pin.sym} 1060 310 0 0 {name=l48 sig_type=std_logic lab=ref_div}
C {sg13g2_pr/rppd.sym} 1400 -280 0 0 {name=Rd1 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -310 0 0 {name=l49 sig_type=std_logic lab=ref_div}
C {lab_pin.sym} 1360 -250 0 0 {name=l50 sig_type=std_logic lab=rd1}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=Rd2 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -230 0 0 {name=l51 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1360 -170 0 0 {name=l52 sig_type=std_logic lab=rd2}
C {sg13g2_pr/rppd.sym} 1400 -120 0 0 {name=Rd3 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -150 0 0 {name=l53 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 1360 -90 0 0 {name=l54 sig_type=std_logic lab=rd3}
C {sg13g2_pr/rppd.sym} 1400 -40 0 0 {name=Rd4 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -70 0 0 {name=l55 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 1360 -10 0 0 {name=l56 sig_type=std_logic lab=rd4}
C {sg13g2_pr/rppd.sym} 1400 40 0 0 {name=Rd5 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 10 0 0 {name=l57 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 1360 70 0 0 {name=l58 sig_type=std_logic lab=rd5}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=Rd6 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 90 0 0 {name=l59 sig_type=std_logic lab=rd5}
C {lab_pin.sym} 1360 150 0 0 {name=l60 sig_type=std_logic lab=rd6}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=Rd7 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 170 0 0 {name=l61 sig_type=std_logic lab=rd6}
C {lab_pin.sym} 1360 230 0 0 {name=l62 sig_type=std_logic lab=rd7}
C {sg13g2_pr/rppd.sym} 1400 280 0 0 {name=Rd8 w=5e-6 l=96.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 250 0 0 {name=l63 sig_type=std_logic lab=rd7}
C {lab_pin.sym} 1360 310 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C1 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 20 0 0 {name=C2 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 0 {name=l65 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1560 -70 0 0 {name=l66 sig_type=std_logic lab=ref_div}
C {lab_pin.sym} 1560 -10 0 0 {name=l67 sig_type=std_logic lab=ref_div}
C {lab_pin.sym} 1560 50 0 0 {name=l68 sig_type=std_logic lab=vss}
C {iopin.sym} 50 -560 0 1 {name=p1 lab=sum}
C {lab_pin.sym} 100 -560 0 1 {name=l69 sig_type=std_logic lab=sum}
C {iopin.sym} 50 -540 0 1 {name=p2 lab=ref_div}
C {lab_pin.sym} 100 -540 0 1 {name=l70 sig_type=std_logic lab=ref_div}
C {iopin.sym} 50 -520 0 1 {name=p3 lab=avdd}
C {lab_pin.sym} 100 -520 0 1 {name=l71 sig_type=std_logic lab=avdd}
C {iopin.sym} 50 -500 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 100 -500 0 1 {name=l72 sig_type=std_logic lab=vss}
