v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE BIAS} 0 -380 0 0 0.3 0.3 {}
T {copy of the vbp reference} 60 -250 0 1 0.2 0.2 {}
T {cascode density at Ib} 60 -90 0 1 0.2 0.2 {}
T {wide diode sets unit Vds} 60 50 0 1 0.2 0.2 {}
T {holds vcasn against switch kicks} 300 90 0 0 0.2 0.2 {}
T {PEDESTAL} 330 -240 0 0 0.3 0.3 {}
T {64 unit fingers, always to sum} 420 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -60 0 0 {name=MCB l=1u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MXB l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 40 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 0 0 {name=MCP l=1u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -60 0 1 {name=l1 lab=vss}
C {lab_wire.sym} 120 0 0 1 {name=l2 lab=vx}
C {lab_wire.sym} 180 -130 0 0 {name=l3 lab=vcasn}
C {lab_pin.sym} 450 0 0 1 {name=l4 lab=vss}
T {switches: L 1 um keeps the drain's pull on ck about 20 mV between sum and avdd} 600 -900 0 0 0.2 0.2 {}
T {switches 4u, one finger: with the gate at vhi, ck sits 0.3 to 0.8 V above the bit line in either state} 600 -930 0 0 0.2 0.2 {}
T {drivers: cross-coupled NAND pair, so a switch turns off only once its partner is on} 600 -870 0 0 0.2 0.2 {}
T {drivers 1u/0.45u: a switch gate swings in under 1 ns} 600 -840 0 0 0.2 0.2 {}
T {cascodes: 1 um of width a unit current, in fingers of up to 4 um} 600 360 0 0 0.2 0.2 {}
T {MSB pair twice as wide, for the cascode's room at the bottom of the range} 3960 200 0 0 0.2 0.2 {}
T {DRIVER RAIL} 200 -760 0 0 0.3 0.3 {}
T {gates of the switches that are on sit here, so each on switch is saturated} 200 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -620 0 0 {name=MPH w=24u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four copies of the vbp reference, so the rail is back within 2 mV 50 ns after a gate charge} 60 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -620 0 0 {name=l45 lab=vbp}
N 280 -650 280 -670 {}
C {lab_pin.sym} 280 -670 0 1 {name=l46 lab=avdd}
N 280 -620 320 -620 {}
C {lab_pin.sym} 320 -620 0 1 {name=l47 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -520 0 0 {name=MH1 w=16u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch replica, four times a 4u switch} 60 -540 0 0 0.2 0.2 {}
N 280 -590 280 -570 {}
N 280 -570 280 -550 {}
N 280 -570 240 -570 {}
N 240 -570 240 -520 {}
N 280 -570 380 -570 {}
C {lab_wire.sym} 340 -570 0 1 {name=l48 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} 380 -540 0 0 {name=CH model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {holds vhi while the drivers switch} 400 -520 0 0 0.2 0.2 {}
N 380 -510 380 -490 {}
C {lab_pin.sym} 380 -490 0 1 {name=l49 lab=vss}
N 280 -520 320 -520 {}
C {lab_pin.sym} 320 -520 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -420 0 0 {name=MH2 w=14u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode puts ck about 0.3 V above the bit line} 60 -440 0 0 0.2 0.2 {}
N 280 -490 280 -470 {}
N 280 -470 280 -450 {}
N 280 -470 240 -470 {}
N 240 -470 240 -420 {}
N 280 -390 280 -370 {}
C {lab_pin.sym} 280 -370 0 1 {name=l51 lab=vss}
N 280 -420 320 -420 {}
C {lab_pin.sym} 320 -420 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS0 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 1 {name=MD0 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 690 120 0 0 {name=MC0 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 -30 620 -140 {}
N 820 -30 820 -60 {}
C {lab_pin.sym} 820 -60 0 1 {name=l53 lab=avdd}
N 620 0 710 0 {}
N 710 0 820 0 {}
C {lab_pin.sym} 710 0 3 0 {name=l54 lab=vss}
N 620 30 620 60 {}
N 620 60 660 60 {}
N 660 60 710 60 {}
N 710 60 820 60 {}
N 820 60 820 30 {}
C {lab_wire.sym} 660 60 0 0 {name=l55 lab=c0}
N 710 60 710 90 {}
N 710 120 760 120 {}
C {lab_pin.sym} 670 120 0 0 {name=l56 lab=vcasn}
C {lab_pin.sym} 760 120 0 1 {name=l57 lab=vss}
N 710 150 710 300 {}
N 580 0 540 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l58 lab=gs0}
N 860 0 900 0 {}
C {lab_pin.sym} 900 0 0 1 {name=l59 lab=gd0}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -600 0 0 {name=MPSA0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -600 0 1 {name=MPSB0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -500 0 0 {name=MNSA0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -400 0 1 {name=MNSB0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 -630 600 -650 {}
N 600 -650 630 -650 {}
N 630 -650 660 -650 {}
N 660 -650 660 -630 {}
C {lab_pin.sym} 630 -650 0 1 {name=l60 lab=vhi}
N 600 -600 630 -600 {}
N 630 -600 660 -600 {}
C {lab_pin.sym} 630 -600 0 1 {name=l61 lab=vhi}
N 600 -570 600 -550 {}
N 600 -550 600 -530 {}
N 660 -570 660 -550 {}
N 600 -550 660 -550 {}
N 660 -550 680 -550 {}
C {lab_wire.sym} 680 -550 0 1 {name=l62 lab=gs0}
N 600 -470 600 -450 {}
N 600 -450 660 -450 {}
N 660 -450 660 -430 {}
N 600 -500 630 -500 {}
C {lab_pin.sym} 630 -500 0 1 {name=l63 lab=vss}
N 660 -400 630 -400 {}
C {lab_pin.sym} 630 -400 0 0 {name=l64 lab=vss}
N 660 -370 660 -350 {}
C {lab_pin.sym} 660 -350 0 1 {name=l65 lab=vss}
N 560 -600 540 -600 {}
N 540 -600 540 -550 {}
N 540 -550 540 -500 {}
N 540 -500 560 -500 {}
N 540 -550 520 -550 {}
N 700 -600 720 -600 {}
N 720 -600 720 -500 {}
N 720 -500 720 -400 {}
N 720 -400 700 -400 {}
C {lab_pin.sym} 720 -500 0 1 {name=l66 lab=gd0}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MPDA0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 1 {name=MPDB0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -500 0 0 {name=MNDA0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 1 {name=MNDB0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -630 820 -650 {}
N 820 -650 850 -650 {}
N 850 -650 880 -650 {}
N 880 -650 880 -630 {}
C {lab_pin.sym} 850 -650 0 1 {name=l67 lab=vhi}
N 820 -600 850 -600 {}
N 850 -600 880 -600 {}
C {lab_pin.sym} 850 -600 0 1 {name=l68 lab=vhi}
N 820 -570 820 -550 {}
N 820 -550 820 -530 {}
N 880 -570 880 -550 {}
N 820 -550 880 -550 {}
N 880 -550 900 -550 {}
C {lab_wire.sym} 900 -550 0 1 {name=l69 lab=gd0}
N 820 -470 820 -450 {}
N 820 -450 880 -450 {}
N 880 -450 880 -430 {}
N 820 -500 850 -500 {}
C {lab_pin.sym} 850 -500 0 1 {name=l70 lab=vss}
N 880 -400 850 -400 {}
C {lab_pin.sym} 850 -400 0 0 {name=l71 lab=vss}
N 880 -370 880 -350 {}
C {lab_pin.sym} 880 -350 0 1 {name=l72 lab=vss}
N 780 -600 760 -600 {}
N 760 -600 760 -550 {}
N 760 -550 760 -500 {}
N 760 -500 780 -500 {}
N 760 -550 740 -550 {}
N 920 -600 940 -600 {}
N 940 -600 940 -500 {}
N 940 -500 940 -400 {}
N 940 -400 920 -400 {}
C {lab_pin.sym} 940 -500 0 1 {name=l73 lab=gs0}
T {BIT 0} 600 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MS1 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 0 0 1 {name=MD1 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 120 0 0 {name=MC1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 -30 1100 -140 {}
N 1300 -30 1300 -60 {}
C {lab_pin.sym} 1300 -60 0 1 {name=l74 lab=avdd}
N 1100 0 1190 0 {}
N 1190 0 1300 0 {}
C {lab_pin.sym} 1190 0 3 0 {name=l75 lab=vss}
N 1100 30 1100 60 {}
N 1100 60 1140 60 {}
N 1140 60 1190 60 {}
N 1190 60 1300 60 {}
N 1300 60 1300 30 {}
C {lab_wire.sym} 1140 60 0 0 {name=l76 lab=c1}
N 1190 60 1190 90 {}
N 1190 120 1240 120 {}
C {lab_pin.sym} 1150 120 0 0 {name=l77 lab=vcasn}
C {lab_pin.sym} 1240 120 0 1 {name=l78 lab=vss}
N 1190 150 1190 300 {}
N 1060 0 1020 0 {}
C {lab_pin.sym} 1020 0 0 0 {name=l79 lab=gs1}
N 1340 0 1380 0 {}
C {lab_pin.sym} 1380 0 0 1 {name=l80 lab=gd1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -600 0 0 {name=MPSA1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -600 0 1 {name=MPSB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -500 0 0 {name=MNSA1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -400 0 1 {name=MNSB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 -630 1080 -650 {}
N 1080 -650 1110 -650 {}
N 1110 -650 1140 -650 {}
N 1140 -650 1140 -630 {}
C {lab_pin.sym} 1110 -650 0 1 {name=l81 lab=vhi}
N 1080 -600 1110 -600 {}
N 1110 -600 1140 -600 {}
C {lab_pin.sym} 1110 -600 0 1 {name=l82 lab=vhi}
N 1080 -570 1080 -550 {}
N 1080 -550 1080 -530 {}
N 1140 -570 1140 -550 {}
N 1080 -550 1140 -550 {}
N 1140 -550 1160 -550 {}
C {lab_wire.sym} 1160 -550 0 1 {name=l83 lab=gs1}
N 1080 -470 1080 -450 {}
N 1080 -450 1140 -450 {}
N 1140 -450 1140 -430 {}
N 1080 -500 1110 -500 {}
C {lab_pin.sym} 1110 -500 0 1 {name=l84 lab=vss}
N 1140 -400 1110 -400 {}
C {lab_pin.sym} 1110 -400 0 0 {name=l85 lab=vss}
N 1140 -370 1140 -350 {}
C {lab_pin.sym} 1140 -350 0 1 {name=l86 lab=vss}
N 1040 -600 1020 -600 {}
N 1020 -600 1020 -550 {}
N 1020 -550 1020 -500 {}
N 1020 -500 1040 -500 {}
N 1020 -550 1000 -550 {}
N 1180 -600 1200 -600 {}
N 1200 -600 1200 -500 {}
N 1200 -500 1200 -400 {}
N 1200 -400 1180 -400 {}
C {lab_pin.sym} 1200 -500 0 1 {name=l87 lab=gd1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -600 0 0 {name=MPDA1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -600 0 1 {name=MPDB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -500 0 0 {name=MNDA1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -400 0 1 {name=MNDB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 -630 1300 -650 {}
N 1300 -650 1330 -650 {}
N 1330 -650 1360 -650 {}
N 1360 -650 1360 -630 {}
C {lab_pin.sym} 1330 -650 0 1 {name=l88 lab=vhi}
N 1300 -600 1330 -600 {}
N 1330 -600 1360 -600 {}
C {lab_pin.sym} 1330 -600 0 1 {name=l89 lab=vhi}
N 1300 -570 1300 -550 {}
N 1300 -550 1300 -530 {}
N 1360 -570 1360 -550 {}
N 1300 -550 1360 -550 {}
N 1360 -550 1380 -550 {}
C {lab_wire.sym} 1380 -550 0 1 {name=l90 lab=gd1}
N 1300 -470 1300 -450 {}
N 1300 -450 1360 -450 {}
N 1360 -450 1360 -430 {}
N 1300 -500 1330 -500 {}
C {lab_pin.sym} 1330 -500 0 1 {name=l91 lab=vss}
N 1360 -400 1330 -400 {}
C {lab_pin.sym} 1330 -400 0 0 {name=l92 lab=vss}
N 1360 -370 1360 -350 {}
C {lab_pin.sym} 1360 -350 0 1 {name=l93 lab=vss}
N 1260 -600 1240 -600 {}
N 1240 -600 1240 -550 {}
N 1240 -550 1240 -500 {}
N 1240 -500 1260 -500 {}
N 1240 -550 1220 -550 {}
N 1400 -600 1420 -600 {}
N 1420 -600 1420 -500 {}
N 1420 -500 1420 -400 {}
N 1420 -400 1400 -400 {}
C {lab_pin.sym} 1420 -500 0 1 {name=l94 lab=gs1}
T {BIT 1} 1080 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MS2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 1 {name=MD2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 120 0 0 {name=MC2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 -30 1580 -140 {}
N 1780 -30 1780 -60 {}
C {lab_pin.sym} 1780 -60 0 1 {name=l95 lab=avdd}
N 1580 0 1670 0 {}
N 1670 0 1780 0 {}
C {lab_pin.sym} 1670 0 3 0 {name=l96 lab=vss}
N 1580 30 1580 60 {}
N 1580 60 1620 60 {}
N 1620 60 1670 60 {}
N 1670 60 1780 60 {}
N 1780 60 1780 30 {}
C {lab_wire.sym} 1620 60 0 0 {name=l97 lab=c2}
N 1670 60 1670 90 {}
N 1670 120 1720 120 {}
C {lab_pin.sym} 1630 120 0 0 {name=l98 lab=vcasn}
C {lab_pin.sym} 1720 120 0 1 {name=l99 lab=vss}
N 1670 150 1670 300 {}
N 1540 0 1500 0 {}
C {lab_pin.sym} 1500 0 0 0 {name=l100 lab=gs2}
N 1820 0 1860 0 {}
C {lab_pin.sym} 1860 0 0 1 {name=l101 lab=gd2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -600 0 0 {name=MPSA2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -600 0 1 {name=MPSB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -500 0 0 {name=MNSA2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -400 0 1 {name=MNSB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 -630 1560 -650 {}
N 1560 -650 1590 -650 {}
N 1590 -650 1620 -650 {}
N 1620 -650 1620 -630 {}
C {lab_pin.sym} 1590 -650 0 1 {name=l102 lab=vhi}
N 1560 -600 1590 -600 {}
N 1590 -600 1620 -600 {}
C {lab_pin.sym} 1590 -600 0 1 {name=l103 lab=vhi}
N 1560 -570 1560 -550 {}
N 1560 -550 1560 -530 {}
N 1620 -570 1620 -550 {}
N 1560 -550 1620 -550 {}
N 1620 -550 1640 -550 {}
C {lab_wire.sym} 1640 -550 0 1 {name=l104 lab=gs2}
N 1560 -470 1560 -450 {}
N 1560 -450 1620 -450 {}
N 1620 -450 1620 -430 {}
N 1560 -500 1590 -500 {}
C {lab_pin.sym} 1590 -500 0 1 {name=l105 lab=vss}
N 1620 -400 1590 -400 {}
C {lab_pin.sym} 1590 -400 0 0 {name=l106 lab=vss}
N 1620 -370 1620 -350 {}
C {lab_pin.sym} 1620 -350 0 1 {name=l107 lab=vss}
N 1520 -600 1500 -600 {}
N 1500 -600 1500 -550 {}
N 1500 -550 1500 -500 {}
N 1500 -500 1520 -500 {}
N 1500 -550 1480 -550 {}
N 1660 -600 1680 -600 {}
N 1680 -600 1680 -500 {}
N 1680 -500 1680 -400 {}
N 1680 -400 1660 -400 {}
C {lab_pin.sym} 1680 -500 0 1 {name=l108 lab=gd2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -600 0 0 {name=MPDA2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -600 0 1 {name=MPDB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -500 0 0 {name=MNDA2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -400 0 1 {name=MNDB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 -630 1780 -650 {}
N 1780 -650 1810 -650 {}
N 1810 -650 1840 -650 {}
N 1840 -650 1840 -630 {}
C {lab_pin.sym} 1810 -650 0 1 {name=l109 lab=vhi}
N 1780 -600 1810 -600 {}
N 1810 -600 1840 -600 {}
C {lab_pin.sym} 1810 -600 0 1 {name=l110 lab=vhi}
N 1780 -570 1780 -550 {}
N 1780 -550 1780 -530 {}
N 1840 -570 1840 -550 {}
N 1780 -550 1840 -550 {}
N 1840 -550 1860 -550 {}
C {lab_wire.sym} 1860 -550 0 1 {name=l111 lab=gd2}
N 1780 -470 1780 -450 {}
N 1780 -450 1840 -450 {}
N 1840 -450 1840 -430 {}
N 1780 -500 1810 -500 {}
C {lab_pin.sym} 1810 -500 0 1 {name=l112 lab=vss}
N 1840 -400 1810 -400 {}
C {lab_pin.sym} 1810 -400 0 0 {name=l113 lab=vss}
N 1840 -370 1840 -350 {}
C {lab_pin.sym} 1840 -350 0 1 {name=l114 lab=vss}
N 1740 -600 1720 -600 {}
N 1720 -600 1720 -550 {}
N 1720 -550 1720 -500 {}
N 1720 -500 1740 -500 {}
N 1720 -550 1700 -550 {}
N 1880 -600 1900 -600 {}
N 1900 -600 1900 -500 {}
N 1900 -500 1900 -400 {}
N 1900 -400 1880 -400 {}
C {lab_pin.sym} 1900 -500 0 1 {name=l115 lab=gs2}
T {BIT 2} 1560 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=MS3 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 0 0 1 {name=MD3 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 120 0 0 {name=MC3 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2060 -30 2060 -140 {}
N 2260 -30 2260 -60 {}
C {lab_pin.sym} 2260 -60 0 1 {name=l116 lab=avdd}
N 2060 0 2150 0 {}
N 2150 0 2260 0 {}
C {lab_pin.sym} 2150 0 3 0 {name=l117 lab=vss}
N 2060 30 2060 60 {}
N 2060 60 2100 60 {}
N 2100 60 2150 60 {}
N 2150 60 2260 60 {}
N 2260 60 2260 30 {}
C {lab_wire.sym} 2100 60 0 0 {name=l118 lab=c3}
N 2150 60 2150 90 {}
N 2150 120 2200 120 {}
C {lab_pin.sym} 2110 120 0 0 {name=l119 lab=vcasn}
C {lab_pin.sym} 2200 120 0 1 {name=l120 lab=vss}
N 2150 150 2150 300 {}
N 2020 0 1980 0 {}
C {lab_pin.sym} 1980 0 0 0 {name=l121 lab=gs3}
N 2300 0 2340 0 {}
C {lab_pin.sym} 2340 0 0 1 {name=l122 lab=gd3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -600 0 0 {name=MPSA3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -600 0 1 {name=MPSB3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -500 0 0 {name=MNSA3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -400 0 1 {name=MNSB3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2040 -630 2040 -650 {}
N 2040 -650 2070 -650 {}
N 2070 -650 2100 -650 {}
N 2100 -650 2100 -630 {}
C {lab_pin.sym} 2070 -650 0 1 {name=l123 lab=vhi}
N 2040 -600 2070 -600 {}
N 2070 -600 2100 -600 {}
C {lab_pin.sym} 2070 -600 0 1 {name=l124 lab=vhi}
N 2040 -570 2040 -550 {}
N 2040 -550 2040 -530 {}
N 2100 -570 2100 -550 {}
N 2040 -550 2100 -550 {}
N 2100 -550 2120 -550 {}
C {lab_wire.sym} 2120 -550 0 1 {name=l125 lab=gs3}
N 2040 -470 2040 -450 {}
N 2040 -450 2100 -450 {}
N 2100 -450 2100 -430 {}
N 2040 -500 2070 -500 {}
C {lab_pin.sym} 2070 -500 0 1 {name=l126 lab=vss}
N 2100 -400 2070 -400 {}
C {lab_pin.sym} 2070 -400 0 0 {name=l127 lab=vss}
N 2100 -370 2100 -350 {}
C {lab_pin.sym} 2100 -350 0 1 {name=l128 lab=vss}
N 2000 -600 1980 -600 {}
N 1980 -600 1980 -550 {}
N 1980 -550 1980 -500 {}
N 1980 -500 2000 -500 {}
N 1980 -550 1960 -550 {}
N 2140 -600 2160 -600 {}
N 2160 -600 2160 -500 {}
N 2160 -500 2160 -400 {}
N 2160 -400 2140 -400 {}
C {lab_pin.sym} 2160 -500 0 1 {name=l129 lab=gd3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -600 0 0 {name=MPDA3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -600 0 1 {name=MPDB3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -500 0 0 {name=MNDA3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -400 0 1 {name=MNDB3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 -630 2260 -650 {}
N 2260 -650 2290 -650 {}
N 2290 -650 2320 -650 {}
N 2320 -650 2320 -630 {}
C {lab_pin.sym} 2290 -650 0 1 {name=l130 lab=vhi}
N 2260 -600 2290 -600 {}
N 2290 -600 2320 -600 {}
C {lab_pin.sym} 2290 -600 0 1 {name=l131 lab=vhi}
N 2260 -570 2260 -550 {}
N 2260 -550 2260 -530 {}
N 2320 -570 2320 -550 {}
N 2260 -550 2320 -550 {}
N 2320 -550 2340 -550 {}
C {lab_wire.sym} 2340 -550 0 1 {name=l132 lab=gd3}
N 2260 -470 2260 -450 {}
N 2260 -450 2320 -450 {}
N 2320 -450 2320 -430 {}
N 2260 -500 2290 -500 {}
C {lab_pin.sym} 2290 -500 0 1 {name=l133 lab=vss}
N 2320 -400 2290 -400 {}
C {lab_pin.sym} 2290 -400 0 0 {name=l134 lab=vss}
N 2320 -370 2320 -350 {}
C {lab_pin.sym} 2320 -350 0 1 {name=l135 lab=vss}
N 2220 -600 2200 -600 {}
N 2200 -600 2200 -550 {}
N 2200 -550 2200 -500 {}
N 2200 -500 2220 -500 {}
N 2200 -550 2180 -550 {}
N 2360 -600 2380 -600 {}
N 2380 -600 2380 -500 {}
N 2380 -500 2380 -400 {}
N 2380 -400 2360 -400 {}
C {lab_pin.sym} 2380 -500 0 1 {name=l136 lab=gs3}
T {BIT 3} 2040 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MS4 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 0 0 1 {name=MD4 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2610 120 0 0 {name=MC4 w=16u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2540 -30 2540 -140 {}
N 2740 -30 2740 -60 {}
C {lab_pin.sym} 2740 -60 0 1 {name=l137 lab=avdd}
N 2540 0 2630 0 {}
N 2630 0 2740 0 {}
C {lab_pin.sym} 2630 0 3 0 {name=l138 lab=vss}
N 2540 30 2540 60 {}
N 2540 60 2580 60 {}
N 2580 60 2630 60 {}
N 2630 60 2740 60 {}
N 2740 60 2740 30 {}
C {lab_wire.sym} 2580 60 0 0 {name=l139 lab=c4}
N 2630 60 2630 90 {}
N 2630 120 2680 120 {}
C {lab_pin.sym} 2590 120 0 0 {name=l140 lab=vcasn}
C {lab_pin.sym} 2680 120 0 1 {name=l141 lab=vss}
N 2630 150 2630 300 {}
N 2500 0 2460 0 {}
C {lab_pin.sym} 2460 0 0 0 {name=l142 lab=gs4}
N 2780 0 2820 0 {}
C {lab_pin.sym} 2820 0 0 1 {name=l143 lab=gd4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -600 0 0 {name=MPSA4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 1 {name=MPSB4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -500 0 0 {name=MNSA4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -400 0 1 {name=MNSB4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2520 -630 2520 -650 {}
N 2520 -650 2550 -650 {}
N 2550 -650 2580 -650 {}
N 2580 -650 2580 -630 {}
C {lab_pin.sym} 2550 -650 0 1 {name=l144 lab=vhi}
N 2520 -600 2550 -600 {}
N 2550 -600 2580 -600 {}
C {lab_pin.sym} 2550 -600 0 1 {name=l145 lab=vhi}
N 2520 -570 2520 -550 {}
N 2520 -550 2520 -530 {}
N 2580 -570 2580 -550 {}
N 2520 -550 2580 -550 {}
N 2580 -550 2600 -550 {}
C {lab_wire.sym} 2600 -550 0 1 {name=l146 lab=gs4}
N 2520 -470 2520 -450 {}
N 2520 -450 2580 -450 {}
N 2580 -450 2580 -430 {}
N 2520 -500 2550 -500 {}
C {lab_pin.sym} 2550 -500 0 1 {name=l147 lab=vss}
N 2580 -400 2550 -400 {}
C {lab_pin.sym} 2550 -400 0 0 {name=l148 lab=vss}
N 2580 -370 2580 -350 {}
C {lab_pin.sym} 2580 -350 0 1 {name=l149 lab=vss}
N 2480 -600 2460 -600 {}
N 2460 -600 2460 -550 {}
N 2460 -550 2460 -500 {}
N 2460 -500 2480 -500 {}
N 2460 -550 2440 -550 {}
N 2620 -600 2640 -600 {}
N 2640 -600 2640 -500 {}
N 2640 -500 2640 -400 {}
N 2640 -400 2620 -400 {}
C {lab_pin.sym} 2640 -500 0 1 {name=l150 lab=gd4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -600 0 0 {name=MPDA4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -600 0 1 {name=MPDB4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -500 0 0 {name=MNDA4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 -400 0 1 {name=MNDB4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2740 -630 2740 -650 {}
N 2740 -650 2770 -650 {}
N 2770 -650 2800 -650 {}
N 2800 -650 2800 -630 {}
C {lab_pin.sym} 2770 -650 0 1 {name=l151 lab=vhi}
N 2740 -600 2770 -600 {}
N 2770 -600 2800 -600 {}
C {lab_pin.sym} 2770 -600 0 1 {name=l152 lab=vhi}
N 2740 -570 2740 -550 {}
N 2740 -550 2740 -530 {}
N 2800 -570 2800 -550 {}
N 2740 -550 2800 -550 {}
N 2800 -550 2820 -550 {}
C {lab_wire.sym} 2820 -550 0 1 {name=l153 lab=gd4}
N 2740 -470 2740 -450 {}
N 2740 -450 2800 -450 {}
N 2800 -450 2800 -430 {}
N 2740 -500 2770 -500 {}
C {lab_pin.sym} 2770 -500 0 1 {name=l154 lab=vss}
N 2800 -400 2770 -400 {}
C {lab_pin.sym} 2770 -400 0 0 {name=l155 lab=vss}
N 2800 -370 2800 -350 {}
C {lab_pin.sym} 2800 -350 0 1 {name=l156 lab=vss}
N 2700 -600 2680 -600 {}
N 2680 -600 2680 -550 {}
N 2680 -550 2680 -500 {}
N 2680 -500 2700 -500 {}
N 2680 -550 2660 -550 {}
N 2840 -600 2860 -600 {}
N 2860 -600 2860 -500 {}
N 2860 -500 2860 -400 {}
N 2860 -400 2840 -400 {}
C {lab_pin.sym} 2860 -500 0 1 {name=l157 lab=gs4}
T {BIT 4} 2520 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MS5 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 0 0 1 {name=MD5 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3090 120 0 0 {name=MC5 w=32u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3020 -30 3020 -140 {}
N 3220 -30 3220 -60 {}
C {lab_pin.sym} 3220 -60 0 1 {name=l158 lab=avdd}
N 3020 0 3110 0 {}
N 3110 0 3220 0 {}
C {lab_pin.sym} 3110 0 3 0 {name=l159 lab=vss}
N 3020 30 3020 60 {}
N 3020 60 3060 60 {}
N 3060 60 3110 60 {}
N 3110 60 3220 60 {}
N 3220 60 3220 30 {}
C {lab_wire.sym} 3060 60 0 0 {name=l160 lab=c5}
N 3110 60 3110 90 {}
N 3110 120 3160 120 {}
C {lab_pin.sym} 3070 120 0 0 {name=l161 lab=vcasn}
C {lab_pin.sym} 3160 120 0 1 {name=l162 lab=vss}
N 3110 150 3110 300 {}
N 2980 0 2940 0 {}
C {lab_pin.sym} 2940 0 0 0 {name=l163 lab=gs5}
N 3260 0 3300 0 {}
C {lab_pin.sym} 3300 0 0 1 {name=l164 lab=gd5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -600 0 0 {name=MPSA5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -600 0 1 {name=MPSB5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -500 0 0 {name=MNSA5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -400 0 1 {name=MNSB5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3000 -630 3000 -650 {}
N 3000 -650 3030 -650 {}
N 3030 -650 3060 -650 {}
N 3060 -650 3060 -630 {}
C {lab_pin.sym} 3030 -650 0 1 {name=l165 lab=vhi}
N 3000 -600 3030 -600 {}
N 3030 -600 3060 -600 {}
C {lab_pin.sym} 3030 -600 0 1 {name=l166 lab=vhi}
N 3000 -570 3000 -550 {}
N 3000 -550 3000 -530 {}
N 3060 -570 3060 -550 {}
N 3000 -550 3060 -550 {}
N 3060 -550 3080 -550 {}
C {lab_wire.sym} 3080 -550 0 1 {name=l167 lab=gs5}
N 3000 -470 3000 -450 {}
N 3000 -450 3060 -450 {}
N 3060 -450 3060 -430 {}
N 3000 -500 3030 -500 {}
C {lab_pin.sym} 3030 -500 0 1 {name=l168 lab=vss}
N 3060 -400 3030 -400 {}
C {lab_pin.sym} 3030 -400 0 0 {name=l169 lab=vss}
N 3060 -370 3060 -350 {}
C {lab_pin.sym} 3060 -350 0 1 {name=l170 lab=vss}
N 2960 -600 2940 -600 {}
N 2940 -600 2940 -550 {}
N 2940 -550 2940 -500 {}
N 2940 -500 2960 -500 {}
N 2940 -550 2920 -550 {}
N 3100 -600 3120 -600 {}
N 3120 -600 3120 -500 {}
N 3120 -500 3120 -400 {}
N 3120 -400 3100 -400 {}
C {lab_pin.sym} 3120 -500 0 1 {name=l171 lab=gd5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -600 0 0 {name=MPDA5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -600 0 1 {name=MPDB5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -500 0 0 {name=MNDA5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -400 0 1 {name=MNDB5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3220 -630 3220 -650 {}
N 3220 -650 3250 -650 {}
N 3250 -650 3280 -650 {}
N 3280 -650 3280 -630 {}
C {lab_pin.sym} 3250 -650 0 1 {name=l172 lab=vhi}
N 3220 -600 3250 -600 {}
N 3250 -600 3280 -600 {}
C {lab_pin.sym} 3250 -600 0 1 {name=l173 lab=vhi}
N 3220 -570 3220 -550 {}
N 3220 -550 3220 -530 {}
N 3280 -570 3280 -550 {}
N 3220 -550 3280 -550 {}
N 3280 -550 3300 -550 {}
C {lab_wire.sym} 3300 -550 0 1 {name=l174 lab=gd5}
N 3220 -470 3220 -450 {}
N 3220 -450 3280 -450 {}
N 3280 -450 3280 -430 {}
N 3220 -500 3250 -500 {}
C {lab_pin.sym} 3250 -500 0 1 {name=l175 lab=vss}
N 3280 -400 3250 -400 {}
C {lab_pin.sym} 3250 -400 0 0 {name=l176 lab=vss}
N 3280 -370 3280 -350 {}
C {lab_pin.sym} 3280 -350 0 1 {name=l177 lab=vss}
N 3180 -600 3160 -600 {}
N 3160 -600 3160 -550 {}
N 3160 -550 3160 -500 {}
N 3160 -500 3180 -500 {}
N 3160 -550 3140 -550 {}
N 3320 -600 3340 -600 {}
N 3340 -600 3340 -500 {}
N 3340 -500 3340 -400 {}
N 3340 -400 3320 -400 {}
C {lab_pin.sym} 3340 -500 0 1 {name=l178 lab=gs5}
T {BIT 5} 3000 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 0 0 0 {name=MS6 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 0 0 1 {name=MD6 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3570 120 0 0 {name=MC6 w=64u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 -30 3500 -140 {}
N 3700 -30 3700 -60 {}
C {lab_pin.sym} 3700 -60 0 1 {name=l179 lab=avdd}
N 3500 0 3590 0 {}
N 3590 0 3700 0 {}
C {lab_pin.sym} 3590 0 3 0 {name=l180 lab=vss}
N 3500 30 3500 60 {}
N 3500 60 3540 60 {}
N 3540 60 3590 60 {}
N 3590 60 3700 60 {}
N 3700 60 3700 30 {}
C {lab_wire.sym} 3540 60 0 0 {name=l181 lab=c6}
N 3590 60 3590 90 {}
N 3590 120 3640 120 {}
C {lab_pin.sym} 3550 120 0 0 {name=l182 lab=vcasn}
C {lab_pin.sym} 3640 120 0 1 {name=l183 lab=vss}
N 3590 150 3590 300 {}
N 3460 0 3420 0 {}
C {lab_pin.sym} 3420 0 0 0 {name=l184 lab=gs6}
N 3740 0 3780 0 {}
C {lab_pin.sym} 3780 0 0 1 {name=l185 lab=gd6}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -600 0 0 {name=MPSA6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -600 0 1 {name=MPSB6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 -500 0 0 {name=MNSA6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 -400 0 1 {name=MNSB6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3480 -630 3480 -650 {}
N 3480 -650 3510 -650 {}
N 3510 -650 3540 -650 {}
N 3540 -650 3540 -630 {}
C {lab_pin.sym} 3510 -650 0 1 {name=l186 lab=vhi}
N 3480 -600 3510 -600 {}
N 3510 -600 3540 -600 {}
C {lab_pin.sym} 3510 -600 0 1 {name=l187 lab=vhi}
N 3480 -570 3480 -550 {}
N 3480 -550 3480 -530 {}
N 3540 -570 3540 -550 {}
N 3480 -550 3540 -550 {}
N 3540 -550 3560 -550 {}
C {lab_wire.sym} 3560 -550 0 1 {name=l188 lab=gs6}
N 3480 -470 3480 -450 {}
N 3480 -450 3540 -450 {}
N 3540 -450 3540 -430 {}
N 3480 -500 3510 -500 {}
C {lab_pin.sym} 3510 -500 0 1 {name=l189 lab=vss}
N 3540 -400 3510 -400 {}
C {lab_pin.sym} 3510 -400 0 0 {name=l190 lab=vss}
N 3540 -370 3540 -350 {}
C {lab_pin.sym} 3540 -350 0 1 {name=l191 lab=vss}
N 3440 -600 3420 -600 {}
N 3420 -600 3420 -550 {}
N 3420 -550 3420 -500 {}
N 3420 -500 3440 -500 {}
N 3420 -550 3400 -550 {}
N 3580 -600 3600 -600 {}
N 3600 -600 3600 -500 {}
N 3600 -500 3600 -400 {}
N 3600 -400 3580 -400 {}
C {lab_pin.sym} 3600 -500 0 1 {name=l192 lab=gd6}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -600 0 0 {name=MPDA6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -600 0 1 {name=MPDB6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 -500 0 0 {name=MNDA6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -400 0 1 {name=MNDB6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3700 -630 3700 -650 {}
N 3700 -650 3730 -650 {}
N 3730 -650 3760 -650 {}
N 3760 -650 3760 -630 {}
C {lab_pin.sym} 3730 -650 0 1 {name=l193 lab=vhi}
N 3700 -600 3730 -600 {}
N 3730 -600 3760 -600 {}
C {lab_pin.sym} 3730 -600 0 1 {name=l194 lab=vhi}
N 3700 -570 3700 -550 {}
N 3700 -550 3700 -530 {}
N 3760 -570 3760 -550 {}
N 3700 -550 3760 -550 {}
N 3760 -550 3780 -550 {}
C {lab_wire.sym} 3780 -550 0 1 {name=l195 lab=gd6}
N 3700 -470 3700 -450 {}
N 3700 -450 3760 -450 {}
N 3760 -450 3760 -430 {}
N 3700 -500 3730 -500 {}
C {lab_pin.sym} 3730 -500 0 1 {name=l196 lab=vss}
N 3760 -400 3730 -400 {}
C {lab_pin.sym} 3730 -400 0 0 {name=l197 lab=vss}
N 3760 -370 3760 -350 {}
C {lab_pin.sym} 3760 -350 0 1 {name=l198 lab=vss}
N 3660 -600 3640 -600 {}
N 3640 -600 3640 -550 {}
N 3640 -550 3640 -500 {}
N 3640 -500 3660 -500 {}
N 3640 -550 3620 -550 {}
N 3800 -600 3820 -600 {}
N 3820 -600 3820 -500 {}
N 3820 -500 3820 -400 {}
N 3820 -400 3800 -400 {}
C {lab_pin.sym} 3820 -500 0 1 {name=l199 lab=gs6}
T {BIT 6} 3480 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 0 0 0 {name=MS7 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 1 {name=MD7 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4050 120 0 0 {name=MC7 w=128u l=1u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3980 -30 3980 -140 {}
N 4180 -30 4180 -60 {}
C {lab_pin.sym} 4180 -60 0 1 {name=l200 lab=avdd}
N 3980 0 4070 0 {}
N 4070 0 4180 0 {}
C {lab_pin.sym} 4070 0 3 0 {name=l201 lab=vss}
N 3980 30 3980 60 {}
N 3980 60 4020 60 {}
N 4020 60 4070 60 {}
N 4070 60 4180 60 {}
N 4180 60 4180 30 {}
C {lab_wire.sym} 4020 60 0 0 {name=l202 lab=c7}
N 4070 60 4070 90 {}
N 4070 120 4120 120 {}
C {lab_pin.sym} 4030 120 0 0 {name=l203 lab=vcasn}
C {lab_pin.sym} 4120 120 0 1 {name=l204 lab=vss}
N 4070 150 4070 300 {}
N 3940 0 3900 0 {}
C {lab_pin.sym} 3900 0 0 0 {name=l205 lab=gs7}
N 4220 0 4260 0 {}
C {lab_pin.sym} 4260 0 0 1 {name=l206 lab=gd7}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -600 0 0 {name=MPSA7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -600 0 1 {name=MPSB7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -500 0 0 {name=MNSA7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 -400 0 1 {name=MNSB7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3960 -630 3960 -650 {}
N 3960 -650 3990 -650 {}
N 3990 -650 4020 -650 {}
N 4020 -650 4020 -630 {}
C {lab_pin.sym} 3990 -650 0 1 {name=l207 lab=vhi}
N 3960 -600 3990 -600 {}
N 3990 -600 4020 -600 {}
C {lab_pin.sym} 3990 -600 0 1 {name=l208 lab=vhi}
N 3960 -570 3960 -550 {}
N 3960 -550 3960 -530 {}
N 4020 -570 4020 -550 {}
N 3960 -550 4020 -550 {}
N 4020 -550 4040 -550 {}
C {lab_wire.sym} 4040 -550 0 1 {name=l209 lab=gs7}
N 3960 -470 3960 -450 {}
N 3960 -450 4020 -450 {}
N 4020 -450 4020 -430 {}
N 3960 -500 3990 -500 {}
C {lab_pin.sym} 3990 -500 0 1 {name=l210 lab=vss}
N 4020 -400 3990 -400 {}
C {lab_pin.sym} 3990 -400 0 0 {name=l211 lab=vss}
N 4020 -370 4020 -350 {}
C {lab_pin.sym} 4020 -350 0 1 {name=l212 lab=vss}
N 3920 -600 3900 -600 {}
N 3900 -600 3900 -550 {}
N 3900 -550 3900 -500 {}
N 3900 -500 3920 -500 {}
N 3900 -550 3880 -550 {}
N 4060 -600 4080 -600 {}
N 4080 -600 4080 -500 {}
N 4080 -500 4080 -400 {}
N 4080 -400 4060 -400 {}
C {lab_pin.sym} 4080 -500 0 1 {name=l213 lab=gd7}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 -600 0 0 {name=MPDA7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 -600 0 1 {name=MPDB7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 -500 0 0 {name=MNDA7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 -400 0 1 {name=MNDB7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4180 -630 4180 -650 {}
N 4180 -650 4210 -650 {}
N 4210 -650 4240 -650 {}
N 4240 -650 4240 -630 {}
C {lab_pin.sym} 4210 -650 0 1 {name=l214 lab=vhi}
N 4180 -600 4210 -600 {}
N 4210 -600 4240 -600 {}
C {lab_pin.sym} 4210 -600 0 1 {name=l215 lab=vhi}
N 4180 -570 4180 -550 {}
N 4180 -550 4180 -530 {}
N 4240 -570 4240 -550 {}
N 4180 -550 4240 -550 {}
N 4240 -550 4260 -550 {}
C {lab_wire.sym} 4260 -550 0 1 {name=l216 lab=gd7}
N 4180 -470 4180 -450 {}
N 4180 -450 4240 -450 {}
N 4240 -450 4240 -430 {}
N 4180 -500 4210 -500 {}
C {lab_pin.sym} 4210 -500 0 1 {name=l217 lab=vss}
N 4240 -400 4210 -400 {}
C {lab_pin.sym} 4210 -400 0 0 {name=l218 lab=vss}
N 4240 -370 4240 -350 {}
C {lab_pin.sym} 4240 -350 0 1 {name=l219 lab=vss}
N 4140 -600 4120 -600 {}
N 4120 -600 4120 -550 {}
N 4120 -550 4120 -500 {}
N 4120 -500 4140 -500 {}
N 4120 -550 4100 -550 {}
N 4280 -600 4300 -600 {}
N 4300 -600 4300 -500 {}
N 4300 -500 4300 -400 {}
N 4300 -400 4280 -400 {}
C {lab_pin.sym} 4300 -500 0 1 {name=l220 lab=gs7}
T {BIT 7} 3960 -780 0 0 0.3 0.3 {}
C {ipin.sym} 400 300 3 0 {name=p1 lab=ped}
C {ipin.sym} 710 300 3 0 {name=p2 lab=b0}
C {ipin.sym} 1190 300 3 0 {name=p3 lab=b1}
C {ipin.sym} 1670 300 3 0 {name=p4 lab=b2}
C {ipin.sym} 2150 300 3 0 {name=p5 lab=b3}
C {ipin.sym} 2630 300 3 0 {name=p6 lab=b4}
C {ipin.sym} 3110 300 3 0 {name=p7 lab=b5}
C {ipin.sym} 3590 300 3 0 {name=p8 lab=b6}
C {ipin.sym} 4070 300 3 0 {name=p9 lab=b7}
C {ipin.sym} 740 -550 0 0 {name=p10 lab=d0}
C {ipin.sym} 1220 -550 0 0 {name=p11 lab=d1}
C {ipin.sym} 1700 -550 0 0 {name=p12 lab=d2}
C {ipin.sym} 2180 -550 0 0 {name=p13 lab=d3}
C {ipin.sym} 2660 -550 0 0 {name=p14 lab=d4}
C {ipin.sym} 3140 -550 0 0 {name=p15 lab=d5}
C {ipin.sym} 3620 -550 0 0 {name=p16 lab=d6}
C {ipin.sym} 4100 -550 0 0 {name=p17 lab=d7}
C {ipin.sym} 520 -550 0 0 {name=p18 lab=db0}
C {ipin.sym} 1000 -550 0 0 {name=p19 lab=db1}
C {ipin.sym} 1480 -550 0 0 {name=p20 lab=db2}
C {ipin.sym} 1960 -550 0 0 {name=p21 lab=db3}
C {ipin.sym} 2440 -550 0 0 {name=p22 lab=db4}
C {ipin.sym} 2920 -550 0 0 {name=p23 lab=db5}
C {ipin.sym} 3400 -550 0 0 {name=p24 lab=db6}
C {ipin.sym} 3880 -550 0 0 {name=p25 lab=db7}
C {iopin.sym} 4040 -140 0 0 {name=p26 lab=sum}
C {iopin.sym} 0 -300 0 1 {name=p28 lab=avdd}
C {iopin.sym} 0 400 0 1 {name=p29 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p30 lab=vbp}
