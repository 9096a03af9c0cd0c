v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PCH_B}
C {ipin.sym} -200 80 0 0 {name=p3 lab=SAE}
C {ipin.sym} -200 120 0 0 {name=p4 lab=SAEB}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUTN}
C {opin.sym} -200 200 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
T {PRECHARGE} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {0.65 um restores the drawn column to 95 % in 0.5 ns at ss} -20 50 0 0 0.2 0.2 {}
T {SKEWED INVERTER} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {wide pull-up lifts the trip to about 0.6 VDD} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 240 200 0 1 {name=l10 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 280 230 0 0 {name=l11 sig_type=std_logic lab=stack}
C {lab_pin.sym} 280 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {weak pull-down, one of a series pair} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=stack}
C {lab_pin.sym} 500 200 0 1 {name=l14 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 540 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {second of the series pair} 500 250 0 0 0.2 0.2 {}
T {LATCH} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 400 0 1 {name=l18 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=store}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {pass gate, open while SAE is high} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MTP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 240 400 0 1 {name=l22 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 280 370 0 0 {name=l23 sig_type=std_logic lab=store}
C {lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {pass gate, PMOS half} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 400 0 1 {name=l26 sig_type=std_logic lab=store}
C {lab_pin.sym} 540 370 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {minimum, drives a flip-flop D pin and 5 fF of wire} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MLN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 400 0 1 {name=l30 sig_type=std_logic lab=store}
C {lab_pin.sym} 800 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {sized with MLP} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MFP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l33 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1020 400 0 1 {name=l34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 370 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {minimum keeper} 1020 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MFP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l37 sig_type=std_logic lab=store}
C {lab_pin.sym} 1280 400 0 1 {name=l38 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1320 370 0 0 {name=l39 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1320 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {keeper cut while SAE is high} 1280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MFN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l41 sig_type=std_logic lab=store}
C {lab_pin.sym} 1540 400 0 1 {name=l42 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1580 430 0 0 {name=l43 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1580 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {keeper cut while SAE is high} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MFN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l45 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1800 400 0 1 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1840 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum keeper} 1800 450 0 0 0.2 0.2 {}
T {OUTPUT} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 600 0 1 {name=l50 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {minimum, drives a flip-flop D pin and 5 fF of wire} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MON l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 600 0 1 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {sized with MOP} 240 650 0 0 0.2 0.2 {}
