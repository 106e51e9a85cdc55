v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier} 0 -820 0 0 0.3 0.3 {}
T {50k loads, gain 6.8 at tt} 40 -760 0 0 0.2 0.2 {}
T {area 120u2 for offset} 40 -620 0 0 0.2 0.2 {}
T {two vbn units} 140 -400 0 0 0.2 0.2 {}
T {StrongARM} 500 -820 0 0 0.3 0.3 {}
T {precharge, all four minimum size} 500 -780 0 0 0.2 0.2 {}
T {latch pairs, L 2u for offset} 850 -620 0 0 0.2 0.2 {}
T {input pair L 2u for offset} 850 -420 0 0 0.2 0.2 {}
T {clocked tail, short L for a fast evaluation edge} 760 -250 0 0 0.2 0.2 {}
T {SR latch} 1100 -820 0 0 0.3 0.3 {}
T {inverters give both latch outputs one load, minimum size} 1100 -780 0 0 0.2 0.2 {}
T {NOR latch holds through precharge. PMOS 2u in series against NMOS 1u in parallel for a mid-rail trip} 1300 -200 0 0 0.2 0.2 {}
T {level-down to dvdd} 1900 -820 0 0 0.3 0.3 {}
T {HV pull-downs take avdd gates. LV pull-ups 0.5u/0.13u stay weaker than the 1u pull-downs at dvdd 1.14 V} 1900 -480 0 0 0.2 0.2 {}
T {output buffer, 1u/0.5u for one kit cell input} 2250 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R1 w=2e-6 l=386e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 0 -670 0 1 {name=l2 lab=pa_n}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R2 w=2e-6 l=386e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -730 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 200 -670 0 1 {name=l4 lab=pa_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -560 0 0 {name=M1 l=3u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=pa_n}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -560 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -560 0 0 {name=M2 l=3u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l9 lab=pa_p}
C {lab_pin.sym} 180 -560 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -530 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -560 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -440 0 0 {name=MT l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 80 -440 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 120 -410 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 -440 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -700 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 480 -700 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 520 -670 0 1 {name=l19 lab=lat_n}
C {lab_pin.sym} 520 -700 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -700 0 0 {name=M7 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -730 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 630 -700 0 0 {name=l22 lab=lat_p}
C {lab_pin.sym} 670 -670 0 1 {name=l23 lab=lat_n}
C {lab_pin.sym} 670 -700 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 780 -700 0 0 {name=l26 lab=lat_n}
C {lab_pin.sym} 820 -670 0 1 {name=l27 lab=lat_p}
C {lab_pin.sym} 820 -700 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -700 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -730 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 930 -700 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 970 -670 0 1 {name=l31 lab=lat_p}
C {lab_pin.sym} 970 -700 0 1 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -560 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -590 0 1 {name=l33 lab=lat_n}
C {lab_pin.sym} 630 -560 0 0 {name=l34 lab=lat_p}
C {lab_pin.sym} 670 -530 0 1 {name=l35 lab=xn}
C {lab_pin.sym} 670 -560 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -560 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l37 lab=lat_p}
C {lab_pin.sym} 780 -560 0 0 {name=l38 lab=lat_n}
C {lab_pin.sym} 820 -530 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 820 -560 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 480 -560 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 520 -530 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 520 -560 0 1 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -560 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -590 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 930 -560 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 970 -530 0 1 {name=l47 lab=xp}
C {lab_pin.sym} 970 -560 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -420 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -450 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 630 -420 0 0 {name=l50 lab=pa_p}
C {lab_pin.sym} 670 -390 0 1 {name=l51 lab=sa_tail}
C {lab_pin.sym} 670 -420 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -420 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -450 0 1 {name=l53 lab=xp}
C {lab_pin.sym} 780 -420 0 0 {name=l54 lab=pa_n}
C {lab_pin.sym} 820 -390 0 1 {name=l55 lab=sa_tail}
C {lab_pin.sym} 820 -420 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -280 0 0 {name=M0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -310 0 1 {name=l57 lab=sa_tail}
C {lab_pin.sym} 700 -280 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 740 -250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 740 -280 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -700 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=l117 lab=avdd}
C {lab_pin.sym} 1080 -700 0 0 {name=l118 lab=lat_n}
C {lab_pin.sym} 1120 -670 0 1 {name=l119 lab=set}
C {lab_pin.sym} 1120 -700 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -560 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -590 0 1 {name=l121 lab=set}
C {lab_pin.sym} 1080 -560 0 0 {name=l122 lab=lat_n}
C {lab_pin.sym} 1120 -530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1120 -560 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -420 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -450 0 1 {name=l125 lab=avdd}
C {lab_pin.sym} 1080 -420 0 0 {name=l126 lab=lat_p}
C {lab_pin.sym} 1120 -390 0 1 {name=l127 lab=rst}
C {lab_pin.sym} 1120 -420 0 1 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -280 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l129 lab=rst}
C {lab_pin.sym} 1080 -280 0 0 {name=l130 lab=lat_p}
C {lab_pin.sym} 1120 -250 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1120 -280 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 1280 -700 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1320 -670 0 1 {name=l63 lab=pq}
C {lab_pin.sym} 1320 -700 0 1 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -560 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l65 lab=pq}
C {lab_pin.sym} 1280 -560 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1320 -530 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1320 -560 0 1 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -420 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1280 -420 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1320 -390 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 -420 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -280 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -310 0 1 {name=l73 lab=q}
C {lab_pin.sym} 1280 -280 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1320 -250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1320 -280 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l77 lab=avdd}
C {lab_pin.sym} 1480 -700 0 0 {name=l78 lab=set}
C {lab_pin.sym} 1520 -670 0 1 {name=l79 lab=pqb}
C {lab_pin.sym} 1520 -700 0 1 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -560 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=l81 lab=pqb}
C {lab_pin.sym} 1480 -560 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1520 -530 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 1520 -560 0 1 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -420 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1480 -420 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1520 -390 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 -420 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -280 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 1480 -280 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1520 -250 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1520 -280 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 1 {name=l93 lab=dvdd}
C {lab_pin.sym} 1880 -700 0 0 {name=l94 lab=lv_qb}
C {lab_pin.sym} 1920 -670 0 1 {name=l95 lab=lv_q}
C {lab_pin.sym} 1920 -700 0 1 {name=l96 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -700 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -730 0 1 {name=l97 lab=dvdd}
C {lab_pin.sym} 2030 -700 0 0 {name=l98 lab=lv_q}
C {lab_pin.sym} 2070 -670 0 1 {name=l99 lab=lv_qb}
C {lab_pin.sym} 2070 -700 0 1 {name=l100 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -560 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -590 0 1 {name=l101 lab=lv_q}
C {lab_pin.sym} 1880 -560 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 1920 -530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1920 -560 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 -560 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -590 0 1 {name=l105 lab=lv_qb}
C {lab_pin.sym} 2030 -560 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2070 -530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2070 -560 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -700 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -730 0 1 {name=l109 lab=dvdd}
C {lab_pin.sym} 2230 -700 0 0 {name=l110 lab=lv_qb}
C {lab_pin.sym} 2270 -670 0 1 {name=l111 lab=dout}
C {lab_pin.sym} 2270 -700 0 1 {name=l112 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -560 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -590 0 1 {name=l113 lab=dout}
C {lab_pin.sym} 2230 -560 0 0 {name=l114 lab=lv_qb}
C {lab_pin.sym} 2270 -530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2270 -560 0 1 {name=l116 lab=vss}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -660 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -620 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -580 0 0 {name=p4 lab=dout}
C {iopin.sym} -300 -540 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=dvdd}
C {iopin.sym} -300 -460 0 0 {name=p7 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p8 lab=vbn}
