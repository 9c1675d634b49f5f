v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch, PMOS input pair, NOR SR latch} -900 -700 0 0 0.4 0.4 {}
C {iopin.sym} -900 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=clk}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=inp}
C {ipin.sym} -900 -340 0 0 {name=p5 lab=inn}
C {opin.sym} 1400 -150 0 0 {name=p6 lab=outp}
C {opin.sym} 1400 -110 0 0 {name=p7 lab=outn}
T {clock inverter} -760 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -200 0 0 {name=MCKP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {resets and tail
off together} -675 -164 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -40 0 0 {name=MCKN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives five gates} -675 -4 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 -120 0 1 {name=l1 lab=clk_b}
T {StrongARM core} -400 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -430 0 0 {name=MT l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak: low pair overdrive,
slow tail} -60 -410 0 1 0.2 0.2 {}
C {lab_pin.sym} -40 -430 0 0 {name=l2 lab=clk_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -280 0 0 {name=MIP l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {WL 10 um2:
2 mV sigma} -190 -300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -280 0 1 {name=MIN l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {WL 10 um2:
2 mV sigma} 190 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -280 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 140 -280 0 1 {name=l4 lab=inn}
C {lab_pin.sym} -100 -280 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 100 -280 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -110 0 1 {name=MLPN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {WL 4 um2: 0.8 mV
at the input} -190 -125 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -110 0 0 {name=MLPP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {WL 4 um2: 0.8 mV
at the input} 190 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 80 0 1 {name=MLNN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {WL 2 um2: 0.5 mV
at the input} -105 116 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 80 0 0 {name=MLNP l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {WL 2 um2: 0.5 mV
at the input} 105 116 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -110 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 100 -110 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -170 0 0 {name=MRDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small: little
clock feedthrough} -445 -134 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -170 0 1 {name=MRDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small: little
clock feedthrough} 445 -134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 80 0 0 {name=MRON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small: little
clock feedthrough} -305 116 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 1 {name=MROP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small: little
clock feedthrough} 305 116 0 0 0.2 0.2 {}
C {lab_pin.sym} -440 -170 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 440 -170 0 1 {name=l10 lab=clk_b}
C {lab_pin.sym} -320 80 0 0 {name=l11 lab=clk_b}
C {lab_pin.sym} 320 80 0 1 {name=l12 lab=clk_b}
T {NOR SR latch} 640 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -430 0 0 {name=MSP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: trips above
latch common mode} 705 -394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -280 0 1 {name=MSP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: trips above
latch common mode} 695 -244 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 80 0 0 {name=MSP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {narrow: raises
the trip point} 605 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 80 0 1 {name=MSP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {narrow: raises
the trip point} 795 116 0 1 0.2 0.2 {}
C {lab_pin.sym} 700 -280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 660 -430 0 0 {name=l14 lab=dec_n}
C {lab_pin.sym} 560 80 0 0 {name=l15 lab=dec_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -430 0 1 {name=MSN1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: trips above
latch common mode} 1135 -394 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -280 0 0 {name=MSN2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: trips above
latch common mode} 1145 -244 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 80 0 0 {name=MSN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {narrow: raises
the trip point} 1045 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 80 0 1 {name=MSN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {narrow: raises
the trip point} 1235 116 0 1 0.2 0.2 {}
C {lab_pin.sym} 1140 -280 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1180 -430 0 1 {name=l17 lab=dec_p}
C {lab_pin.sym} 1280 80 0 1 {name=l18 lab=dec_p}
C {lab_wire.sym} 800 -150 0 0 {name=l19 lab=outp}
C {lab_wire.sym} -50 -360 0 0 {name=l20 lab=tail}
C {lab_wire.sym} -160 -200 0 0 {name=l21 lab=drain_p}
C {lab_wire.sym} 160 -200 0 1 {name=l22 lab=drain_n}
C {lab_wire.sym} -160 10 0 0 {name=l23 lab=dec_n}
C {lab_wire.sym} 160 -30 0 1 {name=l24 lab=dec_p}
C {lab_wire.sym} 700 -355 1 0 {name=l25 lab=sr_p}
C {lab_wire.sym} 1140 -355 1 0 {name=l26 lab=sr_n}
N -680 -230 -680 -520 {lab=vdd}
N -680 -200 -680 -230 {lab=vdd}
N -680 -10 -680 200 {lab=vss}
N -680 -40 -680 -10 {lab=vss}
N -680 -170 -680 -120 {lab=clk_b}
N -680 -120 -680 -70 {lab=clk_b}
N -680 -120 -620 -120 {lab=clk_b}
N -720 -200 -740 -200 {lab=clk}
N -740 -200 -740 -120 {lab=clk}
N -740 -120 -740 -40 {lab=clk}
N -740 -40 -720 -40 {lab=clk}
N -740 -120 -900 -120 {lab=clk}
N 0 -460 0 -520 {lab=vdd}
N 0 -430 0 -460 {lab=vdd}
N 0 -400 0 -360 {lab=tail}
N -100 -360 0 -360 {lab=tail}
N 0 -360 100 -360 {lab=tail}
N -100 -360 -100 -310 {lab=tail}
N 100 -360 100 -310 {lab=tail}
N -100 -250 -100 -200 {lab=drain_p}
N -100 -200 -100 -140 {lab=drain_p}
N 100 -250 100 -200 {lab=drain_n}
N 100 -200 100 -140 {lab=drain_n}
N -100 -80 -100 -30 {lab=dec_n}
N -100 -30 -100 10 {lab=dec_n}
N -100 10 -100 50 {lab=dec_n}
N 100 -80 100 -30 {lab=dec_p}
N 100 -30 100 10 {lab=dec_p}
N 100 10 100 50 {lab=dec_p}
N -100 80 -100 110 {lab=vss}
N -100 110 -100 200 {lab=vss}
N 100 80 100 110 {lab=vss}
N 100 110 100 200 {lab=vss}
N -60 -110 -60 -30 {lab=dec_p}
N -60 -30 -60 80 {lab=dec_p}
N 60 -110 60 10 {lab=dec_n}
N 60 10 60 80 {lab=dec_n}
N -60 -30 100 -30 {lab=dec_p}
N 60 10 -100 10 {lab=dec_n}
N -400 -200 -100 -200 {lab=drain_p}
N 400 -200 100 -200 {lab=drain_n}
N -280 50 -280 10 {lab=dec_n}
N -280 10 -100 10 {lab=dec_n}
N 280 50 280 -30 {lab=dec_p}
N 280 -30 100 -30 {lab=dec_p}
N -400 -170 -400 -140 {lab=vss}
N -400 -140 -400 200 {lab=vss}
N 400 -170 400 -140 {lab=vss}
N 400 -140 400 200 {lab=vss}
N -280 80 -280 110 {lab=vss}
N -280 110 -280 200 {lab=vss}
N 280 80 280 110 {lab=vss}
N 280 110 280 200 {lab=vss}
N 700 -460 700 -520 {lab=vdd}
N 700 -430 700 -460 {lab=vdd}
N 700 -400 700 -310 {lab=sr_p}
N 700 -250 700 -150 {lab=outp}
N 700 -150 700 -60 {lab=outp}
N 600 -60 700 -60 {lab=outp}
N 700 -60 800 -60 {lab=outp}
N 600 -60 600 50 {lab=outp}
N 800 -60 800 50 {lab=outp}
N 600 80 600 110 {lab=vss}
N 600 110 600 200 {lab=vss}
N 800 80 800 110 {lab=vss}
N 800 110 800 200 {lab=vss}
N 1140 -460 1140 -520 {lab=vdd}
N 1140 -430 1140 -460 {lab=vdd}
N 1140 -400 1140 -310 {lab=sr_n}
N 1140 -250 1140 -110 {lab=outn}
N 1140 -110 1140 -60 {lab=outn}
N 1040 -60 1140 -60 {lab=outn}
N 1140 -60 1240 -60 {lab=outn}
N 1040 -60 1040 50 {lab=outn}
N 1240 -60 1240 50 {lab=outn}
N 1240 80 1240 110 {lab=vss}
N 1240 110 1240 200 {lab=vss}
N 1040 80 1040 110 {lab=vss}
N 1040 110 1040 200 {lab=vss}
N 740 -280 880 -280 {lab=outn}
N 880 -280 880 -110 {lab=outn}
N 880 -110 880 80 {lab=outn}
N 880 80 840 80 {lab=outn}
N 1100 -280 960 -280 {lab=outp}
N 960 -280 960 -150 {lab=outp}
N 960 -150 960 80 {lab=outp}
N 960 80 1000 80 {lab=outp}
N 700 -150 960 -150 {lab=outp}
N 880 -110 1140 -110 {lab=outn}
N 1140 -110 1400 -110 {lab=outn}
N -900 -520 -680 -520 {lab=vdd}
N -680 -520 0 -520 {lab=vdd}
N 0 -520 700 -520 {lab=vdd}
N 700 -520 1140 -520 {lab=vdd}
N -900 200 -680 200 {lab=vss}
N -680 200 -400 200 {lab=vss}
N -400 200 -280 200 {lab=vss}
N -280 200 -100 200 {lab=vss}
N -100 200 100 200 {lab=vss}
N 100 200 280 200 {lab=vss}
N 280 200 400 200 {lab=vss}
N 400 200 600 200 {lab=vss}
N 600 200 800 200 {lab=vss}
N 800 200 1040 200 {lab=vss}
N 1040 200 1240 200 {lab=vss}
