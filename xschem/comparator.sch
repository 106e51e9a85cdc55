v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier} 100 -960 0 0 0.3 0.3 {}
T {loads drawn as four interleaved segments, pair as a cross-quad} 100 -925 0 0 0.2 0.2 {}
T {50k loads, gain 6.8 at tt} 285 -650 0 1 0.2 0.2 {}
T {area 120u2 for offset} 120 -500 0 0 0.2 0.2 {}
T {two vbn units} 465 -300 0 0 0.2 0.2 {}
T {StrongARM} 700 -960 0 0 0.3 0.3 {}
T {precharge, all four minimum size} 500 -780 0 0 0.2 0.2 {}
T {latch pairs, L 2u for offset} 1170 -780 0 0 0.2 0.2 {}
T {input pair L 2u for offset} 1200 -430 0 0 0.2 0.2 {}
T {clocked tail, short L for a fast evaluation edge} 1070 -330 0 0 0.2 0.2 {}
T {SR latch} 1500 -960 0 0 0.3 0.3 {}
T {inverters give both latch outputs one load, minimum size} 1500 -920 0 0 0.2 0.2 {}
T {NOR latch holds through precharge. PMOS 2u in series against NMOS 1u} 1500 -160 0 0 0.2 0.2 {}
T {in parallel for a mid-rail trip} 1500 -140 0 0 0.2 0.2 {}
T {level-down to dvdd} 2520 -960 0 0 0.3 0.3 {}
T {HV pull-downs take avdd gates. LV pull-ups 0.5u/0.13u stay weaker} 2520 -160 0 0 0.2 0.2 {}
T {than the 1u pull-downs at dvdd 1.14 V} 2520 -140 0 0 0.2 0.2 {}
T {output buffer, 1u/0.5u for one kit cell input} 2940 -920 0 0 0.2 0.2 {}
N 300 -790 300 -800 {}
N 500 -730 500 -800 {}
N 300 -730 300 -600 {}
N 300 -600 300 -550 {}
N 500 -670 500 -600 {}
N 500 -600 500 -550 {}
N 300 -490 300 -440 {}
N 300 -440 350 -440 {}
N 350 -440 400 -440 {}
N 400 -440 500 -440 {}
N 500 -440 500 -490 {}
N 400 -410 400 -440 {}
N 400 -350 400 -200 {}
N 400 -380 450 -380 {}
N 450 -380 450 -200 {}
N 300 -520 350 -520 {}
N 500 -520 450 -520 {}
N 50 -520 260 -520 {}
N 540 -520 580 -520 {}
N 50 -380 360 -380 {}
N 700 -730 700 -800 {}
N 700 -700 730 -700 {}
N 730 -700 730 -800 {}
N 900 -730 900 -800 {}
N 900 -700 850 -700 {}
N 850 -700 850 -800 {}
N 1100 -730 1100 -800 {}
N 1100 -700 1150 -700 {}
N 1150 -700 1150 -800 {}
N 1300 -730 1300 -800 {}
N 1300 -700 1250 -700 {}
N 1250 -700 1250 -800 {}
N 900 -670 900 -630 {}
N 900 -630 900 -610 {}
N 1100 -670 1100 -650 {}
N 1100 -650 1100 -610 {}
N 940 -700 940 -650 {}
N 940 -650 940 -580 {}
N 1060 -700 1060 -630 {}
N 1060 -630 1060 -580 {}
N 940 -650 1100 -650 {}
N 1060 -630 900 -630 {}
N 700 -670 700 -630 {}
N 700 -630 820 -630 {}
N 820 -630 900 -630 {}
N 1300 -670 1300 -650 {}
N 1300 -650 1180 -650 {}
N 1180 -650 1100 -650 {}
N 900 -550 900 -490 {}
N 1100 -550 1100 -490 {}
N 620 -550 800 -550 {}
N 800 -550 900 -550 {}
N 1380 -550 1200 -550 {}
N 1200 -550 1100 -550 {}
N 620 -610 620 -800 {}
N 1380 -610 1380 -800 {}
N 620 -580 670 -580 {}
N 1380 -580 1330 -580 {}
N 900 -580 850 -580 {}
N 1100 -580 1150 -580 {}
N 900 -460 950 -460 {}
N 1100 -460 1050 -460 {}
N 900 -430 900 -400 {}
N 900 -400 950 -400 {}
N 950 -400 1000 -400 {}
N 1000 -400 1100 -400 {}
N 1100 -400 1100 -430 {}
N 1000 -370 1000 -400 {}
N 1000 -310 1000 -200 {}
N 1000 -340 1050 -340 {}
N 1050 -340 1050 -200 {}
N 860 -460 820 -460 {}
N 1140 -460 1180 -460 {}
N 960 -340 880 -340 {}
N 1580 -730 1580 -800 {}
N 1580 -700 1630 -700 {}
N 1630 -700 1630 -800 {}
N 1580 -530 1580 -200 {}
N 1580 -560 1630 -560 {}
N 1630 -560 1630 -200 {}
N 1540 -700 1540 -630 {}
N 1540 -630 1540 -560 {}
N 1580 -670 1580 -630 {}
N 1580 -630 1580 -590 {}
N 1540 -630 1500 -630 {}
N 1580 -630 1650 -630 {}
N 1650 -630 1680 -630 {}
N 1780 -730 1780 -800 {}
N 1780 -700 1830 -700 {}
N 1830 -700 1830 -800 {}
N 1780 -670 1780 -650 {}
N 1780 -650 1780 -630 {}
N 1780 -600 1730 -600 {}
N 1820 -600 1860 -600 {}
N 1780 -570 1780 -500 {}
N 1780 -500 1780 -470 {}
N 1780 -500 1850 -500 {}
N 1850 -500 1920 -500 {}
N 1920 -500 1920 -470 {}
N 1780 -410 1780 -200 {}
N 1780 -440 1830 -440 {}
N 1830 -440 1830 -200 {}
N 1920 -410 1920 -200 {}
N 1920 -440 1970 -440 {}
N 1970 -440 1970 -200 {}
N 1740 -700 1680 -700 {}
N 1680 -700 1680 -630 {}
N 1680 -630 1680 -440 {}
N 1680 -440 1740 -440 {}
N 2080 -730 2080 -800 {}
N 2080 -700 2130 -700 {}
N 2130 -700 2130 -800 {}
N 2080 -530 2080 -200 {}
N 2080 -560 2130 -560 {}
N 2130 -560 2130 -200 {}
N 2040 -700 2040 -630 {}
N 2040 -630 2040 -560 {}
N 2080 -670 2080 -630 {}
N 2080 -630 2080 -590 {}
N 2040 -630 2000 -630 {}
N 2080 -630 2150 -630 {}
N 2150 -630 2180 -630 {}
N 2280 -730 2280 -800 {}
N 2280 -700 2330 -700 {}
N 2330 -700 2330 -800 {}
N 2280 -670 2280 -650 {}
N 2280 -650 2280 -630 {}
N 2280 -600 2230 -600 {}
N 2320 -600 2360 -600 {}
N 2280 -570 2280 -500 {}
N 2280 -500 2280 -470 {}
N 2280 -500 2350 -500 {}
N 2350 -500 2420 -500 {}
N 2420 -500 2420 -470 {}
N 2280 -410 2280 -200 {}
N 2280 -440 2330 -440 {}
N 2330 -440 2330 -200 {}
N 2420 -410 2420 -200 {}
N 2420 -440 2470 -440 {}
N 2470 -440 2470 -200 {}
N 2240 -700 2180 -700 {}
N 2180 -700 2180 -630 {}
N 2180 -630 2180 -440 {}
N 2180 -440 2240 -440 {}
N 2600 -730 2600 -860 {}
N 2800 -730 2800 -860 {}
N 2600 -700 2550 -700 {}
N 2550 -700 2550 -860 {}
N 2800 -700 2850 -700 {}
N 2850 -700 2850 -860 {}
N 2600 -670 2600 -620 {}
N 2600 -620 2600 -590 {}
N 2600 -590 2600 -550 {}
N 2800 -670 2800 -640 {}
N 2800 -640 2800 -580 {}
N 2800 -580 2800 -550 {}
N 2640 -700 2640 -640 {}
N 2640 -640 2800 -640 {}
N 2760 -700 2760 -620 {}
N 2760 -620 2600 -620 {}
N 2600 -490 2600 -200 {}
N 2800 -490 2800 -200 {}
N 2600 -520 2650 -520 {}
N 2800 -520 2750 -520 {}
N 3020 -730 3020 -860 {}
N 3020 -700 3070 -700 {}
N 3070 -700 3070 -860 {}
N 3020 -530 3020 -200 {}
N 3020 -560 3070 -560 {}
N 3070 -560 3070 -200 {}
N 2980 -700 2980 -580 {}
N 2980 -580 2980 -560 {}
N 2800 -580 2900 -580 {}
N 2900 -580 2980 -580 {}
N 3020 -670 3020 -630 {}
N 3020 -630 3020 -590 {}
N 3020 -630 3150 -630 {}
N 50 -860 2550 -860 {}
N 2550 -860 2600 -860 {}
N 2600 -860 2800 -860 {}
N 2800 -860 2850 -860 {}
N 2850 -860 3020 -860 {}
N 3020 -860 3070 -860 {}
N 50 -800 300 -800 {}
N 300 -800 500 -800 {}
N 500 -800 620 -800 {}
N 620 -800 700 -800 {}
N 700 -800 730 -800 {}
N 730 -800 850 -800 {}
N 850 -800 900 -800 {}
N 900 -800 1100 -800 {}
N 1100 -800 1150 -800 {}
N 1150 -800 1250 -800 {}
N 1250 -800 1300 -800 {}
N 1300 -800 1380 -800 {}
N 1380 -800 1580 -800 {}
N 1580 -800 1630 -800 {}
N 1630 -800 1780 -800 {}
N 1780 -800 1830 -800 {}
N 1830 -800 2080 -800 {}
N 2080 -800 2130 -800 {}
N 2130 -800 2280 -800 {}
N 2280 -800 2330 -800 {}
N 50 -200 400 -200 {}
N 400 -200 450 -200 {}
N 450 -200 1000 -200 {}
N 1000 -200 1050 -200 {}
N 1050 -200 1580 -200 {}
N 1580 -200 1630 -200 {}
N 1630 -200 1780 -200 {}
N 1780 -200 1830 -200 {}
N 1830 -200 1920 -200 {}
N 1920 -200 1970 -200 {}
N 1970 -200 2080 -200 {}
N 2080 -200 2130 -200 {}
N 2130 -200 2280 -200 {}
N 2280 -200 2330 -200 {}
N 2330 -200 2420 -200 {}
N 2420 -200 2470 -200 {}
N 2470 -200 2600 -200 {}
N 2600 -200 2800 -200 {}
N 2800 -200 3020 -200 {}
N 3020 -200 3070 -200 {}
C {sg13g2_pr/rppd.sym} 300 -760 0 1 {name=R1 w=2e-6 l=386e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -700 0 1 {name=R2 w=2e-6 l=386e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -520 0 0 {name=M1 l=3u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -520 0 1 {name=M2 l=3u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -380 0 0 {name=MT l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -700 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -700 0 1 {name=M7 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -700 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -700 0 1 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -580 0 1 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -580 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -580 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -580 0 1 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -460 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -460 0 1 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -340 0 0 {name=M0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -700 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -560 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -700 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -560 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -700 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 1 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -440 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -440 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -700 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -600 0 1 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -440 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -440 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -700 0 1 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -700 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 -520 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 -520 0 1 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -700 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -560 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -600 0 0 {name=l1 lab=pa_n}
C {lab_wire.sym} 500 -600 0 0 {name=l2 lab=pa_p}
C {lab_wire.sym} 350 -440 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 350 -520 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 450 -520 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 820 -630 0 0 {name=l6 lab=lat_n}
C {lab_wire.sym} 1180 -650 0 0 {name=l7 lab=lat_p}
C {lab_pin.sym} 670 -580 0 1 {name=l8 lab=avdd}
C {lab_pin.sym} 1330 -580 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 850 -580 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1150 -580 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 950 -460 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1050 -460 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 820 -460 0 0 {name=l14 lab=pa_p}
C {lab_pin.sym} 1180 -460 0 1 {name=l15 lab=pa_n}
C {lab_pin.sym} 660 -700 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 580 -580 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 1340 -700 0 1 {name=l18 lab=clk}
C {lab_pin.sym} 1420 -580 0 1 {name=l19 lab=clk}
C {lab_pin.sym} 1500 -630 0 0 {name=l20 lab=lat_p}
C {lab_pin.sym} 1730 -600 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 1860 -600 0 1 {name=l22 lab=qb}
C {lab_wire.sym} 1850 -500 0 0 {name=l23 lab=q}
C {lab_pin.sym} 1880 -440 0 0 {name=l24 lab=qb}
C {lab_pin.sym} 2000 -630 0 0 {name=l25 lab=lat_n}
C {lab_pin.sym} 2230 -600 0 0 {name=l26 lab=avdd}
C {lab_pin.sym} 2360 -600 0 1 {name=l27 lab=q}
C {lab_wire.sym} 2350 -500 0 0 {name=l28 lab=qb}
C {lab_pin.sym} 2380 -440 0 0 {name=l29 lab=q}
C {lab_pin.sym} 2650 -520 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2750 -520 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2560 -520 0 0 {name=l32 lab=qb}
C {lab_pin.sym} 2840 -520 0 1 {name=l33 lab=q}
C {lab_wire.sym} 950 -400 0 0 {name=l34 lab=sa_tail}
C {lab_wire.sym} 800 -550 0 0 {name=l35 lab=xn}
C {lab_wire.sym} 1200 -550 0 0 {name=l36 lab=xp}
C {lab_wire.sym} 1650 -630 0 0 {name=l37 lab=rst}
C {lab_wire.sym} 2150 -630 0 0 {name=l38 lab=set}
C {lab_wire.sym} 1780 -650 0 1 {name=l39 lab=pq}
C {lab_wire.sym} 2280 -650 0 1 {name=l40 lab=pqb}
C {lab_wire.sym} 2600 -590 0 1 {name=l41 lab=lv_q}
C {lab_wire.sym} 2900 -580 0 0 {name=l42 lab=lv_qb}
C {ipin.sym} 50 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} 580 -520 0 1 {name=p2 lab=inn}
C {ipin.sym} 880 -340 0 0 {name=p3 lab=clk}
C {opin.sym} 3150 -630 0 0 {name=p4 lab=dout}
C {iopin.sym} 50 -800 0 1 {name=p5 lab=avdd}
C {iopin.sym} 50 -860 0 1 {name=p6 lab=dvdd}
C {iopin.sym} 50 -200 0 1 {name=p7 lab=vss}
C {ipin.sym} 50 -380 0 0 {name=p8 lab=vbn}
