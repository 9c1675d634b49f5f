v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: class AB folded OTA, two Callewaert-Sansen cells} -400 -240 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -400 1280 0 1 {name=p1 lab=vss}
C {ipin.sym} -400 160 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 200 0 0 {name=p3 lab=inn}
C {opin.sym} 3060 640 0 0 {name=p4 lab=out}
C {ipin.sym} -400 240 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 280 0 0 {name=p6 lab=vcn}
C {ipin.sym} -400 320 0 0 {name=p7 lab=vcnr}
C {ipin.sym} -400 360 0 0 {name=p8 lab=vcpr}
C {ipin.sym} -400 400 0 0 {name=p9 lab=rfsh}
C {ipin.sym} -400 440 0 0 {name=p10 lab=rfsh_b}
C {iopin.sym} 1170 1100 0 0 {name=p11 lab=fn}
C {iopin.sym} 1170 340 0 0 {name=p12 lab=fp}
T {P cell: loop device on inp, signal on inn} -200 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 1 {name=MPDIODE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail mirror input} -25 136 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 1 {name=MPGAIN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverts, may run
far above quiescent} -25 456 0 1 0.2 0.2 {}
C {lab_wire.sym} -20 250 1 0 {name=l1 lab=v_p}
C {sg13g2_pr/rhigh.sym} 400 310 0 1 {name=RPZERO w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {30 kOhm zero, as the N cell} 380 235 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 420 0 0 {name=CPLOOP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {local loop pole,
with RPZERO} 410 462 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 348 1 0 {name=l2 lab=w_pz}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 1 {name=MPREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3 uA, sets 12 uA
in the loop device} 575 136 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 1 {name=MPCOPY l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {quarter copy} 575 456 0 1 0.2 0.2 {}
C {lab_pin.sym} 620 100 0 1 {name=l3 lab=vbp}
C {lab_wire.sym} 500 280 0 0 {name=l4 lab=w_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 260 0 0 {name=MP1 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {loop device, held at 12 uA,
wide for gm/Id near 20} 775 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 260 0 0 {name=MP2 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {signal device,
same as the loop device} 1015 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 420 0 0 {name=MPSENSE l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses the loop
device, 4 to 1} 775 456 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 260 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 970 260 0 0 {name=l6 lab=inn}
C {lab_wire.sym} 730 340 0 0 {name=l7 lab=x_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 100 0 0 {name=MPTAILA l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 100 0 0 {name=MPTAILB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 100 0 0 {name=MPTAILC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 100 0 0 {name=MPTAILD l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tails, together 8x the
diode for peak current} 1230 88 0 0 0.2 0.2 {}
C {lab_wire.sym} 1070 200 0 0 {name=l8 lab=s_p}
T {P fold, booster and extra mirror} 1300 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPFEED l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4.5 uA into
the cascode} 1525 136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=MPCAS l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode at
constant 4.5 uA} 1525 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 420 0 0 {name=MPSINK l=0.7u w=5.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink, as the N side} 1525 456 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 100 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 1480 260 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 1520 260 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1460 340 0 0 {name=l12 lab=fp}
C {lab_wire.sym} 1600 180 0 0 {name=l13 lab=gp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 100 0 1 {name=MPBOOST l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2x, charges gp
faster than the feed} 1765 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 100 0 0 {name=MPBDIODE l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {booster mirror input} 1945 136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 420 0 0 {name=MPDETECT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off at rest, wakes when
the fold node rises} 1945 456 0 0 0.2 0.2 {}
C {lab_wire.sym} 1940 260 1 0 {name=l14 lab=bp}
C {lab_pin.sym} 1900 420 0 0 {name=l15 lab=fp}
C {sg13g2_pr/cap_cmim.sym} 1430 470 0 0 {name=CPFOLD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {P fold loop below its fp pole,
as gn's own load does for the N fold} 1415 380 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 100 0 0 {name=MPODIODE l=0.7u w=8.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS output mirror
input, L as the sinks} 2225 136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 260 0 0 {name=MPMCAS l=0.5u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the copy at the sink's
drain, sets the peak up} 2225 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 420 0 0 {name=MPMIRROR l=0.7u w=5.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies the sink
current up} 2225 456 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 260 0 0 {name=l16 lab=vcn}
C {lab_pin.sym} 2220 260 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2180 420 0 0 {name=l18 lab=gp}
C {lab_wire.sym} 2220 370 1 0 {name=l19 lab=mp}
C {lab_wire.sym} 2400 180 0 0 {name=l20 lab=dp}
T {PMOS output, level shifter and refresh} 2500 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 210 0 0 {name=CPSHIFT model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
T {level shifter, 5.4 pF,
keeps the drain coupling small} 2690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 330 2 1 {name=MPRFSH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {refresh switch} 2555 366 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 450 0 0 {name=RPRFSH w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {30 kOhm, 160 ns
with the shifter} 2570 430 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 100 0 0 {name=MPOUT l=0.7u w=50.4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6x the diode, 49 uA quiescent} 2925 136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 260 0 0 {name=MPOCAS l=1u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output cascode, narrower at the lower
current, wide enough for 1 mA up} 2925 296 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 330 0 0 {name=l21 lab=rfsh_b}
C {lab_pin.sym} 2600 330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2600 480 0 0 {name=l23 lab=vcpr}
C {lab_pin.sym} 2920 260 0 1 {name=l24 lab=vdd}
C {lab_wire.sym} 2750 260 0 0 {name=l25 lab=gcp}
C {lab_wire.sym} 2600 375 1 0 {name=l26 lab=rfp}
C {lab_wire.sym} 2920 180 1 0 {name=l27 lab=opc}
T {N cell: loop device on inn, signal on inp} -200 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 1 {name=MNDIODE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail mirror input} -25 896 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1180 0 1 {name=MNGAIN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverts, may run
far above quiescent} -25 1216 0 1 0.2 0.2 {}
C {lab_wire.sym} -20 1010 1 0 {name=l28 lab=v_n}
C {sg13g2_pr/rhigh.sym} 400 1070 0 1 {name=RNZERO w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {30 kOhm zero: local loop margin,
crossover kept near 50 MHz} 380 995 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1180 0 0 {name=CNLOOP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {local loop pole,
with RNZERO} 410 1222 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 1108 1 0 {name=l29 lab=w_nz}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 860 0 1 {name=MNREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3 uA, sets 12 uA
in the loop device} 575 896 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1180 0 1 {name=MNCOPY l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {quarter copy} 575 1216 0 1 0.2 0.2 {}
C {lab_pin.sym} 620 860 0 1 {name=l30 lab=vbp}
C {lab_wire.sym} 500 1040 0 0 {name=l31 lab=w_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1020 0 0 {name=MN1 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {loop device, held at 12 uA,
wide for gm/Id near 20} 775 1056 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 1020 0 0 {name=MN2 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {signal device,
same as the loop device} 1015 1056 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1180 0 0 {name=MNSENSE l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses the loop
device, 4 to 1} 775 1216 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 1020 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 970 1020 0 0 {name=l33 lab=inp}
C {lab_wire.sym} 730 1100 0 0 {name=l34 lab=x_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 860 0 0 {name=MNTAILA l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 860 0 0 {name=MNTAILB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 860 0 0 {name=MNTAILC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 860 0 0 {name=MNTAILD l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tails, together 8x the
diode for peak current} 1230 848 0 0 0.2 0.2 {}
C {lab_wire.sym} 1070 960 0 0 {name=l35 lab=s_n}
T {N fold and booster} 1300 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 860 0 0 {name=MNFEED l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4.5 uA into
the cascode} 1525 896 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1020 0 0 {name=MNCAS l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode at
constant 4.5 uA} 1525 1056 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1180 0 0 {name=MNSINK l=0.7u w=5.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 uA after the offset sink,
L 0.7 for 1/f and the gn pole} 1525 1216 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 860 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1480 1020 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 1520 1020 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l39 lab=fn}
C {lab_wire.sym} 1600 940 0 0 {name=l40 lab=gn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 860 0 1 {name=MNBOOST l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2x, charges gn
faster than the feed} 1765 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 860 0 0 {name=MNBDIODE l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {booster mirror input} 1945 896 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1180 0 0 {name=MNDETECT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off at rest, wakes when
the fold node rises} 1945 1216 0 0 0.2 0.2 {}
C {lab_wire.sym} 1940 1020 1 0 {name=l41 lab=bn}
C {lab_pin.sym} 1900 1180 0 0 {name=l42 lab=fn}
T {NMOS output, level shifter and refresh} 2500 690 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2600 830 2 1 {name=RNRFSH w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {30 kOhm, 160 ns
with the shifter} 2570 835 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 950 2 1 {name=MNRFSH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {refresh switch} 2555 986 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1070 2 1 {name=CNSHIFT model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
T {level shifter, 5.4 pF,
keeps the drain coupling small} 2690 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1020 0 0 {name=MNOCAS l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output cascode, a third of the
width at the lower current, lighter gn} 2925 1056 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1180 0 0 {name=MNOUT l=0.7u w=33.6u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6x the sink, 49 uA quiescent} 2925 1216 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 800 0 0 {name=l43 lab=vcnr}
C {lab_pin.sym} 2560 950 0 0 {name=l44 lab=rfsh}
C {lab_pin.sym} 2600 950 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2540 1100 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 2920 1020 0 1 {name=l47 lab=vss}
C {lab_wire.sym} 2750 1020 0 0 {name=l48 lab=gcn}
C {lab_wire.sym} 2600 865 1 0 {name=l49 lab=rfn}
C {lab_wire.sym} 2920 1130 1 0 {name=l50 lab=onc}
C {lab_pin.sym} -80 760 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -80 520 0 0 {name=l52 lab=vss}
N -20 100 -20 70 {lab=vdd}
N -20 70 -20 0 {lab=vdd}
N -20 420 -20 450 {lab=vss}
N -20 450 -20 520 {lab=vss}
N -20 130 -20 170 {lab=v_p}
N -20 170 -20 390 {lab=v_p}
N 20 100 20 170 {lab=v_p}
N 20 170 -20 170 {lab=v_p}
N 400 340 400 390 {lab=w_pz}
N 400 450 400 520 {lab=vss}
N 580 100 580 70 {lab=vdd}
N 580 70 580 0 {lab=vdd}
N 580 420 580 450 {lab=vss}
N 580 450 580 520 {lab=vss}
N 580 130 580 280 {lab=w_p}
N 580 280 580 390 {lab=w_p}
N 20 420 50 420 {lab=w_p}
N 50 420 50 280 {lab=w_p}
N 50 280 400 280 {lab=w_p}
N 400 280 580 280 {lab=w_p}
N 770 420 770 450 {lab=vss}
N 770 450 770 520 {lab=vss}
N 770 260 770 230 {lab=s_p}
N 1010 260 1010 230 {lab=s_p}
N 770 290 770 340 {lab=x_p}
N 770 340 770 390 {lab=x_p}
N 770 340 690 340 {lab=x_p}
N 690 340 690 420 {lab=x_p}
N 620 420 690 420 {lab=x_p}
N 690 420 730 420 {lab=x_p}
N 770 100 770 70 {lab=vdd}
N 770 70 770 0 {lab=vdd}
N 770 130 770 200 {lab=s_p}
N 730 100 730 170 {lab=v_p}
N 890 100 890 70 {lab=vdd}
N 890 70 890 0 {lab=vdd}
N 890 130 890 200 {lab=s_p}
N 850 100 850 170 {lab=v_p}
N 1010 100 1010 70 {lab=vdd}
N 1010 70 1010 0 {lab=vdd}
N 1010 130 1010 200 {lab=s_p}
N 970 100 970 170 {lab=v_p}
N 1130 100 1130 70 {lab=vdd}
N 1130 70 1130 0 {lab=vdd}
N 1130 130 1130 200 {lab=s_p}
N 1090 100 1090 170 {lab=v_p}
N 20 170 730 170 {lab=v_p}
N 730 170 850 170 {lab=v_p}
N 850 170 970 170 {lab=v_p}
N 970 170 1090 170 {lab=v_p}
N 770 230 770 200 {lab=s_p}
N 1010 230 1010 200 {lab=s_p}
N 770 200 890 200 {lab=s_p}
N 890 200 1010 200 {lab=s_p}
N 1010 200 1130 200 {lab=s_p}
N 1010 290 1010 340 {lab=fp}
N 1010 340 1170 340 {lab=fp}
N -20 0 580 0 {lab=vdd}
N 580 0 770 0 {lab=vdd}
N 770 0 890 0 {lab=vdd}
N 890 0 1010 0 {lab=vdd}
N 1010 0 1130 0 {lab=vdd}
N -20 520 400 520 {lab=vss}
N 400 520 580 520 {lab=vss}
N 580 520 770 520 {lab=vss}
N 1520 100 1520 70 {lab=vdd}
N 1520 70 1520 0 {lab=vdd}
N 1520 420 1520 450 {lab=vss}
N 1520 450 1520 520 {lab=vss}
N 1520 130 1520 180 {lab=gp}
N 1520 180 1520 230 {lab=gp}
N 1520 290 1520 340 {lab=fp}
N 1520 340 1520 390 {lab=fp}
N 1520 340 1460 340 {lab=fp}
N 1520 180 1430 180 {lab=gp}
N 1430 180 1430 420 {lab=gp}
N 1430 420 1480 420 {lab=gp}
N 1760 100 1760 70 {lab=vdd}
N 1760 70 1760 0 {lab=vdd}
N 1940 100 1940 70 {lab=vdd}
N 1940 70 1940 0 {lab=vdd}
N 1940 420 1940 450 {lab=vss}
N 1940 450 1940 520 {lab=vss}
N 1760 130 1760 180 {lab=gp}
N 1760 180 1520 180 {lab=gp}
N 1800 100 1850 100 {lab=bp}
N 1850 100 1900 100 {lab=bp}
N 1850 100 1850 170 {lab=bp}
N 1850 170 1940 170 {lab=bp}
N 1940 130 1940 170 {lab=bp}
N 1940 170 1940 390 {lab=bp}
N 1520 0 1760 0 {lab=vdd}
N 1760 0 1940 0 {lab=vdd}
N 1430 520 1520 520 {lab=vss}
N 1520 520 1940 520 {lab=vss}
N 1430 420 1430 440 {lab=gp}
N 1430 500 1430 520 {lab=vss}
N 2220 100 2220 70 {lab=vdd}
N 2220 70 2220 0 {lab=vdd}
N 2220 420 2220 450 {lab=vss}
N 2220 450 2220 520 {lab=vss}
N 2220 130 2220 180 {lab=dp}
N 2220 180 2220 230 {lab=dp}
N 2180 100 2150 100 {lab=dp}
N 2150 100 2150 180 {lab=dp}
N 2150 180 2220 180 {lab=dp}
N 2220 290 2220 390 {lab=mp}
N 2220 180 2600 180 {lab=dp}
N 2600 180 2850 180 {lab=dp}
N 2850 180 2850 100 {lab=dp}
N 2850 100 2880 100 {lab=dp}
N 2600 240 2600 260 {lab=gcp}
N 2600 260 2600 300 {lab=gcp}
N 2600 260 2880 260 {lab=gcp}
N 2600 360 2600 420 {lab=rfp}
N 2920 100 2920 70 {lab=vdd}
N 2920 70 2920 0 {lab=vdd}
N 2920 130 2920 230 {lab=opc}
N 1940 0 2220 0 {lab=vdd}
N 2220 0 2920 0 {lab=vdd}
N 1940 520 2220 520 {lab=vss}
N -20 860 -20 830 {lab=vdd}
N -20 830 -20 760 {lab=vdd}
N -20 1180 -20 1210 {lab=vss}
N -20 1210 -20 1280 {lab=vss}
N -20 890 -20 930 {lab=v_n}
N -20 930 -20 1150 {lab=v_n}
N 20 860 20 930 {lab=v_n}
N 20 930 -20 930 {lab=v_n}
N 400 1100 400 1150 {lab=w_nz}
N 400 1210 400 1280 {lab=vss}
N 580 860 580 830 {lab=vdd}
N 580 830 580 760 {lab=vdd}
N 580 1180 580 1210 {lab=vss}
N 580 1210 580 1280 {lab=vss}
N 580 890 580 1040 {lab=w_n}
N 580 1040 580 1150 {lab=w_n}
N 20 1180 50 1180 {lab=w_n}
N 50 1180 50 1040 {lab=w_n}
N 50 1040 400 1040 {lab=w_n}
N 400 1040 580 1040 {lab=w_n}
N 770 1180 770 1210 {lab=vss}
N 770 1210 770 1280 {lab=vss}
N 770 1020 770 990 {lab=s_n}
N 1010 1020 1010 990 {lab=s_n}
N 770 1050 770 1100 {lab=x_n}
N 770 1100 770 1150 {lab=x_n}
N 770 1100 690 1100 {lab=x_n}
N 690 1100 690 1180 {lab=x_n}
N 620 1180 690 1180 {lab=x_n}
N 690 1180 730 1180 {lab=x_n}
N 770 860 770 830 {lab=vdd}
N 770 830 770 760 {lab=vdd}
N 770 890 770 960 {lab=s_n}
N 730 860 730 930 {lab=v_n}
N 890 860 890 830 {lab=vdd}
N 890 830 890 760 {lab=vdd}
N 890 890 890 960 {lab=s_n}
N 850 860 850 930 {lab=v_n}
N 1010 860 1010 830 {lab=vdd}
N 1010 830 1010 760 {lab=vdd}
N 1010 890 1010 960 {lab=s_n}
N 970 860 970 930 {lab=v_n}
N 1130 860 1130 830 {lab=vdd}
N 1130 830 1130 760 {lab=vdd}
N 1130 890 1130 960 {lab=s_n}
N 1090 860 1090 930 {lab=v_n}
N 20 930 730 930 {lab=v_n}
N 730 930 850 930 {lab=v_n}
N 850 930 970 930 {lab=v_n}
N 970 930 1090 930 {lab=v_n}
N 770 990 770 960 {lab=s_n}
N 1010 990 1010 960 {lab=s_n}
N 770 960 890 960 {lab=s_n}
N 890 960 1010 960 {lab=s_n}
N 1010 960 1130 960 {lab=s_n}
N 1010 1050 1010 1100 {lab=fn}
N 1010 1100 1170 1100 {lab=fn}
N -20 760 580 760 {lab=vdd}
N 580 760 770 760 {lab=vdd}
N 770 760 890 760 {lab=vdd}
N 890 760 1010 760 {lab=vdd}
N 1010 760 1130 760 {lab=vdd}
N -20 1280 400 1280 {lab=vss}
N 400 1280 580 1280 {lab=vss}
N 580 1280 770 1280 {lab=vss}
N 1520 860 1520 830 {lab=vdd}
N 1520 830 1520 760 {lab=vdd}
N 1520 1180 1520 1210 {lab=vss}
N 1520 1210 1520 1280 {lab=vss}
N 1520 890 1520 940 {lab=gn}
N 1520 940 1520 990 {lab=gn}
N 1520 1050 1520 1100 {lab=fn}
N 1520 1100 1520 1150 {lab=fn}
N 1520 1100 1460 1100 {lab=fn}
N 1520 940 1430 940 {lab=gn}
N 1430 940 1430 1180 {lab=gn}
N 1430 1180 1480 1180 {lab=gn}
N 1760 860 1760 830 {lab=vdd}
N 1760 830 1760 760 {lab=vdd}
N 1940 860 1940 830 {lab=vdd}
N 1940 830 1940 760 {lab=vdd}
N 1940 1180 1940 1210 {lab=vss}
N 1940 1210 1940 1280 {lab=vss}
N 1760 890 1760 940 {lab=gn}
N 1760 940 1520 940 {lab=gn}
N 1800 860 1850 860 {lab=bn}
N 1850 860 1900 860 {lab=bn}
N 1850 860 1850 930 {lab=bn}
N 1850 930 1940 930 {lab=bn}
N 1940 890 1940 930 {lab=bn}
N 1940 930 1940 1150 {lab=bn}
N 1520 760 1760 760 {lab=vdd}
N 1760 760 1940 760 {lab=vdd}
N 1430 1280 1520 1280 {lab=vss}
N 1520 1280 1940 1280 {lab=vss}
N 2600 860 2600 920 {lab=rfn}
N 2600 980 2600 1020 {lab=gcn}
N 2600 1020 2600 1040 {lab=gcn}
N 2600 1020 2880 1020 {lab=gcn}
N 2540 1100 2600 1100 {lab=gn}
N 2600 1100 2850 1100 {lab=gn}
N 2850 1100 2850 1180 {lab=gn}
N 2850 1180 2880 1180 {lab=gn}
N 2920 1050 2920 1150 {lab=onc}
N 2920 1180 2920 1210 {lab=vss}
N 2920 1210 2920 1280 {lab=vss}
N 1940 1280 2920 1280 {lab=vss}
N 2920 290 2920 640 {lab=out}
N 2920 640 2920 990 {lab=out}
N 2920 640 3060 640 {lab=out}
N 1130 0 1520 0 {lab=vdd}
N 770 520 1430 520 {lab=vss}
N 1130 760 1520 760 {lab=vdd}
N 770 1280 1430 1280 {lab=vss}
N -400 0 -20 0 {lab=vdd}
N -80 760 -20 760 {lab=vdd}
N -400 1280 -20 1280 {lab=vss}
N -80 520 -20 520 {lab=vss}
T {Fold offset sinks} 1300 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1480 0 0 {name=MOFFREF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one vbp unit, 1.5 uA} 1425 1516 0 0 0.2 0.2 {}
N 1420 1450 1420 1420 {lab=vdd}
N 1420 1420 1460 1420 {lab=vdd}
C {lab_pin.sym} 1460 1420 0 1 {name=l301 lab=vdd}
N 1420 1510 1420 1540 {lab=voff}
C {lab_pin.sym} 1420 1540 1 0 {name=l302 lab=voff}
N 1420 1480 1460 1480 {lab=vdd}
C {lab_pin.sym} 1460 1480 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1380 1480 0 0 {name=l304 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1660 0 0 {name=MOFFDIODE l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit of the sinks} 1425 1696 0 0 0.2 0.2 {}
N 1420 1630 1420 1600 {lab=voff}
N 1420 1600 1460 1600 {lab=voff}
C {lab_pin.sym} 1460 1600 0 1 {name=l305 lab=voff}
N 1420 1690 1420 1720 {lab=vss}
C {lab_pin.sym} 1420 1720 1 0 {name=l306 lab=vss}
N 1420 1660 1460 1660 {lab=vss}
C {lab_pin.sym} 1460 1660 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1380 1660 0 0 {name=l308 lab=voff}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1660 0 0 {name=MNOFF l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 units: takes 12 uA of
feed, DAC and signal current
off the output mirror} 1775 1696 0 0 0.2 0.2 {}
N 1770 1630 1770 1600 {lab=fn}
N 1770 1600 1810 1600 {lab=fn}
C {lab_pin.sym} 1810 1600 0 1 {name=l309 lab=fn}
N 1770 1690 1770 1720 {lab=vss}
C {lab_pin.sym} 1770 1720 1 0 {name=l310 lab=vss}
N 1770 1660 1810 1660 {lab=vss}
C {lab_pin.sym} 1810 1660 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1730 1660 0 0 {name=l312 lab=voff}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1660 0 0 {name=MPOFF l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {the same on fp} 2175 1696 0 0 0.2 0.2 {}
N 2170 1630 2170 1600 {lab=fp}
N 2170 1600 2210 1600 {lab=fp}
C {lab_pin.sym} 2210 1600 0 1 {name=l313 lab=fp}
N 2170 1690 2170 1720 {lab=vss}
C {lab_pin.sym} 2170 1720 1 0 {name=l314 lab=vss}
N 2170 1660 2210 1660 {lab=vss}
C {lab_pin.sym} 2210 1660 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2130 1660 0 0 {name=l316 lab=voff}
