v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=WDEN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=WBL}
C {iopin.sym} -200 120 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
T {DATA} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {data complement} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=db}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 240 50 0 0 0.2 0.2 {}
T {PULL-DOWNS} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 200 0 1 {name=l10 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {D = 0 pulls WBL, from half the supply} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MNR l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l13 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 240 200 0 1 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 230 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {mirror of MNL} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNT l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 200 0 1 {name=l18 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 540 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {shared tail, low line within 0.3 ns at ss} 500 250 0 0 0.2 0.2 {}
T {ENABLE COMPLEMENT} 780 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPE l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l37 sig_type=std_logic lab=wdenb}
C {lab_pin.sym} 760 0 0 1 {name=l38 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 800 -30 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {minimum, inside the cell so that no port is added} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l41 sig_type=std_logic lab=wdenb}
C {lab_pin.sym} 1020 0 0 1 {name=l42 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 1060 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {minimum} 1020 50 0 0 0.2 0.2 {}
T {PULL-UPS} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 400 0 1 {name=l22 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=head}
C {lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {D = 1 lifts WBL from half the supply} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l25 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 240 400 0 1 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 370 0 0 {name=l27 sig_type=std_logic lab=head}
C {lab_pin.sym} 280 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {mirror of MPL} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPH l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l29 sig_type=std_logic lab=head}
C {lab_pin.sym} 500 400 0 1 {name=l30 sig_type=std_logic lab=wdenb}
C {lab_pin.sym} 540 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {shared header, open only while WDEN is high} 500 450 0 0 0.2 0.2 {}
T {EQUALIZER} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNQ l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=wdenb}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {shorts the pair while WDEN is low, so the rising line starts from half the supply} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MPQ l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l45 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 240 600 0 1 {name=l46 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 280 570 0 0 {name=l47 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 280 600 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {PMOS half, sized for ss and -40 C, where both halves are near threshold at mid-rail} 240 650 0 0 0.2 0.2 {}
