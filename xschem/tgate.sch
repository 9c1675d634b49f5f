v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Summing-node switches S_sel, S_rst and S_trim with charge dummies} -440 -560 0 0 0.4 0.4 {}
C {iopin.sym} -440 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -440 0 0 {name=p2 lab=vss}
C {iopin.sym} -440 -400 0 0 {name=p3 lab=out}
C {iopin.sym} -440 -360 0 0 {name=p4 lab=sum}
C {iopin.sym} -440 -320 0 0 {name=p5 lab=bus}
C {iopin.sym} -440 -280 0 0 {name=p6 lab=vref}
C {ipin.sym} -440 -240 0 0 {name=p7 lab=rst}
C {ipin.sym} -440 -200 0 0 {name=p8 lab=rst_b}
C {ipin.sym} -440 -160 0 0 {name=p9 lab=sel}
C {ipin.sym} -440 -120 0 0 {name=p10 lab=sel_b}
C {ipin.sym} -440 -80 0 0 {name=p11 lab=trim}
C {ipin.sym} -440 -40 0 0 {name=p12 lab=trim_b}
T {S_sel} -160 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -300 0 0 {name=MSP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -330 0 1 {name=l1 lab=bus}
C {lab_pin.sym} -100 -270 0 1 {name=l2 lab=sum}
C {lab_pin.sym} -140 -300 0 0 {name=l3 lab=sel_b}
C {lab_pin.sym} -100 -300 0 1 {name=l4 lab=vdd}
T {wide: bus high in reset} -180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -60 0 0 {name=MSN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -90 0 1 {name=l5 lab=bus}
C {lab_pin.sym} -100 -30 0 1 {name=l6 lab=sum}
C {lab_pin.sym} -140 -60 0 0 {name=l7 lab=sel}
C {lab_pin.sym} -100 -60 0 1 {name=l8 lab=vss}
T {carries the bus at 0.5 V} -180 -10 0 0 0.2 0.2 {}
T {S_sel dummy} 200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 0 {name=MSDP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=l9 lab=sum}
C {lab_pin.sym} 260 -270 0 1 {name=l10 lab=sum}
C {lab_pin.sym} 220 -300 0 0 {name=l11 lab=sel}
C {lab_pin.sym} 260 -300 0 1 {name=l12 lab=vdd}
T {half of MSP} 180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -60 0 0 {name=MSDN l=0.45u w=1.63u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l13 lab=sum}
C {lab_pin.sym} 260 -30 0 1 {name=l14 lab=sum}
C {lab_pin.sym} 220 -60 0 0 {name=l15 lab=sel_b}
C {lab_pin.sym} 260 -60 0 1 {name=l16 lab=vss}
T {from the charge split in the core} 180 -10 0 0 0.2 0.2 {}
T {S_rst} 560 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MRP l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l17 lab=out}
C {lab_pin.sym} 620 -270 0 1 {name=l18 lab=sum}
C {lab_pin.sym} 580 -300 0 0 {name=l19 lab=rst_b}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=vdd}
T {wide: conducts with out high} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=MRN l=0.8u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l21 lab=out}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=sum}
C {lab_pin.sym} 580 -60 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 620 -60 0 1 {name=l24 lab=sum}
T {L 0.8u: least leak at the dip} 540 -10 0 0 0.2 0.2 {}
T {S_rst dummy} 920 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MRDP l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l25 lab=sum}
C {lab_pin.sym} 980 -270 0 1 {name=l26 lab=sum}
C {lab_pin.sym} 940 -300 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 980 -300 0 1 {name=l28 lab=vdd}
T {half of MRP} 900 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -60 0 0 {name=MRDN l=0.8u w=1.28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -90 0 1 {name=l29 lab=sum}
C {lab_pin.sym} 980 -30 0 1 {name=l30 lab=sum}
C {lab_pin.sym} 940 -60 0 0 {name=l31 lab=rst_b}
C {lab_pin.sym} 980 -60 0 1 {name=l32 lab=sum}
T {from the charge split in the core} 900 -10 0 0 0.2 0.2 {}
T {S_trim} 1280 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -300 0 0 {name=MTP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=l33 lab=vref}
C {lab_pin.sym} 1340 -270 0 1 {name=l34 lab=sum}
C {lab_pin.sym} 1300 -300 0 0 {name=l35 lab=trim_b}
C {lab_pin.sym} 1340 -300 0 1 {name=l36 lab=vdd}
T {small: off at 0.5 V anyway} 1260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -60 0 0 {name=MTN l=0.8u w=0.24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -90 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 1340 -30 0 1 {name=l38 lab=sum}
C {lab_pin.sym} 1300 -60 0 0 {name=l39 lab=trim_gate}
C {lab_pin.sym} 1340 -60 0 1 {name=l40 lab=vss}
T {weak, gate held at sum when off} 1260 -10 0 0 0.2 0.2 {}
T {S_trim gate} 1480 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -300 0 0 {name=MTGP l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -330 0 1 {name=l44 lab=trim}
C {lab_pin.sym} 1540 -270 0 1 {name=l45 lab=trim_gate}
C {lab_pin.sym} 1500 -300 0 0 {name=l46 lab=trim_b}
C {lab_pin.sym} 1540 -300 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -60 0 0 {name=MTGN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -90 0 1 {name=l48 lab=trim_gate}
C {lab_pin.sym} 1540 -30 0 1 {name=l49 lab=sum}
C {lab_pin.sym} 1500 -60 0 0 {name=l50 lab=trim_b}
C {lab_pin.sym} 1540 -60 0 1 {name=l51 lab=vss}
T {sum is the low rail: no gate drive at the dip} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1680 -160 0 0 {name=D1 model=isolbox l=6u w=8u spiceprefix=X}
C {lab_pin.sym} 1680 -220 0 0 {name=l41 lab=sum}
C {lab_pin.sym} 1680 -160 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1680 -100 0 0 {name=l43 lab=vss}
T {isolated p-well for MRN and MRDN only, no vref junction} 1620 -60 0 0 0.2 0.2 {}
T {size estimated until layout} 1620 -40 0 0 0.2 0.2 {}
