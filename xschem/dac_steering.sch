v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE BIAS} -40 -340 0 0 0.3 0.3 {}
T {copy of the vbp reference} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=lb1 lab=avdd}
C {lab_pin.sym} -20 -200 0 0 {name=lb2 lab=vbp}
C {lab_pin.sym} 20 -170 0 1 {name=lb3 lab=vcasn}
C {lab_pin.sym} 20 -200 0 1 {name=lb4 lab=avdd}
T {cascode density at Ib} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCB l=1u w=64u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lb5 lab=vcasn}
C {lab_pin.sym} -20 0 0 0 {name=lb6 lab=vcasn}
C {lab_pin.sym} 20 30 0 1 {name=lb7 lab=vx}
C {lab_pin.sym} 20 0 0 1 {name=lb8 lab=vss}
T {wide diode sets unit Vds} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MXB l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lb9 lab=vx}
C {lab_pin.sym} -20 200 0 0 {name=lb10 lab=vx}
C {lab_pin.sym} 20 230 0 1 {name=lb11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=lb12 lab=vss}
T {holds vcasn against switch kicks} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=lb13 lab=vcasn}
C {lab_pin.sym} 300 230 0 1 {name=lb14 lab=vss}
T {PEDESTAL} 260 340 0 0 0.3 0.3 {}
T {64 unit fingers, always to sum} 360 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MCP l=1u w=64u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=lb15 lab=sum}
C {lab_pin.sym} 280 400 0 0 {name=lb16 lab=vcasn}
C {lab_pin.sym} 320 430 0 1 {name=lb17 lab=ped}
C {lab_pin.sym} 320 400 0 1 {name=lb18 lab=vss}
T {the shifter's rising outputs lead its falling ones, so the pair makes before it breaks} 760 -420 0 0 0.3 0.3 {}
T {switches: one size for every bit to keep the timing equal} 760 -380 0 0 0.3 0.3 {}
T {cascodes: one 1u finger per unit current} 760 520 0 0 0.3 0.3 {}
T {BIT 0} 760 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MS0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l0_17 lab=sum}
C {lab_pin.sym} 780 200 0 0 {name=l0_18 lab=d0}
C {lab_pin.sym} 820 230 0 1 {name=l0_19 lab=c0}
C {lab_pin.sym} 820 200 0 1 {name=l0_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MD0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l0_21 lab=avdd}
C {lab_pin.sym} 1080 200 0 0 {name=l0_22 lab=db0}
C {lab_pin.sym} 1120 230 0 1 {name=l0_23 lab=c0}
C {lab_pin.sym} 1120 200 0 1 {name=l0_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 400 0 0 {name=MC0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 370 0 1 {name=l0_25 lab=c0}
C {lab_pin.sym} 930 400 0 0 {name=l0_26 lab=vcasn}
C {lab_pin.sym} 970 430 0 1 {name=l0_27 lab=b0}
C {lab_pin.sym} 970 400 0 1 {name=l0_28 lab=vss}
T {BIT 1} 1460 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l1_17 lab=sum}
C {lab_pin.sym} 1480 200 0 0 {name=l1_18 lab=d1}
C {lab_pin.sym} 1520 230 0 1 {name=l1_19 lab=c1}
C {lab_pin.sym} 1520 200 0 1 {name=l1_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l1_21 lab=avdd}
C {lab_pin.sym} 1780 200 0 0 {name=l1_22 lab=db1}
C {lab_pin.sym} 1820 230 0 1 {name=l1_23 lab=c1}
C {lab_pin.sym} 1820 200 0 1 {name=l1_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 400 0 0 {name=MC1 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 370 0 1 {name=l1_25 lab=c1}
C {lab_pin.sym} 1630 400 0 0 {name=l1_26 lab=vcasn}
C {lab_pin.sym} 1670 430 0 1 {name=l1_27 lab=b1}
C {lab_pin.sym} 1670 400 0 1 {name=l1_28 lab=vss}
T {BIT 2} 2160 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l2_17 lab=sum}
C {lab_pin.sym} 2180 200 0 0 {name=l2_18 lab=d2}
C {lab_pin.sym} 2220 230 0 1 {name=l2_19 lab=c2}
C {lab_pin.sym} 2220 200 0 1 {name=l2_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=MD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l2_21 lab=avdd}
C {lab_pin.sym} 2480 200 0 0 {name=l2_22 lab=db2}
C {lab_pin.sym} 2520 230 0 1 {name=l2_23 lab=c2}
C {lab_pin.sym} 2520 200 0 1 {name=l2_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 400 0 0 {name=MC2 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 370 0 1 {name=l2_25 lab=c2}
C {lab_pin.sym} 2330 400 0 0 {name=l2_26 lab=vcasn}
C {lab_pin.sym} 2370 430 0 1 {name=l2_27 lab=b2}
C {lab_pin.sym} 2370 400 0 1 {name=l2_28 lab=vss}
T {BIT 3} 2860 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 200 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l3_17 lab=sum}
C {lab_pin.sym} 2880 200 0 0 {name=l3_18 lab=d3}
C {lab_pin.sym} 2920 230 0 1 {name=l3_19 lab=c3}
C {lab_pin.sym} 2920 200 0 1 {name=l3_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 200 0 0 {name=MD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l3_21 lab=avdd}
C {lab_pin.sym} 3180 200 0 0 {name=l3_22 lab=db3}
C {lab_pin.sym} 3220 230 0 1 {name=l3_23 lab=c3}
C {lab_pin.sym} 3220 200 0 1 {name=l3_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 400 0 0 {name=MC3 l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 370 0 1 {name=l3_25 lab=c3}
C {lab_pin.sym} 3030 400 0 0 {name=l3_26 lab=vcasn}
C {lab_pin.sym} 3070 430 0 1 {name=l3_27 lab=b3}
C {lab_pin.sym} 3070 400 0 1 {name=l3_28 lab=vss}
T {BIT 4} 3560 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l4_17 lab=sum}
C {lab_pin.sym} 3580 200 0 0 {name=l4_18 lab=d4}
C {lab_pin.sym} 3620 230 0 1 {name=l4_19 lab=c4}
C {lab_pin.sym} 3620 200 0 1 {name=l4_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 200 0 0 {name=MD4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 1 {name=l4_21 lab=avdd}
C {lab_pin.sym} 3880 200 0 0 {name=l4_22 lab=db4}
C {lab_pin.sym} 3920 230 0 1 {name=l4_23 lab=c4}
C {lab_pin.sym} 3920 200 0 1 {name=l4_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 400 0 0 {name=MC4 l=1u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 370 0 1 {name=l4_25 lab=c4}
C {lab_pin.sym} 3730 400 0 0 {name=l4_26 lab=vcasn}
C {lab_pin.sym} 3770 430 0 1 {name=l4_27 lab=b4}
C {lab_pin.sym} 3770 400 0 1 {name=l4_28 lab=vss}
T {BIT 5} 4260 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 200 0 0 {name=MS5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 170 0 1 {name=l5_17 lab=sum}
C {lab_pin.sym} 4280 200 0 0 {name=l5_18 lab=d5}
C {lab_pin.sym} 4320 230 0 1 {name=l5_19 lab=c5}
C {lab_pin.sym} 4320 200 0 1 {name=l5_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 200 0 0 {name=MD5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l5_21 lab=avdd}
C {lab_pin.sym} 4580 200 0 0 {name=l5_22 lab=db5}
C {lab_pin.sym} 4620 230 0 1 {name=l5_23 lab=c5}
C {lab_pin.sym} 4620 200 0 1 {name=l5_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4450 400 0 0 {name=MC5 l=1u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 370 0 1 {name=l5_25 lab=c5}
C {lab_pin.sym} 4430 400 0 0 {name=l5_26 lab=vcasn}
C {lab_pin.sym} 4470 430 0 1 {name=l5_27 lab=b5}
C {lab_pin.sym} 4470 400 0 1 {name=l5_28 lab=vss}
T {BIT 6} 4960 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 200 0 0 {name=MS6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 170 0 1 {name=l6_17 lab=sum}
C {lab_pin.sym} 4980 200 0 0 {name=l6_18 lab=d6}
C {lab_pin.sym} 5020 230 0 1 {name=l6_19 lab=c6}
C {lab_pin.sym} 5020 200 0 1 {name=l6_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 200 0 0 {name=MD6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 170 0 1 {name=l6_21 lab=avdd}
C {lab_pin.sym} 5280 200 0 0 {name=l6_22 lab=db6}
C {lab_pin.sym} 5320 230 0 1 {name=l6_23 lab=c6}
C {lab_pin.sym} 5320 200 0 1 {name=l6_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5150 400 0 0 {name=MC6 l=1u w=64u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5170 370 0 1 {name=l6_25 lab=c6}
C {lab_pin.sym} 5130 400 0 0 {name=l6_26 lab=vcasn}
C {lab_pin.sym} 5170 430 0 1 {name=l6_27 lab=b6}
C {lab_pin.sym} 5170 400 0 1 {name=l6_28 lab=vss}
T {BIT 7} 5660 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 200 0 0 {name=MS7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 170 0 1 {name=l7_17 lab=sum}
C {lab_pin.sym} 5680 200 0 0 {name=l7_18 lab=d7}
C {lab_pin.sym} 5720 230 0 1 {name=l7_19 lab=c7}
C {lab_pin.sym} 5720 200 0 1 {name=l7_20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 200 0 0 {name=MD7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 170 0 1 {name=l7_21 lab=avdd}
C {lab_pin.sym} 5980 200 0 0 {name=l7_22 lab=db7}
C {lab_pin.sym} 6020 230 0 1 {name=l7_23 lab=c7}
C {lab_pin.sym} 6020 200 0 1 {name=l7_24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5850 400 0 0 {name=MC7 l=1u w=128u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5870 370 0 1 {name=l7_25 lab=c7}
C {lab_pin.sym} 5830 400 0 0 {name=l7_26 lab=vcasn}
C {lab_pin.sym} 5870 430 0 1 {name=l7_27 lab=b7}
C {lab_pin.sym} 5870 400 0 1 {name=l7_28 lab=vss}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ped}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=b0}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=b1}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=b2}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=b3}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=b4}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=b5}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=b6}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=b7}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=d0}
C {ipin.sym} -600 0 0 0 {name=p11 lab=d1}
C {ipin.sym} -600 40 0 0 {name=p12 lab=d2}
C {ipin.sym} -600 80 0 0 {name=p13 lab=d3}
C {ipin.sym} -600 120 0 0 {name=p14 lab=d4}
C {ipin.sym} -600 160 0 0 {name=p15 lab=d5}
C {ipin.sym} -600 200 0 0 {name=p16 lab=d6}
C {ipin.sym} -600 240 0 0 {name=p17 lab=d7}
C {ipin.sym} -600 280 0 0 {name=p18 lab=db0}
C {ipin.sym} -600 320 0 0 {name=p19 lab=db1}
C {ipin.sym} -600 360 0 0 {name=p20 lab=db2}
C {ipin.sym} -600 400 0 0 {name=p21 lab=db3}
C {ipin.sym} -600 440 0 0 {name=p22 lab=db4}
C {ipin.sym} -600 480 0 0 {name=p23 lab=db5}
C {ipin.sym} -600 520 0 0 {name=p24 lab=db6}
C {ipin.sym} -600 560 0 0 {name=p25 lab=db7}
C {iopin.sym} -600 600 0 0 {name=p26 lab=sum}
C {iopin.sym} -600 680 0 0 {name=p28 lab=avdd}
C {iopin.sym} -600 720 0 0 {name=p29 lab=vss}
C {ipin.sym} -600 760 0 0 {name=p30 lab=vbp}
