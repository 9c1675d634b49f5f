v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded mirrors from the 10 uA bench current} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ibias}
C {opin.sym} -300 60 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 80 0 0 {name=p4 lab=vcn}
C {opin.sym} -300 100 0 0 {name=p5 lab=vcnr}
C {opin.sym} -300 120 0 0 {name=p6 lab=vcpr}
C {iopin.sym} -300 140 0 0 {name=p7 lab=iref}
T {Input: 10 uA into a cascode diode over the mirror diode} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MINA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vb0}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=vb0}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {mirror unit, 2.5 uA} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MINB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l104 lab=vb0}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=vb0}
C {lab_pin.sym} 280 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l107 lab=vss}
T {mirror unit, 2.5 uA} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MINC l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l108 lab=vb0}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=vb0}
C {lab_pin.sym} 540 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l111 lab=vss}
T {mirror unit, 2.5 uA} 500 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MIND l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l112 lab=vb0}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=vb0}
C {lab_pin.sym} 800 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l115 lab=vss}
T {mirror unit, 2.5 uA} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MINCAS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l116 lab=ibias}
C {lab_pin.sym} 1020 0 0 0 {name=l117 lab=ibias}
C {lab_pin.sym} 1060 30 0 1 {name=l118 lab=vb0}
C {lab_pin.sym} 1060 0 0 1 {name=l119 lab=vss}
T {cascode diode, sets the cascode gates} 1020 45 0 0 0.15 0.15 {}
T {PMOS reference, 6 uA, 1.5 uA a unit} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MREFA l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l120 lab=n1}
C {lab_pin.sym} -20 220 0 0 {name=l121 lab=vb0}
C {lab_pin.sym} 20 250 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l123 lab=vss}
T {2 uA, by width} -20 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=MREFB l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l124 lab=n1}
C {lab_pin.sym} 240 220 0 0 {name=l125 lab=vb0}
C {lab_pin.sym} 280 250 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l127 lab=vss}
T {2 uA, by width} 240 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MREFC l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l128 lab=n1}
C {lab_pin.sym} 500 220 0 0 {name=l129 lab=vb0}
C {lab_pin.sym} 540 250 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l131 lab=vss}
T {2 uA, by width} 500 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MREFCAS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l132 lab=vbp}
C {lab_pin.sym} 760 220 0 0 {name=l133 lab=ibias}
C {lab_pin.sym} 800 250 0 1 {name=l134 lab=n1}
C {lab_pin.sym} 800 220 0 1 {name=l135 lab=vss}
T {cascode} 760 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MPREFA l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l136 lab=vbp}
C {lab_pin.sym} 1020 220 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 1060 190 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1060 220 0 1 {name=l139 lab=vdd}
T {PMOS unit, 1.5 uA} 1020 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MPREFB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l140 lab=vbp}
C {lab_pin.sym} 1280 220 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} 1320 190 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1320 220 0 1 {name=l143 lab=vdd}
T {PMOS unit, 1.5 uA} 1280 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MPREFC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l144 lab=vbp}
C {lab_pin.sym} 1540 220 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 1580 190 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1580 220 0 1 {name=l147 lab=vdd}
T {PMOS unit, 1.5 uA} 1540 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=MPREFD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 250 0 1 {name=l148 lab=vbp}
C {lab_pin.sym} 1800 220 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 1840 190 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1840 220 0 1 {name=l151 lab=vdd}
T {PMOS unit, 1.5 uA} 1800 265 0 0 0.15 0.15 {}
T {Fold cascode gate and output cascode references} 0 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MFOLD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l152 lab=vcn}
C {lab_pin.sym} -20 440 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 20 410 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l155 lab=vdd}
T {1.5 uA} -20 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=MFOLDREP l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l156 lab=vcn}
C {lab_pin.sym} 240 440 0 0 {name=l157 lab=vcn}
C {lab_pin.sym} 280 470 0 1 {name=l158 lab=c1}
C {lab_pin.sym} 280 440 0 1 {name=l159 lab=vss}
T {replica of the fold cascode} 240 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=MFOLDTRI l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l160 lab=c1}
C {lab_pin.sym} 500 440 0 0 {name=l161 lab=vcn}
C {lab_pin.sym} 540 470 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l163 lab=vss}
T {triode, sets the fold node near 0.4 V} 500 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MNCASA l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l164 lab=vcnr}
C {lab_pin.sym} 760 440 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 800 410 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 800 440 0 1 {name=l167 lab=vdd}
T {1.5 uA} 760 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MNCASB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l168 lab=vcnr}
C {lab_pin.sym} 1020 440 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 1060 410 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1060 440 0 1 {name=l171 lab=vdd}
T {1.5 uA} 1020 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=MNCASREP l=1.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l172 lab=vcnr}
C {lab_pin.sym} 1280 440 0 0 {name=l173 lab=vcnr}
C {lab_pin.sym} 1320 470 0 1 {name=l174 lab=r1}
C {lab_pin.sym} 1320 440 0 1 {name=l175 lab=vss}
T {replica of the output cascode} 1280 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=MNCASTRI l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l176 lab=r1}
C {lab_pin.sym} 1540 440 0 0 {name=l177 lab=vcnr}
C {lab_pin.sym} 1580 470 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l179 lab=vss}
T {triode, puts the output device 0.3 V above ground} 1540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 440 0 0 {name=MPCASSINK l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l180 lab=q1}
C {lab_pin.sym} 1800 440 0 0 {name=l181 lab=vb0}
C {lab_pin.sym} 1840 470 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1840 440 0 1 {name=l183 lab=vss}
T {5 uA, so that vcpr holds while
a refresh draws on it} 1800 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 440 0 0 {name=MPCASCAS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 410 0 1 {name=l184 lab=vcpr}
C {lab_pin.sym} 2060 440 0 0 {name=l185 lab=ibias}
C {lab_pin.sym} 2100 470 0 1 {name=l186 lab=q1}
C {lab_pin.sym} 2100 440 0 1 {name=l187 lab=vss}
T {cascode} 2060 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 440 0 0 {name=MPCASREP l=1.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 470 0 1 {name=l188 lab=vcpr}
C {lab_pin.sym} 2320 440 0 0 {name=l189 lab=vcpr}
C {lab_pin.sym} 2360 410 0 1 {name=l190 lab=q2}
C {lab_pin.sym} 2360 440 0 1 {name=l191 lab=vdd}
T {replica of the output cascode} 2320 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 440 0 0 {name=MPCASTRI l=4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l192 lab=q2}
C {lab_pin.sym} 2580 440 0 0 {name=l193 lab=vcpr}
C {lab_pin.sym} 2620 410 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 2620 440 0 1 {name=l195 lab=vdd}
T {triode, about 0.4 V below vdd} 2580 485 0 0 0.15 0.15 {}
T {Trim DAC reference current} 0 590 0 0 0.3 0.3 {}
T {A mirror degenerated by rhigh on its input and rppd on its output copies about the ratio of the two, so the
DAC current falls with rhigh's -2300 ppm/K, as the input pair's gm does at its fixed current.} 0 615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MDACSRC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l196 lab=gdac}
C {lab_pin.sym} -20 700 0 0 {name=l197 lab=vbp}
C {lab_pin.sym} 20 670 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l199 lab=vdd}
T {PMOS unit, 1.8 uA at this drain} -20 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 700 0 0 {name=MDACIN l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l204 lab=gdac}
C {lab_pin.sym} 240 700 0 0 {name=l205 lab=gdac}
C {lab_pin.sym} 280 730 0 1 {name=l206 lab=rh}
C {lab_pin.sym} 280 700 0 1 {name=l207 lab=vss}
T {wide, near weak inversion, so that the copy follows the resistors} 240 745 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 700 0 0 {name=RDACH w=0.5u l=49u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 670 0 1 {name=l208 lab=rh}
C {lab_pin.sym} 520 730 0 1 {name=l209 lab=vss}
T {0.24 V at 27 C} 500 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 700 0 0 {name=MDAC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l210 lab=n3}
C {lab_pin.sym} 760 700 0 0 {name=l211 lab=gdac}
C {lab_pin.sym} 800 730 0 1 {name=l212 lab=rp}
C {lab_pin.sym} 800 700 0 1 {name=l213 lab=vss}
T {half of MDACIN, at its current density} 760 745 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 700 0 0 {name=RDACP w=0.5u l=114u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1040 670 0 1 {name=l214 lab=rp}
C {lab_pin.sym} 1040 730 0 1 {name=l215 lab=vss}
T {0.8 uA at 27 C, five legs} 1020 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MDACCAS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l200 lab=iref}
C {lab_pin.sym} 1280 700 0 0 {name=l201 lab=ibias}
C {lab_pin.sym} 1320 730 0 1 {name=l202 lab=n3}
C {lab_pin.sym} 1320 700 0 1 {name=l203 lab=vss}
T {cascode} 1280 745 0 0 0.15 0.15 {}
