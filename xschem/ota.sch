v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: class AB folded OTA, two Callewaert-Sansen cells} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p3 lab=inn}
C {opin.sym} -300 80 0 0 {name=p4 lab=out}
C {ipin.sym} -300 100 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 120 0 0 {name=p6 lab=vcn}
C {ipin.sym} -300 140 0 0 {name=p7 lab=vcnr}
C {ipin.sym} -300 160 0 0 {name=p8 lab=vcpr}
C {ipin.sym} -300 180 0 0 {name=p9 lab=rfsh}
C {ipin.sym} -300 200 0 0 {name=p10 lab=rfsh_b}
C {iopin.sym} -300 220 0 0 {name=p11 lab=fn}
C {iopin.sym} -300 240 0 0 {name=p12 lab=fp}
T {N cell: loop device on inn, signal on inp} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l100 lab=x_n}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=inn}
C {lab_pin.sym} 20 -30 0 1 {name=l102 lab=s_n}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=s_n}
T {loop device, held at 12 uA, wide for gm/Id near 20} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MN2 l=0.5u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l104 lab=fn}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=inp}
C {lab_pin.sym} 280 -30 0 1 {name=l106 lab=s_n}
C {lab_pin.sym} 280 0 0 1 {name=l107 lab=s_n}
T {signal device, same as the loop device} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNSENSE l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l108 lab=x_n}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=x_n}
C {lab_pin.sym} 540 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l111 lab=vss}
T {senses the loop device, 4 to 1} 500 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MNCOPY l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l112 lab=w_n}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=x_n}
C {lab_pin.sym} 800 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l115 lab=vss}
T {quarter copy} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MNREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l116 lab=w_n}
C {lab_pin.sym} 1020 0 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 1060 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l119 lab=vdd}
T {3 uA, sets 12 uA in the loop device} 1020 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CNLOOP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l120 lab=w_nz}
C {lab_pin.sym} 1300 30 0 1 {name=l121 lab=vss}
T {local loop pole, with RNZERO} 1280 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MNGAIN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l122 lab=v_n}
C {lab_pin.sym} 1540 0 0 0 {name=l123 lab=w_n}
C {lab_pin.sym} 1580 30 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l125 lab=vss}
T {inverts, may run far above quiescent} 1540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MNDIODE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l126 lab=v_n}
C {lab_pin.sym} 1800 0 0 0 {name=l127 lab=v_n}
C {lab_pin.sym} 1840 -30 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l129 lab=vdd}
T {tail mirror input} 1800 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MNTAILA l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l130 lab=s_n}
C {lab_pin.sym} 2060 0 0 0 {name=l131 lab=v_n}
C {lab_pin.sym} 2100 -30 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l133 lab=vdd}
T {tail, 8x the diode for peak current} 2060 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 0 0 0 {name=MNTAILB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 30 0 1 {name=l134 lab=s_n}
C {lab_pin.sym} 2320 0 0 0 {name=l135 lab=v_n}
C {lab_pin.sym} 2360 -30 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2360 0 0 1 {name=l137 lab=vdd}
T {tail, 8x the diode for peak current} 2320 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MNTAILC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l138 lab=s_n}
C {lab_pin.sym} 2580 0 0 0 {name=l139 lab=v_n}
C {lab_pin.sym} 2620 -30 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l141 lab=vdd}
T {tail, 8x the diode for peak current} 2580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 0 0 0 {name=MNTAILD l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 30 0 1 {name=l142 lab=s_n}
C {lab_pin.sym} 2840 0 0 0 {name=l143 lab=v_n}
C {lab_pin.sym} 2880 -30 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 2880 0 0 1 {name=l145 lab=vdd}
T {tail, 8x the diode for peak current} 2840 45 0 0 0.15 0.15 {}
T {P cell: loop device on inp, signal on inn} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MP1 l=0.5u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l146 lab=x_p}
C {lab_pin.sym} -20 220 0 0 {name=l147 lab=inp}
C {lab_pin.sym} 20 190 0 1 {name=l148 lab=s_p}
C {lab_pin.sym} 20 220 0 1 {name=l149 lab=s_p}
T {loop device, held at 12 uA, wide for gm/Id near 20} -20 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MP2 l=0.5u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l150 lab=fp}
C {lab_pin.sym} 240 220 0 0 {name=l151 lab=inn}
C {lab_pin.sym} 280 190 0 1 {name=l152 lab=s_p}
C {lab_pin.sym} 280 220 0 1 {name=l153 lab=s_p}
T {signal device, same as the loop device} 240 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MPSENSE l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l154 lab=x_p}
C {lab_pin.sym} 500 220 0 0 {name=l155 lab=x_p}
C {lab_pin.sym} 540 250 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l157 lab=vss}
T {senses the loop device, 4 to 1} 500 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MPCOPY l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l158 lab=w_p}
C {lab_pin.sym} 760 220 0 0 {name=l159 lab=x_p}
C {lab_pin.sym} 800 250 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l161 lab=vss}
T {quarter copy} 760 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MPREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l162 lab=w_p}
C {lab_pin.sym} 1020 220 0 0 {name=l163 lab=vbp}
C {lab_pin.sym} 1060 190 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1060 220 0 1 {name=l165 lab=vdd}
T {3 uA, sets 12 uA in the loop device} 1020 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=CPLOOP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l166 lab=w_pz}
C {lab_pin.sym} 1300 250 0 1 {name=l167 lab=vss}
T {local loop pole, with RPZERO} 1280 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 220 0 0 {name=MPGAIN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l168 lab=v_p}
C {lab_pin.sym} 1540 220 0 0 {name=l169 lab=w_p}
C {lab_pin.sym} 1580 250 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l171 lab=vss}
T {inverts, may run far above quiescent} 1540 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=MPDIODE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 250 0 1 {name=l172 lab=v_p}
C {lab_pin.sym} 1800 220 0 0 {name=l173 lab=v_p}
C {lab_pin.sym} 1840 190 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1840 220 0 1 {name=l175 lab=vdd}
T {tail mirror input} 1800 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 220 0 0 {name=MPTAILA l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l176 lab=s_p}
C {lab_pin.sym} 2060 220 0 0 {name=l177 lab=v_p}
C {lab_pin.sym} 2100 190 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 2100 220 0 1 {name=l179 lab=vdd}
T {tail, 8x the diode for peak current} 2060 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 220 0 0 {name=MPTAILB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 250 0 1 {name=l180 lab=s_p}
C {lab_pin.sym} 2320 220 0 0 {name=l181 lab=v_p}
C {lab_pin.sym} 2360 190 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 2360 220 0 1 {name=l183 lab=vdd}
T {tail, 8x the diode for peak current} 2320 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 220 0 0 {name=MPTAILC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l184 lab=s_p}
C {lab_pin.sym} 2580 220 0 0 {name=l185 lab=v_p}
C {lab_pin.sym} 2620 190 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 2620 220 0 1 {name=l187 lab=vdd}
T {tail, 8x the diode for peak current} 2580 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 220 0 0 {name=MPTAILD l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 250 0 1 {name=l188 lab=s_p}
C {lab_pin.sym} 2840 220 0 0 {name=l189 lab=v_p}
C {lab_pin.sym} 2880 190 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2880 220 0 1 {name=l191 lab=vdd}
T {tail, 8x the diode for peak current} 2840 265 0 0 0.15 0.15 {}
T {N fold sink and NMOS output} 0 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MNSINK l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l192 lab=fn}
C {lab_pin.sym} -20 440 0 0 {name=l193 lab=gn}
C {lab_pin.sym} 20 470 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l195 lab=vss}
T {fold sink, output mirror input, short for a fast gn} -20 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=MNCAS l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l196 lab=gn}
C {lab_pin.sym} 240 440 0 0 {name=l197 lab=vcn}
C {lab_pin.sym} 280 470 0 1 {name=l198 lab=fn}
C {lab_pin.sym} 280 440 0 1 {name=l199 lab=vss}
T {fold cascode at constant 4.5 uA} 240 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MNFEED l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l200 lab=gn}
C {lab_pin.sym} 500 440 0 0 {name=l201 lab=vbp}
C {lab_pin.sym} 540 410 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 540 440 0 1 {name=l203 lab=vdd}
T {4.5 uA into the cascode} 500 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=MNDETECT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l204 lab=bn}
C {lab_pin.sym} 760 440 0 0 {name=l205 lab=fn}
C {lab_pin.sym} 800 470 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l207 lab=vss}
T {off at rest, wakes when the fold node rises} 760 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MNBDIODE l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l208 lab=bn}
C {lab_pin.sym} 1020 440 0 0 {name=l209 lab=bn}
C {lab_pin.sym} 1060 410 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1060 440 0 1 {name=l211 lab=vdd}
T {booster mirror input} 1020 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MNBOOST l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l212 lab=gn}
C {lab_pin.sym} 1280 440 0 0 {name=l213 lab=bn}
C {lab_pin.sym} 1320 410 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1320 440 0 1 {name=l215 lab=vdd}
T {2x, charges gn faster than the feed} 1280 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=MNOUT l=1u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l216 lab=onc}
C {lab_pin.sym} 1540 440 0 0 {name=l217 lab=gn}
C {lab_pin.sym} 1580 470 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l219 lab=vss}
T {6x the sink: lower Gm, higher mirror pole} 1540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 440 0 0 {name=MNOCAS l=1u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l220 lab=out}
C {lab_pin.sym} 1800 440 0 0 {name=l221 lab=gcn}
C {lab_pin.sym} 1840 470 0 1 {name=l222 lab=onc}
C {lab_pin.sym} 1840 440 0 1 {name=l223 lab=vss}
T {output cascode, 1 mA at slow, gate load on the mirror pole} 1800 485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2080 440 0 0 {name=CNSHIFT model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 410 0 1 {name=l224 lab=gn}
C {lab_pin.sym} 2080 470 0 1 {name=l225 lab=gcn}
T {level shifter, 5.4 pF, keeps the drain coupling small} 2060 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 440 0 0 {name=MNRFSH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 410 0 1 {name=l226 lab=gcn}
C {lab_pin.sym} 2320 440 0 0 {name=l227 lab=rfsh}
C {lab_pin.sym} 2360 470 0 1 {name=l228 lab=rfn}
C {lab_pin.sym} 2360 440 0 1 {name=l229 lab=vss}
T {refresh switch} 2320 485 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2600 440 0 0 {name=RNRFSH w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 410 0 1 {name=l230 lab=rfn}
C {lab_pin.sym} 2600 470 0 1 {name=l231 lab=vcnr}
T {30 kOhm, 160 ns with the shifter} 2580 485 0 0 0.15 0.15 {}
T {P fold sink, extra mirror and PMOS output} 0 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MPSINK l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l232 lab=fp}
C {lab_pin.sym} -20 660 0 0 {name=l233 lab=gp}
C {lab_pin.sym} 20 690 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l235 lab=vss}
T {fold sink, same as the N side} -20 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=MPCAS l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l236 lab=gp}
C {lab_pin.sym} 240 660 0 0 {name=l237 lab=vcn}
C {lab_pin.sym} 280 690 0 1 {name=l238 lab=fp}
C {lab_pin.sym} 280 660 0 1 {name=l239 lab=vss}
T {fold cascode at constant 4.5 uA} 240 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MPFEED l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l240 lab=gp}
C {lab_pin.sym} 500 660 0 0 {name=l241 lab=vbp}
C {lab_pin.sym} 540 630 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 540 660 0 1 {name=l243 lab=vdd}
T {4.5 uA into the cascode} 500 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=MPDETECT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l244 lab=bp}
C {lab_pin.sym} 760 660 0 0 {name=l245 lab=fp}
C {lab_pin.sym} 800 690 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l247 lab=vss}
T {off at rest, wakes when the fold node rises} 760 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MPBDIODE l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l248 lab=bp}
C {lab_pin.sym} 1020 660 0 0 {name=l249 lab=bp}
C {lab_pin.sym} 1060 630 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 1060 660 0 1 {name=l251 lab=vdd}
T {booster mirror input} 1020 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MPBOOST l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l252 lab=gp}
C {lab_pin.sym} 1280 660 0 0 {name=l253 lab=bp}
C {lab_pin.sym} 1320 630 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 1320 660 0 1 {name=l255 lab=vdd}
T {2x, charges gp faster than the feed} 1280 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 660 0 0 {name=MPMIRROR l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l256 lab=mp}
C {lab_pin.sym} 1540 660 0 0 {name=l257 lab=gp}
C {lab_pin.sym} 1580 690 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1580 660 0 1 {name=l259 lab=vss}
T {copies the sink current up} 1540 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 660 0 0 {name=MPMCAS l=0.5u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l260 lab=dp}
C {lab_pin.sym} 1800 660 0 0 {name=l261 lab=vcn}
C {lab_pin.sym} 1840 690 0 1 {name=l262 lab=mp}
C {lab_pin.sym} 1840 660 0 1 {name=l263 lab=vss}
T {holds the copy at the sink's drain, wide for 1 mA up} 1800 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 660 0 0 {name=MPODIODE l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l264 lab=dp}
C {lab_pin.sym} 2060 660 0 0 {name=l265 lab=dp}
C {lab_pin.sym} 2100 630 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 2100 660 0 1 {name=l267 lab=vdd}
T {PMOS output mirror input, short for a fast dp} 2060 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 660 0 0 {name=MPOUT l=1u w=72u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l268 lab=opc}
C {lab_pin.sym} 2320 660 0 0 {name=l269 lab=dp}
C {lab_pin.sym} 2360 630 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 2360 660 0 1 {name=l271 lab=vdd}
T {6x the diode: lower Gm, higher mirror pole} 2320 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 660 0 0 {name=MPOCAS l=1u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 1 {name=l272 lab=out}
C {lab_pin.sym} 2580 660 0 0 {name=l273 lab=gcp}
C {lab_pin.sym} 2620 630 0 1 {name=l274 lab=opc}
C {lab_pin.sym} 2620 660 0 1 {name=l275 lab=vdd}
T {output cascode, 1 mA at slow, gate load on the mirror pole} 2580 705 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2860 660 0 0 {name=CPSHIFT model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2860 630 0 1 {name=l276 lab=dp}
C {lab_pin.sym} 2860 690 0 1 {name=l277 lab=gcp}
T {level shifter, 5.4 pF, keeps the drain coupling small} 2840 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 660 0 0 {name=MPRFSH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 690 0 1 {name=l278 lab=gcp}
C {lab_pin.sym} 3100 660 0 0 {name=l279 lab=rfsh_b}
C {lab_pin.sym} 3140 630 0 1 {name=l280 lab=rfp}
C {lab_pin.sym} 3140 660 0 1 {name=l281 lab=vdd}
T {refresh switch} 3100 705 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3380 660 0 0 {name=RPRFSH w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3380 630 0 1 {name=l282 lab=rfp}
C {lab_pin.sym} 3380 690 0 1 {name=l283 lab=vcpr}
T {30 kOhm, 160 ns with the shifter} 3360 705 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3120 0 0 0 {name=RNZERO w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -30 0 1 {name=l300 lab=w_n}
C {lab_pin.sym} 3120 30 0 1 {name=l301 lab=w_nz}
T {30 kOhm zero: local loop margin, crossover kept near 50 MHz} 3100 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3120 220 0 0 {name=RPZERO w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 190 0 1 {name=l302 lab=w_p}
C {lab_pin.sym} 3120 250 0 1 {name=l303 lab=w_pz}
T {30 kOhm zero, as the N cell} 3100 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3640 660 0 0 {name=CPFOLD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 630 0 1 {name=l304 lab=gp}
C {lab_pin.sym} 3640 690 0 1 {name=l305 lab=vss}
T {P fold loop below its fp pole, as gn's own load does for the N fold} 3620 705 0 0 0.15 0.15 {}
