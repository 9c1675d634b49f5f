v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6-bit trim DAC, binary steering between the folding nodes} -440 -760 0 0 0.4 0.4 {}
C {iopin.sym} -440 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -640 0 0 {name=p2 lab=vss}
C {iopin.sym} -440 -600 0 0 {name=p3 lab=iref}
C {iopin.sym} -440 -560 0 0 {name=p4 lab=fn}
C {iopin.sym} -440 -520 0 0 {name=p5 lab=fp}
C {ipin.sym} -440 -480 0 0 {name=p6 lab=d0}
C {ipin.sym} -440 -440 0 0 {name=p7 lab=d0b}
C {ipin.sym} -440 -400 0 0 {name=p8 lab=d1}
C {ipin.sym} -440 -360 0 0 {name=p9 lab=d1b}
C {ipin.sym} -440 -320 0 0 {name=p10 lab=d2}
C {ipin.sym} -440 -280 0 0 {name=p11 lab=d2b}
C {ipin.sym} -440 -240 0 0 {name=p12 lab=d3}
C {ipin.sym} -440 -200 0 0 {name=p13 lab=d3b}
C {ipin.sym} -440 -160 0 0 {name=p14 lab=d4}
C {ipin.sym} -440 -120 0 0 {name=p15 lab=d4b}
C {ipin.sym} -440 -80 0 0 {name=p16 lab=d5}
C {ipin.sym} -440 -40 0 0 {name=p17 lab=d5b}
C {ipin.sym} -440 0 0 0 {name=p18 lab=half}
C {ipin.sym} -440 40 0 0 {name=p19 lab=half_b}
T {reference diodes} -40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MR0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
T {L 10u: 1% match, quick start} -40 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -460 0 0 {name=MR1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -490 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -460 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=iref}
C {lab_pin.sym} 220 -460 0 1 {name=l8 lab=vdd}
T {L 10u: 1% match, quick start} 160 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -460 0 0 {name=MR2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -460 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=iref}
C {lab_pin.sym} 420 -460 0 1 {name=l12 lab=vdd}
T {L 10u: 1% match, quick start} 360 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -460 0 0 {name=MR3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -490 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -460 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=iref}
C {lab_pin.sym} 620 -460 0 1 {name=l16 lab=vdd}
T {L 10u: 1% match, quick start} 560 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=MR4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -490 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -460 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 820 -430 0 1 {name=l19 lab=iref}
C {lab_pin.sym} 820 -460 0 1 {name=l20 lab=vdd}
T {L 10u: 1% match, quick start} 760 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -460 0 0 {name=MR5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -490 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -460 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1020 -430 0 1 {name=l23 lab=iref}
C {lab_pin.sym} 1020 -460 0 1 {name=l24 lab=vdd}
T {L 10u: 1% match, quick start} 960 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -460 0 0 {name=MR6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -460 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1220 -430 0 1 {name=l27 lab=iref}
C {lab_pin.sym} 1220 -460 0 1 {name=l28 lab=vdd}
T {L 10u: 1% match, quick start} 1160 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -460 0 0 {name=MR7 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -490 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 -460 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1420 -430 0 1 {name=l31 lab=iref}
C {lab_pin.sym} 1420 -460 0 1 {name=l32 lab=vdd}
T {L 10u: 1% match, quick start} 1360 -415 0 0 0.2 0.2 {}
T {half step} 1760 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -460 0 0 {name=MH0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 -460 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 1820 -430 0 1 {name=l35 lab=half_tail}
C {lab_pin.sym} 1820 -460 0 1 {name=l36 lab=vdd}
T {one unit into fn: half a code step, which moves one unit from fn to fp} 1760 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -120 0 0 {name=MHN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -150 0 1 {name=l41 lab=half_tail}
C {lab_pin.sym} 1700 -120 0 0 {name=l42 lab=half_b}
C {lab_pin.sym} 1740 -90 0 1 {name=l43 lab=fn}
C {lab_pin.sym} 1740 -120 0 1 {name=l44 lab=vdd}
T {steering, as bit 0} 1680 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -120 0 0 {name=MHV l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -150 0 1 {name=l45 lab=half_tail}
C {lab_pin.sym} 1900 -120 0 0 {name=l46 lab=half}
C {lab_pin.sym} 1940 -90 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1940 -120 0 1 {name=l48 lab=vdd}
T {steering, as bit 0} 1880 -75 0 0 0.2 0.2 {}
T {bit 0} -40 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MU0_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 20 110 0 1 {name=l51 lab=tail0}
C {lab_pin.sym} 20 80 0 1 {name=l52 lab=vdd}
T {L 10u: 1% match, quick start} -40 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 260 0 0 {name=MSN0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l53 lab=tail0}
C {lab_pin.sym} -40 260 0 0 {name=l54 lab=d0}
C {lab_pin.sym} 0 290 0 1 {name=l55 lab=fn}
C {lab_pin.sym} 0 260 0 1 {name=l56 lab=vdd}
T {steering: scaled with the bit} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 260 0 0 {name=MSP0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l57 lab=tail0}
C {lab_pin.sym} 200 260 0 0 {name=l58 lab=d0b}
C {lab_pin.sym} 240 290 0 1 {name=l59 lab=fp}
C {lab_pin.sym} 240 260 0 1 {name=l60 lab=vdd}
T {steering: scaled with the bit} 180 305 0 0 0.2 0.2 {}
T {bit 1} -40 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MU1_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 20 530 0 1 {name=l63 lab=tail1}
C {lab_pin.sym} 20 500 0 1 {name=l64 lab=vdd}
T {L 10u: 1% match, quick start} -40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MU1_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 220 530 0 1 {name=l67 lab=tail1}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=vdd}
T {L 10u: 1% match, quick start} 160 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 680 0 0 {name=MSN1 l=1u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 650 0 1 {name=l69 lab=tail1}
C {lab_pin.sym} 60 680 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 100 710 0 1 {name=l71 lab=fn}
C {lab_pin.sym} 100 680 0 1 {name=l72 lab=vdd}
T {steering: scaled with the bit} 40 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 680 0 0 {name=MSP1 l=1u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 650 0 1 {name=l73 lab=tail1}
C {lab_pin.sym} 300 680 0 0 {name=l74 lab=d1b}
C {lab_pin.sym} 340 710 0 1 {name=l75 lab=fp}
C {lab_pin.sym} 340 680 0 1 {name=l76 lab=vdd}
T {steering: scaled with the bit} 280 725 0 0 0.2 0.2 {}
T {bit 2} -40 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 920 0 0 {name=MU2_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 920 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 20 950 0 1 {name=l79 lab=tail2}
C {lab_pin.sym} 20 920 0 1 {name=l80 lab=vdd}
T {L 10u: 1% match, quick start} -40 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 920 0 0 {name=MU2_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 180 920 0 0 {name=l82 lab=iref}
C {lab_pin.sym} 220 950 0 1 {name=l83 lab=tail2}
C {lab_pin.sym} 220 920 0 1 {name=l84 lab=vdd}
T {L 10u: 1% match, quick start} 160 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 920 0 0 {name=MU2_2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 380 920 0 0 {name=l86 lab=iref}
C {lab_pin.sym} 420 950 0 1 {name=l87 lab=tail2}
C {lab_pin.sym} 420 920 0 1 {name=l88 lab=vdd}
T {L 10u: 1% match, quick start} 360 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 920 0 0 {name=MU2_3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 920 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 620 950 0 1 {name=l91 lab=tail2}
C {lab_pin.sym} 620 920 0 1 {name=l92 lab=vdd}
T {L 10u: 1% match, quick start} 560 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1100 0 0 {name=MSN2 l=1u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1070 0 1 {name=l93 lab=tail2}
C {lab_pin.sym} 260 1100 0 0 {name=l94 lab=d2}
C {lab_pin.sym} 300 1130 0 1 {name=l95 lab=fn}
C {lab_pin.sym} 300 1100 0 1 {name=l96 lab=vdd}
T {steering: scaled with the bit} 240 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MSP2 l=1u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l97 lab=tail2}
C {lab_pin.sym} 500 1100 0 0 {name=l98 lab=d2b}
C {lab_pin.sym} 540 1130 0 1 {name=l99 lab=fp}
C {lab_pin.sym} 540 1100 0 1 {name=l100 lab=vdd}
T {steering: scaled with the bit} 480 1145 0 0 0.2 0.2 {}
T {bit 3} -40 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MU3_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1340 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 20 1370 0 1 {name=l103 lab=tail3}
C {lab_pin.sym} 20 1340 0 1 {name=l104 lab=vdd}
T {L 10u: 1% match, quick start} -40 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1340 0 0 {name=MU3_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1310 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 180 1340 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 220 1370 0 1 {name=l107 lab=tail3}
C {lab_pin.sym} 220 1340 0 1 {name=l108 lab=vdd}
T {L 10u: 1% match, quick start} 160 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1340 0 0 {name=MU3_2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1310 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 380 1340 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 420 1370 0 1 {name=l111 lab=tail3}
C {lab_pin.sym} 420 1340 0 1 {name=l112 lab=vdd}
T {L 10u: 1% match, quick start} 360 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1340 0 0 {name=MU3_3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1310 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 580 1340 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 620 1370 0 1 {name=l115 lab=tail3}
C {lab_pin.sym} 620 1340 0 1 {name=l116 lab=vdd}
T {L 10u: 1% match, quick start} 560 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1340 0 0 {name=MU3_4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1310 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 780 1340 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 820 1370 0 1 {name=l119 lab=tail3}
C {lab_pin.sym} 820 1340 0 1 {name=l120 lab=vdd}
T {L 10u: 1% match, quick start} 760 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1340 0 0 {name=MU3_5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1310 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 980 1340 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 1020 1370 0 1 {name=l123 lab=tail3}
C {lab_pin.sym} 1020 1340 0 1 {name=l124 lab=vdd}
T {L 10u: 1% match, quick start} 960 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1340 0 0 {name=MU3_6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1180 1340 0 0 {name=l126 lab=iref}
C {lab_pin.sym} 1220 1370 0 1 {name=l127 lab=tail3}
C {lab_pin.sym} 1220 1340 0 1 {name=l128 lab=vdd}
T {L 10u: 1% match, quick start} 1160 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1340 0 0 {name=MU3_7 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1380 1340 0 0 {name=l130 lab=iref}
C {lab_pin.sym} 1420 1370 0 1 {name=l131 lab=tail3}
C {lab_pin.sym} 1420 1340 0 1 {name=l132 lab=vdd}
T {L 10u: 1% match, quick start} 1360 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1520 0 0 {name=MSN3 l=1u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1490 0 1 {name=l133 lab=tail3}
C {lab_pin.sym} 660 1520 0 0 {name=l134 lab=d3}
C {lab_pin.sym} 700 1550 0 1 {name=l135 lab=fn}
C {lab_pin.sym} 700 1520 0 1 {name=l136 lab=vdd}
T {steering: scaled with the bit} 640 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1520 0 0 {name=MSP3 l=1u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1490 0 1 {name=l137 lab=tail3}
C {lab_pin.sym} 900 1520 0 0 {name=l138 lab=d3b}
C {lab_pin.sym} 940 1550 0 1 {name=l139 lab=fp}
C {lab_pin.sym} 940 1520 0 1 {name=l140 lab=vdd}
T {steering: scaled with the bit} 880 1565 0 0 0.2 0.2 {}
T {bit 4} -40 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MU4_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l142 lab=iref}
C {lab_pin.sym} 20 1790 0 1 {name=l143 lab=tail4}
C {lab_pin.sym} 20 1760 0 1 {name=l144 lab=vdd}
T {L 10u: 1% match, quick start} -40 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1760 0 0 {name=MU4_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 180 1760 0 0 {name=l146 lab=iref}
C {lab_pin.sym} 220 1790 0 1 {name=l147 lab=tail4}
C {lab_pin.sym} 220 1760 0 1 {name=l148 lab=vdd}
T {L 10u: 1% match, quick start} 160 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1760 0 0 {name=MU4_2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 380 1760 0 0 {name=l150 lab=iref}
C {lab_pin.sym} 420 1790 0 1 {name=l151 lab=tail4}
C {lab_pin.sym} 420 1760 0 1 {name=l152 lab=vdd}
T {L 10u: 1% match, quick start} 360 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1760 0 0 {name=MU4_3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 580 1760 0 0 {name=l154 lab=iref}
C {lab_pin.sym} 620 1790 0 1 {name=l155 lab=tail4}
C {lab_pin.sym} 620 1760 0 1 {name=l156 lab=vdd}
T {L 10u: 1% match, quick start} 560 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1760 0 0 {name=MU4_4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 780 1760 0 0 {name=l158 lab=iref}
C {lab_pin.sym} 820 1790 0 1 {name=l159 lab=tail4}
C {lab_pin.sym} 820 1760 0 1 {name=l160 lab=vdd}
T {L 10u: 1% match, quick start} 760 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1760 0 0 {name=MU4_5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 980 1760 0 0 {name=l162 lab=iref}
C {lab_pin.sym} 1020 1790 0 1 {name=l163 lab=tail4}
C {lab_pin.sym} 1020 1760 0 1 {name=l164 lab=vdd}
T {L 10u: 1% match, quick start} 960 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1760 0 0 {name=MU4_6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1180 1760 0 0 {name=l166 lab=iref}
C {lab_pin.sym} 1220 1790 0 1 {name=l167 lab=tail4}
C {lab_pin.sym} 1220 1760 0 1 {name=l168 lab=vdd}
T {L 10u: 1% match, quick start} 1160 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1760 0 0 {name=MU4_7 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1380 1760 0 0 {name=l170 lab=iref}
C {lab_pin.sym} 1420 1790 0 1 {name=l171 lab=tail4}
C {lab_pin.sym} 1420 1760 0 1 {name=l172 lab=vdd}
T {L 10u: 1% match, quick start} 1360 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1760 0 0 {name=MU4_8 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1730 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1580 1760 0 0 {name=l174 lab=iref}
C {lab_pin.sym} 1620 1790 0 1 {name=l175 lab=tail4}
C {lab_pin.sym} 1620 1760 0 1 {name=l176 lab=vdd}
T {L 10u: 1% match, quick start} 1560 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1760 0 0 {name=MU4_9 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1780 1760 0 0 {name=l178 lab=iref}
C {lab_pin.sym} 1820 1790 0 1 {name=l179 lab=tail4}
C {lab_pin.sym} 1820 1760 0 1 {name=l180 lab=vdd}
T {L 10u: 1% match, quick start} 1760 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1760 0 0 {name=MU4_10 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1980 1760 0 0 {name=l182 lab=iref}
C {lab_pin.sym} 2020 1790 0 1 {name=l183 lab=tail4}
C {lab_pin.sym} 2020 1760 0 1 {name=l184 lab=vdd}
T {L 10u: 1% match, quick start} 1960 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1760 0 0 {name=MU4_11 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1730 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2180 1760 0 0 {name=l186 lab=iref}
C {lab_pin.sym} 2220 1790 0 1 {name=l187 lab=tail4}
C {lab_pin.sym} 2220 1760 0 1 {name=l188 lab=vdd}
T {L 10u: 1% match, quick start} 2160 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1760 0 0 {name=MU4_12 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2380 1760 0 0 {name=l190 lab=iref}
C {lab_pin.sym} 2420 1790 0 1 {name=l191 lab=tail4}
C {lab_pin.sym} 2420 1760 0 1 {name=l192 lab=vdd}
T {L 10u: 1% match, quick start} 2360 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1760 0 0 {name=MU4_13 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1730 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2580 1760 0 0 {name=l194 lab=iref}
C {lab_pin.sym} 2620 1790 0 1 {name=l195 lab=tail4}
C {lab_pin.sym} 2620 1760 0 1 {name=l196 lab=vdd}
T {L 10u: 1% match, quick start} 2560 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1760 0 0 {name=MU4_14 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2780 1760 0 0 {name=l198 lab=iref}
C {lab_pin.sym} 2820 1790 0 1 {name=l199 lab=tail4}
C {lab_pin.sym} 2820 1760 0 1 {name=l200 lab=vdd}
T {L 10u: 1% match, quick start} 2760 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1760 0 0 {name=MU4_15 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1730 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2980 1760 0 0 {name=l202 lab=iref}
C {lab_pin.sym} 3020 1790 0 1 {name=l203 lab=tail4}
C {lab_pin.sym} 3020 1760 0 1 {name=l204 lab=vdd}
T {L 10u: 1% match, quick start} 2960 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1940 0 0 {name=MSN4 l=1u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1910 0 1 {name=l205 lab=tail4}
C {lab_pin.sym} 1460 1940 0 0 {name=l206 lab=d4}
C {lab_pin.sym} 1500 1970 0 1 {name=l207 lab=fn}
C {lab_pin.sym} 1500 1940 0 1 {name=l208 lab=vdd}
T {steering: scaled with the bit} 1440 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 1940 0 0 {name=MSP4 l=1u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 1910 0 1 {name=l209 lab=tail4}
C {lab_pin.sym} 1700 1940 0 0 {name=l210 lab=d4b}
C {lab_pin.sym} 1740 1970 0 1 {name=l211 lab=fp}
C {lab_pin.sym} 1740 1940 0 1 {name=l212 lab=vdd}
T {steering: scaled with the bit} 1680 1985 0 0 0.2 0.2 {}
T {bit 5} -40 2090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2180 0 0 {name=MU5_0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} -20 2180 0 0 {name=l214 lab=iref}
C {lab_pin.sym} 20 2210 0 1 {name=l215 lab=tail5}
C {lab_pin.sym} 20 2180 0 1 {name=l216 lab=vdd}
T {L 10u: 1% match, quick start} -40 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2180 0 0 {name=MU5_1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 180 2180 0 0 {name=l218 lab=iref}
C {lab_pin.sym} 220 2210 0 1 {name=l219 lab=tail5}
C {lab_pin.sym} 220 2180 0 1 {name=l220 lab=vdd}
T {L 10u: 1% match, quick start} 160 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2180 0 0 {name=MU5_2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2150 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 380 2180 0 0 {name=l222 lab=iref}
C {lab_pin.sym} 420 2210 0 1 {name=l223 lab=tail5}
C {lab_pin.sym} 420 2180 0 1 {name=l224 lab=vdd}
T {L 10u: 1% match, quick start} 360 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2180 0 0 {name=MU5_3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2150 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 580 2180 0 0 {name=l226 lab=iref}
C {lab_pin.sym} 620 2210 0 1 {name=l227 lab=tail5}
C {lab_pin.sym} 620 2180 0 1 {name=l228 lab=vdd}
T {L 10u: 1% match, quick start} 560 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2180 0 0 {name=MU5_4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2150 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 780 2180 0 0 {name=l230 lab=iref}
C {lab_pin.sym} 820 2210 0 1 {name=l231 lab=tail5}
C {lab_pin.sym} 820 2180 0 1 {name=l232 lab=vdd}
T {L 10u: 1% match, quick start} 760 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2180 0 0 {name=MU5_5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2150 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 980 2180 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 1020 2210 0 1 {name=l235 lab=tail5}
C {lab_pin.sym} 1020 2180 0 1 {name=l236 lab=vdd}
T {L 10u: 1% match, quick start} 960 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2180 0 0 {name=MU5_6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1180 2180 0 0 {name=l238 lab=iref}
C {lab_pin.sym} 1220 2210 0 1 {name=l239 lab=tail5}
C {lab_pin.sym} 1220 2180 0 1 {name=l240 lab=vdd}
T {L 10u: 1% match, quick start} 1160 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2180 0 0 {name=MU5_7 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2150 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1380 2180 0 0 {name=l242 lab=iref}
C {lab_pin.sym} 1420 2210 0 1 {name=l243 lab=tail5}
C {lab_pin.sym} 1420 2180 0 1 {name=l244 lab=vdd}
T {L 10u: 1% match, quick start} 1360 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2180 0 0 {name=MU5_8 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2150 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1580 2180 0 0 {name=l246 lab=iref}
C {lab_pin.sym} 1620 2210 0 1 {name=l247 lab=tail5}
C {lab_pin.sym} 1620 2180 0 1 {name=l248 lab=vdd}
T {L 10u: 1% match, quick start} 1560 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2180 0 0 {name=MU5_9 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2150 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1780 2180 0 0 {name=l250 lab=iref}
C {lab_pin.sym} 1820 2210 0 1 {name=l251 lab=tail5}
C {lab_pin.sym} 1820 2180 0 1 {name=l252 lab=vdd}
T {L 10u: 1% match, quick start} 1760 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2180 0 0 {name=MU5_10 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2150 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1980 2180 0 0 {name=l254 lab=iref}
C {lab_pin.sym} 2020 2210 0 1 {name=l255 lab=tail5}
C {lab_pin.sym} 2020 2180 0 1 {name=l256 lab=vdd}
T {L 10u: 1% match, quick start} 1960 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2180 0 0 {name=MU5_11 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2150 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2180 2180 0 0 {name=l258 lab=iref}
C {lab_pin.sym} 2220 2210 0 1 {name=l259 lab=tail5}
C {lab_pin.sym} 2220 2180 0 1 {name=l260 lab=vdd}
T {L 10u: 1% match, quick start} 2160 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2180 0 0 {name=MU5_12 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2150 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2380 2180 0 0 {name=l262 lab=iref}
C {lab_pin.sym} 2420 2210 0 1 {name=l263 lab=tail5}
C {lab_pin.sym} 2420 2180 0 1 {name=l264 lab=vdd}
T {L 10u: 1% match, quick start} 2360 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2180 0 0 {name=MU5_13 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2150 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2580 2180 0 0 {name=l266 lab=iref}
C {lab_pin.sym} 2620 2210 0 1 {name=l267 lab=tail5}
C {lab_pin.sym} 2620 2180 0 1 {name=l268 lab=vdd}
T {L 10u: 1% match, quick start} 2560 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2180 0 0 {name=MU5_14 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2150 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 2780 2180 0 0 {name=l270 lab=iref}
C {lab_pin.sym} 2820 2210 0 1 {name=l271 lab=tail5}
C {lab_pin.sym} 2820 2180 0 1 {name=l272 lab=vdd}
T {L 10u: 1% match, quick start} 2760 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2180 0 0 {name=MU5_15 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2150 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2980 2180 0 0 {name=l274 lab=iref}
C {lab_pin.sym} 3020 2210 0 1 {name=l275 lab=tail5}
C {lab_pin.sym} 3020 2180 0 1 {name=l276 lab=vdd}
T {L 10u: 1% match, quick start} 2960 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2380 0 0 {name=MU5_16 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} -20 2380 0 0 {name=l278 lab=iref}
C {lab_pin.sym} 20 2410 0 1 {name=l279 lab=tail5}
C {lab_pin.sym} 20 2380 0 1 {name=l280 lab=vdd}
T {L 10u: 1% match, quick start} -40 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2380 0 0 {name=MU5_17 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2350 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 180 2380 0 0 {name=l282 lab=iref}
C {lab_pin.sym} 220 2410 0 1 {name=l283 lab=tail5}
C {lab_pin.sym} 220 2380 0 1 {name=l284 lab=vdd}
T {L 10u: 1% match, quick start} 160 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2380 0 0 {name=MU5_18 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2350 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 380 2380 0 0 {name=l286 lab=iref}
C {lab_pin.sym} 420 2410 0 1 {name=l287 lab=tail5}
C {lab_pin.sym} 420 2380 0 1 {name=l288 lab=vdd}
T {L 10u: 1% match, quick start} 360 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2380 0 0 {name=MU5_19 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2350 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 580 2380 0 0 {name=l290 lab=iref}
C {lab_pin.sym} 620 2410 0 1 {name=l291 lab=tail5}
C {lab_pin.sym} 620 2380 0 1 {name=l292 lab=vdd}
T {L 10u: 1% match, quick start} 560 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2380 0 0 {name=MU5_20 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2350 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 780 2380 0 0 {name=l294 lab=iref}
C {lab_pin.sym} 820 2410 0 1 {name=l295 lab=tail5}
C {lab_pin.sym} 820 2380 0 1 {name=l296 lab=vdd}
T {L 10u: 1% match, quick start} 760 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2380 0 0 {name=MU5_21 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2350 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 980 2380 0 0 {name=l298 lab=iref}
C {lab_pin.sym} 1020 2410 0 1 {name=l299 lab=tail5}
C {lab_pin.sym} 1020 2380 0 1 {name=l300 lab=vdd}
T {L 10u: 1% match, quick start} 960 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2380 0 0 {name=MU5_22 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2350 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1180 2380 0 0 {name=l302 lab=iref}
C {lab_pin.sym} 1220 2410 0 1 {name=l303 lab=tail5}
C {lab_pin.sym} 1220 2380 0 1 {name=l304 lab=vdd}
T {L 10u: 1% match, quick start} 1160 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2380 0 0 {name=MU5_23 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2350 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1380 2380 0 0 {name=l306 lab=iref}
C {lab_pin.sym} 1420 2410 0 1 {name=l307 lab=tail5}
C {lab_pin.sym} 1420 2380 0 1 {name=l308 lab=vdd}
T {L 10u: 1% match, quick start} 1360 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2380 0 0 {name=MU5_24 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2350 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1580 2380 0 0 {name=l310 lab=iref}
C {lab_pin.sym} 1620 2410 0 1 {name=l311 lab=tail5}
C {lab_pin.sym} 1620 2380 0 1 {name=l312 lab=vdd}
T {L 10u: 1% match, quick start} 1560 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2380 0 0 {name=MU5_25 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2350 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1780 2380 0 0 {name=l314 lab=iref}
C {lab_pin.sym} 1820 2410 0 1 {name=l315 lab=tail5}
C {lab_pin.sym} 1820 2380 0 1 {name=l316 lab=vdd}
T {L 10u: 1% match, quick start} 1760 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2380 0 0 {name=MU5_26 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2350 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1980 2380 0 0 {name=l318 lab=iref}
C {lab_pin.sym} 2020 2410 0 1 {name=l319 lab=tail5}
C {lab_pin.sym} 2020 2380 0 1 {name=l320 lab=vdd}
T {L 10u: 1% match, quick start} 1960 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2380 0 0 {name=MU5_27 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2350 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 2180 2380 0 0 {name=l322 lab=iref}
C {lab_pin.sym} 2220 2410 0 1 {name=l323 lab=tail5}
C {lab_pin.sym} 2220 2380 0 1 {name=l324 lab=vdd}
T {L 10u: 1% match, quick start} 2160 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2380 0 0 {name=MU5_28 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2350 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 2380 2380 0 0 {name=l326 lab=iref}
C {lab_pin.sym} 2420 2410 0 1 {name=l327 lab=tail5}
C {lab_pin.sym} 2420 2380 0 1 {name=l328 lab=vdd}
T {L 10u: 1% match, quick start} 2360 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2380 0 0 {name=MU5_29 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2350 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 2580 2380 0 0 {name=l330 lab=iref}
C {lab_pin.sym} 2620 2410 0 1 {name=l331 lab=tail5}
C {lab_pin.sym} 2620 2380 0 1 {name=l332 lab=vdd}
T {L 10u: 1% match, quick start} 2560 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2380 0 0 {name=MU5_30 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2350 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2780 2380 0 0 {name=l334 lab=iref}
C {lab_pin.sym} 2820 2410 0 1 {name=l335 lab=tail5}
C {lab_pin.sym} 2820 2380 0 1 {name=l336 lab=vdd}
T {L 10u: 1% match, quick start} 2760 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2380 0 0 {name=MU5_31 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2350 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 2980 2380 0 0 {name=l338 lab=iref}
C {lab_pin.sym} 3020 2410 0 1 {name=l339 lab=tail5}
C {lab_pin.sym} 3020 2380 0 1 {name=l340 lab=vdd}
T {L 10u: 1% match, quick start} 2960 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2560 0 0 {name=MSN5 l=1u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2530 0 1 {name=l341 lab=tail5}
C {lab_pin.sym} 1460 2560 0 0 {name=l342 lab=d5}
C {lab_pin.sym} 1500 2590 0 1 {name=l343 lab=fn}
C {lab_pin.sym} 1500 2560 0 1 {name=l344 lab=vdd}
T {steering: scaled with the bit} 1440 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 2560 0 0 {name=MSP5 l=1u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 2530 0 1 {name=l345 lab=tail5}
C {lab_pin.sym} 1700 2560 0 0 {name=l346 lab=d5b}
C {lab_pin.sym} 1740 2590 0 1 {name=l347 lab=fp}
C {lab_pin.sym} 1740 2560 0 1 {name=l348 lab=vdd}
T {steering: scaled with the bit} 1680 2605 0 0 0.2 0.2 {}
