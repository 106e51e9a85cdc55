v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIT 0} 640 -240 0 0 0.3 0.3 {}
T {BIT 1} 1120 -240 0 0 0.3 0.3 {}
T {BIT 2} 1600 -240 0 0 0.3 0.3 {}
T {BIT 3} 2080 -240 0 0 0.3 0.3 {}
T {BIT 4} 2560 -240 0 0 0.3 0.3 {}
T {BIT 5} 3040 -240 0 0 0.3 0.3 {}
T {BIT 6} 3520 -240 0 0 0.3 0.3 {}
T {BIT 7} 4000 -240 0 0 0.3 0.3 {}
T {CASCODE BIAS} 0 -380 0 0 0.3 0.3 {}
T {copy of the vbp reference} 60 -250 0 1 0.2 0.2 {}
T {cascode density at Ib} 60 -90 0 1 0.2 0.2 {}
T {wide diode sets unit Vds} 60 50 0 1 0.2 0.2 {}
T {holds vcasn against switch kicks} 300 90 0 0 0.2 0.2 {}
T {PEDESTAL} 330 -240 0 0 0.3 0.3 {}
T {64 unit fingers, always to sum} 420 40 0 0 0.2 0.2 {}
T {the shifter's rising outputs lead its falling ones, so the pair makes before it breaks} 600 -380 0 0 0.2 0.2 {}
T {switches: one size for every bit to keep the timing equal} 600 -350 0 0 0.2 0.2 {}
T {cascodes: one 1u finger per unit current} 600 360 0 0 0.2 0.2 {}
N 120 -230 120 -300 {}
N 120 -200 170 -200 {}
N 170 -200 170 -300 {}
N 0 -200 80 -200 {}
N 120 -170 120 -130 {}
N 120 -130 120 -110 {}
N 120 -110 120 -90 {}
N 80 -60 80 -110 {}
N 80 -110 120 -110 {}
N 120 -60 170 -60 {}
N 120 -30 120 0 {}
N 120 0 120 20 {}
N 120 20 120 50 {}
N 80 80 80 20 {}
N 80 20 120 20 {}
N 120 110 120 400 {}
N 120 80 170 80 {}
N 170 80 170 400 {}
N 120 -130 180 -130 {}
N 180 -130 280 -130 {}
N 280 -130 280 10 {}
N 280 70 280 400 {}
N 280 -130 320 -130 {}
N 320 -130 320 0 {}
N 320 0 360 0 {}
N 400 -30 400 -140 {}
N 400 30 400 300 {}
N 400 0 450 0 {}
N 620 -30 620 -140 {}
N 820 -30 820 -60 {}
N 620 0 710 0 {}
N 710 0 820 0 {}
N 620 30 620 60 {}
N 620 60 660 60 {}
N 660 60 710 60 {}
N 710 60 820 60 {}
N 820 60 820 30 {}
N 710 60 710 90 {}
N 710 120 760 120 {}
N 710 150 710 300 {}
N 580 0 540 0 {}
N 860 0 900 0 {}
N 1100 -30 1100 -140 {}
N 1300 -30 1300 -60 {}
N 1100 0 1190 0 {}
N 1190 0 1300 0 {}
N 1100 30 1100 60 {}
N 1100 60 1140 60 {}
N 1140 60 1190 60 {}
N 1190 60 1300 60 {}
N 1300 60 1300 30 {}
N 1190 60 1190 90 {}
N 1190 120 1240 120 {}
N 1190 150 1190 300 {}
N 1060 0 1020 0 {}
N 1340 0 1380 0 {}
N 1580 -30 1580 -140 {}
N 1780 -30 1780 -60 {}
N 1580 0 1670 0 {}
N 1670 0 1780 0 {}
N 1580 30 1580 60 {}
N 1580 60 1620 60 {}
N 1620 60 1670 60 {}
N 1670 60 1780 60 {}
N 1780 60 1780 30 {}
N 1670 60 1670 90 {}
N 1670 120 1720 120 {}
N 1670 150 1670 300 {}
N 1540 0 1500 0 {}
N 1820 0 1860 0 {}
N 2060 -30 2060 -140 {}
N 2260 -30 2260 -60 {}
N 2060 0 2150 0 {}
N 2150 0 2260 0 {}
N 2060 30 2060 60 {}
N 2060 60 2100 60 {}
N 2100 60 2150 60 {}
N 2150 60 2260 60 {}
N 2260 60 2260 30 {}
N 2150 60 2150 90 {}
N 2150 120 2200 120 {}
N 2150 150 2150 300 {}
N 2020 0 1980 0 {}
N 2300 0 2340 0 {}
N 2540 -30 2540 -140 {}
N 2740 -30 2740 -60 {}
N 2540 0 2630 0 {}
N 2630 0 2740 0 {}
N 2540 30 2540 60 {}
N 2540 60 2580 60 {}
N 2580 60 2630 60 {}
N 2630 60 2740 60 {}
N 2740 60 2740 30 {}
N 2630 60 2630 90 {}
N 2630 120 2680 120 {}
N 2630 150 2630 300 {}
N 2500 0 2460 0 {}
N 2780 0 2820 0 {}
N 3020 -30 3020 -140 {}
N 3220 -30 3220 -60 {}
N 3020 0 3110 0 {}
N 3110 0 3220 0 {}
N 3020 30 3020 60 {}
N 3020 60 3060 60 {}
N 3060 60 3110 60 {}
N 3110 60 3220 60 {}
N 3220 60 3220 30 {}
N 3110 60 3110 90 {}
N 3110 120 3160 120 {}
N 3110 150 3110 300 {}
N 2980 0 2940 0 {}
N 3260 0 3300 0 {}
N 3500 -30 3500 -140 {}
N 3700 -30 3700 -60 {}
N 3500 0 3590 0 {}
N 3590 0 3700 0 {}
N 3500 30 3500 60 {}
N 3500 60 3540 60 {}
N 3540 60 3590 60 {}
N 3590 60 3700 60 {}
N 3700 60 3700 30 {}
N 3590 60 3590 90 {}
N 3590 120 3640 120 {}
N 3590 150 3590 300 {}
N 3460 0 3420 0 {}
N 3740 0 3780 0 {}
N 3980 -30 3980 -140 {}
N 4180 -30 4180 -60 {}
N 3980 0 4070 0 {}
N 4070 0 4180 0 {}
N 3980 30 3980 60 {}
N 3980 60 4020 60 {}
N 4020 60 4070 60 {}
N 4070 60 4180 60 {}
N 4180 60 4180 30 {}
N 4070 60 4070 90 {}
N 4070 120 4120 120 {}
N 4070 150 4070 300 {}
N 3940 0 3900 0 {}
N 4220 0 4260 0 {}
N 0 -300 120 -300 {}
N 120 -300 170 -300 {}
N 0 400 120 400 {}
N 120 400 170 400 {}
N 170 400 280 400 {}
N 400 -140 620 -140 {}
N 620 -140 1100 -140 {}
N 1100 -140 1580 -140 {}
N 1580 -140 2060 -140 {}
N 2060 -140 2540 -140 {}
N 2540 -140 3020 -140 {}
N 3020 -140 3500 -140 {}
N 3500 -140 3980 -140 {}
N 3980 -140 4040 -140 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -60 0 0 {name=MCB l=1u w=64u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MXB l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 40 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 0 0 {name=MCP l=1u w=64u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 1 {name=MD0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 690 120 0 0 {name=MC0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 0 0 1 {name=MD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 120 0 0 {name=MC1 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 1 {name=MD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 120 0 0 {name=MC2 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 0 0 1 {name=MD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 120 0 0 {name=MC3 l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 0 0 1 {name=MD4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2610 120 0 0 {name=MC4 l=1u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MS5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 0 0 1 {name=MD5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3090 120 0 0 {name=MC5 l=1u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 0 0 0 {name=MS6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 0 0 1 {name=MD6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3570 120 0 0 {name=MC6 l=1u w=64u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 0 0 0 {name=MS7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 1 {name=MD7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4050 120 0 0 {name=MC7 l=1u w=128u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -60 0 1 {name=l1 lab=vss}
C {lab_wire.sym} 120 0 0 1 {name=l2 lab=vx}
C {lab_wire.sym} 180 -130 0 0 {name=l3 lab=vcasn}
C {lab_pin.sym} 450 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 820 -60 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 710 0 3 0 {name=l6 lab=vss}
C {lab_wire.sym} 660 60 0 0 {name=l7 lab=c0}
C {lab_pin.sym} 670 120 0 0 {name=l8 lab=vcasn}
C {lab_pin.sym} 760 120 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1300 -60 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} 1190 0 3 0 {name=l11 lab=vss}
C {lab_wire.sym} 1140 60 0 0 {name=l12 lab=c1}
C {lab_pin.sym} 1150 120 0 0 {name=l13 lab=vcasn}
C {lab_pin.sym} 1240 120 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1780 -60 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 1670 0 3 0 {name=l16 lab=vss}
C {lab_wire.sym} 1620 60 0 0 {name=l17 lab=c2}
C {lab_pin.sym} 1630 120 0 0 {name=l18 lab=vcasn}
C {lab_pin.sym} 1720 120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2260 -60 0 1 {name=l20 lab=avdd}
C {lab_pin.sym} 2150 0 3 0 {name=l21 lab=vss}
C {lab_wire.sym} 2100 60 0 0 {name=l22 lab=c3}
C {lab_pin.sym} 2110 120 0 0 {name=l23 lab=vcasn}
C {lab_pin.sym} 2200 120 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2740 -60 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 2630 0 3 0 {name=l26 lab=vss}
C {lab_wire.sym} 2580 60 0 0 {name=l27 lab=c4}
C {lab_pin.sym} 2590 120 0 0 {name=l28 lab=vcasn}
C {lab_pin.sym} 2680 120 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 3220 -60 0 1 {name=l30 lab=avdd}
C {lab_pin.sym} 3110 0 3 0 {name=l31 lab=vss}
C {lab_wire.sym} 3060 60 0 0 {name=l32 lab=c5}
C {lab_pin.sym} 3070 120 0 0 {name=l33 lab=vcasn}
C {lab_pin.sym} 3160 120 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3700 -60 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 3590 0 3 0 {name=l36 lab=vss}
C {lab_wire.sym} 3540 60 0 0 {name=l37 lab=c6}
C {lab_pin.sym} 3550 120 0 0 {name=l38 lab=vcasn}
C {lab_pin.sym} 3640 120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 4180 -60 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 4070 0 3 0 {name=l41 lab=vss}
C {lab_wire.sym} 4020 60 0 0 {name=l42 lab=c7}
C {lab_pin.sym} 4030 120 0 0 {name=l43 lab=vcasn}
C {lab_pin.sym} 4120 120 0 1 {name=l44 lab=vss}
C {ipin.sym} 400 300 3 0 {name=p1 lab=ped}
C {ipin.sym} 710 300 3 0 {name=p2 lab=b0}
C {ipin.sym} 1190 300 3 0 {name=p3 lab=b1}
C {ipin.sym} 1670 300 3 0 {name=p4 lab=b2}
C {ipin.sym} 2150 300 3 0 {name=p5 lab=b3}
C {ipin.sym} 2630 300 3 0 {name=p6 lab=b4}
C {ipin.sym} 3110 300 3 0 {name=p7 lab=b5}
C {ipin.sym} 3590 300 3 0 {name=p8 lab=b6}
C {ipin.sym} 4070 300 3 0 {name=p9 lab=b7}
C {ipin.sym} 540 0 0 0 {name=p10 lab=d0}
C {ipin.sym} 1020 0 0 0 {name=p11 lab=d1}
C {ipin.sym} 1500 0 0 0 {name=p12 lab=d2}
C {ipin.sym} 1980 0 0 0 {name=p13 lab=d3}
C {ipin.sym} 2460 0 0 0 {name=p14 lab=d4}
C {ipin.sym} 2940 0 0 0 {name=p15 lab=d5}
C {ipin.sym} 3420 0 0 0 {name=p16 lab=d6}
C {ipin.sym} 3900 0 0 0 {name=p17 lab=d7}
C {ipin.sym} 900 0 0 1 {name=p18 lab=db0}
C {ipin.sym} 1380 0 0 1 {name=p19 lab=db1}
C {ipin.sym} 1860 0 0 1 {name=p20 lab=db2}
C {ipin.sym} 2340 0 0 1 {name=p21 lab=db3}
C {ipin.sym} 2820 0 0 1 {name=p22 lab=db4}
C {ipin.sym} 3300 0 0 1 {name=p23 lab=db5}
C {ipin.sym} 3780 0 0 1 {name=p24 lab=db6}
C {ipin.sym} 4260 0 0 1 {name=p25 lab=db7}
C {iopin.sym} 4040 -140 0 0 {name=p26 lab=sum}
C {iopin.sym} 0 -300 0 1 {name=p28 lab=avdd}
C {iopin.sym} 0 400 0 1 {name=p29 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p30 lab=vbp}
